* whole oscillator from a supply ramp
.include ../circuits/qvco.sp
.include next_stage.sp
.include logic.inc

* Supplies valid at 10 ns, en 45 us later at a clock edge plus 0.2 ns: the varactor taps' filters
* (rhigh of 240 kohm at 27 C, about twice that cold at wcs, and 10 pF) bring the lowest tap within
* 5 mV of its level in about 40 us at the slow corner, where it was 15 % short after 15 us. The tank
* noise steps start 0.983 ns before en, off the clock's 5 ps grid, so that they put no breakpoints
* into the wait.
.param t_supply=10n t_enable=45000.7n t_noise=44999.717n band=8
.include sources.inc

* varactor control through 1 kohm
vtunesource vtune_source 0 0.37
rtune vtune_source vtune 1k

xdut vdd 0 vref vtune band0 band1 band2 band3 clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco

* Keep only the last 82 ns, because the whole record would be several hundred MB. The step is left
* to the error control, which takes steps of about 1 ps once the tanks oscillate (the same as with a
* 2 ps limit in the system bench's search) and long ones in the quiet wait.
* 100 Mohm from every node to ground helps the saturated full-scale start-up past timestep
* failures; it is 10 nA at 1 V, nothing beside the tank. Breakpoints within 10 fs of the time
* reached are dropped (minbreak), because a step of a few fs onto one stalls an HBT in saturation
.option method=trap reltol=1e-3 rshunt=1e8 minbreak=1e-14
.save v(i_p) v(i_n) v(q_p) v(q_n) v(i_outp) v(i_outn) v(q_outp) v(q_outn) v(en) i(vsupply)
.save v(xdut.xana.ti_sw) v(xdut.xana.ti_cpl) v(xdut.xana.tq_sw) v(xdut.xana.tq_cpl)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
.save v(xdut.xana.xbufi.base_p) v(xdut.xana.xbufi.base_n) v(xdut.xana.xbufq.base_p) v(xdut.xana.xbufq.base_n)
.save v(xdut.xana.nbias) v(xdut.xana.tap1) v(xdut.xana.tap4)
.tran 2p 45082n 45000n 100p

.control
set wr_singlescale
set wr_vecnames
run
meas tran nbias_before_enable find v(xdut.xana.nbias) at=45000.5n
echo "nbias_v = $&nbias_before_enable"
meas tran tap1_before_enable find v(xdut.xana.tap1) at=45000.5n
meas tran tap4_before_enable find v(xdut.xana.tap4) at=45000.5n
echo "tap1_v = $&tap1_before_enable"
echo "tap4_v = $&tap4_before_enable"
let ip = v(i_p)
let in = v(i_n)
let qp = v(q_p)
let qn = v(q_n)
let oip = v(i_outp)
let oin = v(i_outn)
let oqp = v(q_outp)
let oqn = v(q_outn)
let tisw = v(xdut.xana.ti_sw)
let ticpl = v(xdut.xana.ti_cpl)
let tqsw = v(xdut.xana.tq_sw)
let tqcpl = v(xdut.xana.tq_cpl)
let idd = -i(vsupply)
let en = v(en)
let b0 = v(xdut.b0)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
let b4 = v(xdut.b4)
let bip = v(xdut.xana.xbufi.base_p)
let bin = v(xdut.xana.xbufi.base_n)
let bqp = v(xdut.xana.xbufq.base_p)
let bqn = v(xdut.xana.xbufq.base_n)
wrdata powerup.dat ip in qp qn oip oin oqp oqn tisw ticpl tqsw tqcpl idd en b0 b1 b2 b3 b4 bip bin bqp bqn
.endc
