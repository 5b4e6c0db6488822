* tail DAC step testbench

.include ../circuits/bias.sp
.include ../circuits/bit_drivers.sp
.include ../circuits/tail_dac.sp
.option method=gear reltol=1e-4

* supplies and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vsense_bias vdd vdd_bias 0
vcollector vcc 0 {vdd}
vreference vref_source 0 1.0
rreference vref_source vref 100

xbias vdd_bias 0 vref nbias nbias_d nbias_b vbase tap1 tap2 tap3 tap4 vlow bias
xdac b0 b1 b2 b3 b4 nbias ti_sw ti_cpl tq_sw tq_cpl 0 tail_dac

* enable buffer
venable en_source 0 {vdd}
renable en_source en_in 50
xenable enable en_in vdd 0 sg13g2_buf_2

* code bits
* The dc values give the operating points at codes 24, 8 and 12. The pwl runs the trials
* 31, 16, 24 and is changed to 31, 16, 8 for the second transient.
vcode4 c4_source 0 dc {vdd} pwl(0 {vdd})
vcode3 c3_source 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd})
vcode2 c2_source 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vcode1 c1_source 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vcode0 c0_source 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rcode4 c4_source c4 50
rcode3 c3_source c3 50
rcode2 c2_source c2 50
rcode1 c1_source c1 50
rcode0 c0_source c0 50
xbits c0 c1 c2 c3 c4 enable b0 b1 b2 b3 b4 vdd 0 bit_drivers

* core emitters
* Each tail feeds a pair of four Nx=1 devices whose bases hang on vbase through 2 kohm,
* so the tail voltage follows the corner as it does in the core.
.subckt emitter_pair vcc vbase tail
xresistor_p vbase base_p 0 rppd w=1u l=7.4u
xresistor_n vbase base_n 0 rppd w=1u l=7.4u
xp1 vcc base_p tail 0 npn13G2 Nx=1 selft=0
xp2 vcc base_p tail 0 npn13G2 Nx=1 selft=0
xp3 vcc base_p tail 0 npn13G2 Nx=1 selft=0
xp4 vcc base_p tail 0 npn13G2 Nx=1 selft=0
xn1 vcc base_n tail 0 npn13G2 Nx=1 selft=0
xn2 vcc base_n tail 0 npn13G2 Nx=1 selft=0
xn3 vcc base_n tail 0 npn13G2 Nx=1 selft=0
xn4 vcc base_n tail 0 npn13G2 Nx=1 selft=0
.ends emitter_pair
xemitter_i_sw vcc vbase emitter_i_sw emitter_pair
xemitter_i_cpl vcc vbase emitter_i_cpl emitter_pair
xemitter_q_sw vcc vbase emitter_q_sw emitter_pair
xemitter_q_cpl vcc vbase emitter_q_cpl emitter_pair
vsense_i_sw emitter_i_sw ti_sw 0
vsense_i_cpl emitter_i_cpl ti_cpl 0
vsense_q_sw emitter_q_sw tq_sw 0
vsense_q_cpl emitter_q_cpl tq_cpl 0

.save v(nbias) v(vbase) v(vdd) v(supply) i(vsense_i_sw) i(vsense_i_cpl) i(vsense_bias) i(vcollector) i(vreference)

.control
* find the dc currents at code 24
echo dc operating points
op
let value = v(supply)
set level = $&value
let value = i(vsense_i_sw)
set final_up = $&value
let value = i(vsense_i_cpl)
set final_up_cpl = $&value

* find the dc currents at code 8
alter vcode4 dc=0
op
let value = i(vsense_i_sw)
set final_down = $&value
let value = i(vsense_i_cpl)
set final_down_cpl = $&value

* report code 12
alter vcode2 dc=$level
op
let lsb_sw_ua = i(vsense_i_sw) / 12 * 1e6
let lsb_cpl_ua = i(vsense_i_cpl) / 12 * 1e6
let idd_bias_ua = i(vsense_bias) * 1e6
let idd_ma = (i(vsense_bias) - i(vcollector)) * 1e3
let iref_ua = -i(vreference) * 1e6
let vbase_drop_mv = (v(vdd) - v(vbase)) * 1e3
echo lsb_sw_ua = $&lsb_sw_ua
echo lsb_cpl_ua = $&lsb_cpl_ua
echo idd_bias_ua = $&idd_bias_ua
echo idd_ma = $&idd_ma
echo iref_ua = $&iref_ua
echo vbase_drop_mv = $&vbase_drop_mv

* step the trials 31, 16, 24
echo trials 31 16 24
tran 10p 80n
let isw = i(vsense_i_sw)
let icpl = i(vsense_i_cpl)
let before = (time gt 4.8n) * (time lt 4.9n)
let full_sw_ma = mean(before * isw) / mean(before) * 1e3
let nbias_idle = mean(before * v(nbias)) / mean(before)
set idle = $&nbias_idle
echo full_sw_ma = $&full_sw_ma

* time the last point of either tail outside 1 % of its dc current
let outside = (abs(isw - $final_up) gt 0.01 * $final_up) + (abs(icpl - $final_up_cpl) gt 0.01 * $final_up_cpl)
let late = (time gt 10n) * (outside gt 0) * time
let settle_up_ns = (vecmax(late) - 10n) * 1e9
let trial = (time gt 14.9n) * (time lt 15n)
let error_up_pct = abs(mean(trial * isw) / mean(trial) / $final_up - 1) * 100
let excursion = (time gt 5n) * abs(v(nbias) - $idle)
let step_up_pct = vecmax(excursion) / $idle * 100
set step_up = $&step_up_pct
echo settle_up_ns = $&settle_up_ns
echo error_up_pct = $&error_up_pct

* step the trials 31, 16, 8
echo trials 31 16 8
alter @vcode4[pwl] = [ 0 $level 10n $level 10.05n 0 ]
tran 10p 80n
let isw = i(vsense_i_sw)
let icpl = i(vsense_i_cpl)
let outside = (abs(isw - $final_down) gt 0.01 * $final_down) + (abs(icpl - $final_down_cpl) gt 0.01 * $final_down_cpl)
let late = (time gt 10n) * (outside gt 0) * time
let settle_down_ns = (vecmax(late) - 10n) * 1e9
let trial = (time gt 14.9n) * (time lt 15n)
let error_down_pct = abs(mean(trial * isw) / mean(trial) / $final_down - 1) * 100
let excursion = (time gt 5n) * abs(v(nbias) - $idle)
let step_down_pct = vecmax(excursion) / $idle * 100
let nbias_step_pct = max(step_down_pct, $step_up)
echo settle_down_ns = $&settle_down_ns
echo error_down_pct = $&error_down_pct
echo nbias_step_pct = $&nbias_step_pct
.endc
.end
