* quadrature accuracy at a fixed code
.include ../circuits/qvco.sp
.include next_stage.sp
.param t_enable=5.7n t_supply=0
.include sources.inc

* varactor control through 1 kohm
vtunesource vtune_source 0 0.6
rtune vtune_source vtune 1k

* code 12, near the typical held code, into the interface cells
vcode code_source 0 {vdd}
rcode2 code_source code2 50
rcode3 code_source code3 50
rcode0 code0 0 50
rcode1 code1 0 50
rcode4 code4 0 50

xdut vdd 0 vref vtune clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco

* 1 Gohm from every node to ground keeps the saturated full-scale start-up from collapsing the timestep
.option method=trap reltol=1e-3 rshunt=1e9
.save v(i_outp) v(i_outn) v(q_outp) v(q_outn)
.tran 2p 30n 0 2p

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
