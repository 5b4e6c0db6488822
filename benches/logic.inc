* amp_cal logic in d_cosim

* Search logic in Icarus
* List the bits in port order with each vector MSB first, because ivlng maps
* them by position, not by name.
.model amp_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amp_cal.vvp"] delay=10p
acal [cal_clk cal_en cal_cmp] [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_done] amp_cal_logic

* Analog to logic
* Keep in_low equal to in_high, because an unknown state between them reaches
* Icarus as x, and 0-x-1 on clk is two rising edges.
.model cal_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal_in [clk_buf en_buf cmp] [cal_clk cal_en cal_cmp] cal_input

* Logic to analog
.model cal_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
acal_out [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_done] [code4 code3 code2 code1 code0 done] cal_output
