* tuning range with the calibrated code held
.include ../circuits/qvco.sp
.include next_stage.sp
.include logic.inc
.param t_enable=5.7n t_supply=0
.include sources.inc

* Calibrate at 0.6 V, then step the control through 0 to 1.2 V once the code is held
vtunesource vtune_source 0 pwl(0 0.6 75n 0.6 75.05n 0 95n 0 95.05n 0.3 115n 0.3 115.05n 0.6
+ 135n 0.6 135.05n 0.9 155n 0.9 155.05n 1.2)
rtune vtune_source vtune 1k

xdut vdd 0 vref vtune clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco

* 1 Gohm from every node to ground keeps the saturated full-scale start-up from collapsing the timestep
.option method=trap reltol=1e-3 rshunt=1e9
.save v(i_p) v(i_n) v(q_p) v(q_n) v(i_outp) v(i_outn)
.tran 2p 175n 0 2p

.control
set wr_singlescale
set wr_vecnames
run
let ip = v(i_p)
let in = v(i_n)
let qp = v(q_p)
let qn = v(q_n)
let oip = v(i_outp)
let oin = v(i_outn)
wrdata tune.dat ip in qp qn oip oin
.endc
