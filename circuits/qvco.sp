* thuja-qvco top level
.include tank_inductor.sp
.include tank_wiring.sp
.include quad_core.sp
.include bit_drivers.sp
.include tail_dac.sp
.include tune_tail.sp
.include bias.sp
.include peak_detector.sp
.include strongarm.sp
.include cml_buffer.sp

* Oscillator, detector and buffers, driven by the DAC bits. Benches at a fixed code use it
* alone, since the comparator and the interface cells do nothing there but cost time.
.subckt qvco_analog vdd vss vref vtune band0 band1 band2 band3 b0 b1 b2 b3 b4 vpk vrep i_outp i_outn q_outp q_outn i_p i_n q_p q_n

* bias and tail current
xbias vdd vss vref nbias nbias_d nbias_b vbase tap1 tap2 tap3 tap4 vlow bias
xdac b0 b1 b2 b3 b4 nbias ti_sw ti_cpl tq_sw tq_cpl vss tail_dac
xtune vtune vlow nbias ti_sw ti_cpl tq_sw tq_cpl vdd vss tune_tail

* quadrature core and tanks
xcore i_p i_n q_p q_n vtune tap1 tap2 tap3 tap4 band_drive0 band_drive1 band_drive2 band_drive3
+ vbase ti_sw ti_cpl tq_sw tq_cpl vss quad_core
xtanki i_p i_n vdd tank_inductor
xtankq q_p q_n vdd tank_inductor
xwirei i_p i_n vss tank_wiring
xwireq q_p q_n vss tank_wiring

* band inputs
* sized to each bit's switch gates and filter
xband0 band_drive0 band0 vdd vss sg13g2_buf_1
xband1 band_drive1 band1 vdd vss sg13g2_buf_2
xband2 band_drive2 band2 vdd vss sg13g2_buf_4
xband3 band_drive3 band3 vdd vss sg13g2_buf_8

* amplitude detector, with a dummy on Q for equal loads
xdet i_p i_n vref vpk vrep nbias_d vdd vss peak_detector
xdummy q_p q_n vref vpk_dummy vrep_dummy nbias_d vdd vss peak_detector

* output buffers
xbufi i_p i_n i_outp i_outn nbias_b vdd vss cml_buffer
xbufq q_p q_n q_outp q_outn nbias_b vdd vss cml_buffer

* estimated wiring of the routed nets
xwpk vpk vss cparasitic c=5f
xwrep vrep vss cparasitic c=5f
xwvb vbase vss cparasitic c=20f
xwnb nbias vss cparasitic c=20f
.ends qvco_analog

.subckt qvco vdd vss vref vtune band0 band1 band2 band3 clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp i_outp i_outn q_outp q_outn i_p i_n q_p q_n

* The tank nodes are ports only so that a testbench can kick and probe them.

* interface cells
xclk clk_buf clk vdd vss sg13g2_buf_2
xen en_buf en vdd vss sg13g2_buf_2
xbits code0 code1 code2 code3 code4 en_buf b0 b1 b2 b3 b4 vdd vss bit_drivers

* oscillator, detector and buffers
xana vdd vss vref vtune band0 band1 band2 band3 b0 b1 b2 b3 b4 vpk vrep i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco_analog

* comparator of the calibration
xcmp clk_buf vpk vrep cmp vdd vss strongarm

* estimated wiring of the routed nets
xwclk clk_buf vss cparasitic c=20f
xwen en_buf vss cparasitic c=20f
xwb0 b0 vss cparasitic c=10f
xwb1 b1 vss cparasitic c=12f
xwb2 b2 vss cparasitic c=15f
xwb3 b3 vss cparasitic c=20f
xwb4 b4 vss cparasitic c=30f
xwcmp cmp vss cparasitic c=5f
.ends qvco
