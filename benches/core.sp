* quadrature core with its drawn tail DAC
* The lumped inductor, the tank wiring and the bias block are not drawn, so the deck includes their schematics.
.include ../circuits/tank_inductor.sp
.include ../circuits/tank_wiring.sp
.include ../circuits/quad_core.sp
.include ../circuits/tail_dac.sp
.include ../circuits/bias.sp

* supply and reference through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vrefsource vref_source 0 1.0
rref vref_source vref 100

* varactor control through 1 kohm
vtunesource vtune_source 0 0.37
rtune vtune_source vtune 1k

* band 8, the typical band, static levels through 50 ohm
rband0 band0 0 50
rband1 band1 0 50
rband2 band2 0 50
rband3 vdd band3 50

* code 12, the typical held code, from 1 ns on, 50 ps edges through 50 ohm
vcode code_source 0 pwl(0 0 1n 0 1.05n {vdd})
rcode2 code_source b2 50
rcode3 code_source b3 50
rcode0 b0 0 50
rcode1 b1 0 50
rcode4 b4 0 50

xbias vdd 0 vref nbias nbias_d nbias_b vbase tap1 tap2 tap3 tap4 vlow bias
xdac b0 b1 b2 b3 b4 nbias ti_sw ti_cpl tq_sw tq_cpl 0 tail_dac
xcore i_p i_n q_p q_n vtune tap1 tap2 tap3 tap4 band0 band1 band2 band3 vbase ti_sw ti_cpl tq_sw tq_cpl 0
+ quad_core
xtanki i_p i_n vdd tank_inductor
xtankq q_p q_n vdd tank_inductor
xwirei i_p i_n 0 tank_wiring
xwireq q_p q_n 0 tank_wiring

* Kick core Q a quarter period before core I, toward the unwanted Q-leading mode
ikickq q_p q_n pwl(0 0 1.3n 0 1.31n 200u 1.32n 0)
ikicki i_p i_n pwl(0 0 1.335n 0 1.345n 200u 1.355n 0)

* tank noise, as in the whole-circuit benches
inoiseip i_p 0 dc 0 trrandom(2 50p 0 1.0u 0)
inoisein i_n 0 dc 0 trrandom(2 50p 0 1.0u 0)
inoiseqp q_p 0 dc 0 trrandom(2 50p 0 1.0u 0)
inoiseqn q_n 0 dc 0 trrandom(2 50p 0 1.0u 0)

* 100 Mohm from every node to ground helps the saturated full-scale start-up past timestep
* failures; it is 10 nA at 1 V, nothing beside the tank. Breakpoints within 10 fs of the time
* reached are dropped (minbreak), because a step of a few fs onto one stalls an HBT in saturation
.option method=trap reltol=1e-3 rshunt=1e8 minbreak=1e-14
.save v(i_p) v(i_n) v(q_p) v(q_n)
.tran 2p 30n 0 2p

.control
set wr_singlescale
set wr_vecnames
run
let ip = v(i_p)
let in = v(i_n)
let qp = v(q_p)
let qn = v(q_n)
wrdata core.dat ip in qp qn
.endc
.end
