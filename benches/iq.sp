* quadrature accuracy at a fixed code
.include ../circuits/qvco.sp
.include next_stage.sp
.param t_enable=5.7n t_supply=0 t_noise=0 band=8
.include sources.inc

* varactor control through 1 kohm
vtunesource vtune_source 0 0.37
rtune vtune_source vtune 1k

* Code 12, the typical held code, straight onto the DAC bits from enable on. The
* comparator and the interface cells are left out: at a fixed code they do not touch the
* tanks, and they hold most of the MOS devices.
vbiton bit_on 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 bit_on 0
vbit3 b3 bit_on 0
vbit4 b4 0 0

xdut vdd 0 vref vtune band0 band1 band2 band3 b0 b1 b2 b3 b4 vpk vrep
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco_analog

* 100 Mohm from every node to ground helps the saturated full-scale start-up past timestep
* failures; it is 10 nA at 1 V, nothing beside the tank. Breakpoints within 10 fs of the time
* reached are dropped (minbreak), because a step of a few fs onto one stalls an HBT in saturation
.option method=trap reltol=1e-3 rshunt=1e8 minbreak=1e-14
.save v(i_outp) v(i_outn) v(q_outp) v(q_outn)
.tran 2p 20n 0 2p

.control
set wr_singlescale
set wr_vecnames
run
let oip = v(i_outp)
let oin = v(i_outn)
let oqp = v(q_outp)
let oqn = v(q_outn)
wrdata iq.dat oip oin oqp oqn
.endc
