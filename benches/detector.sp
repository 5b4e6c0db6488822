* peak detector and comparator bench
.include ../circuits/peak_detector.sp
.include ../circuits/strongarm.sp

.param freq=10e9 first_step=32m step_ratio=0.6

* supplies
vsupply_detector vdd_detector 0 {vdd}
vsupply_comparator vdd_comparator 0 {vdd}
vsupply_bench vdd_bench 0 {vdd}

* reference
vreference reference_source 0 1.0
rreference reference_source vref 100

* detector bias diode in place of the bias block
ibias vdd_bench nbias_d 25u
xbias_diode nbias_d nbias_d 0 0 sg13_lv_nmos w=4u l=1u ng=2

* search clock
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rclock clock_source clock_in 50
xclock_buffer clk clock_in vdd_bench 0 sg13g2_buf_2

* amplitude program
* Start high, drop to 0.32 V at 6 ns for the discharge slew, then search from 0.40 V.
* From the clock edge at 12 ns each decision moves the amplitude by a step that shrinks by 0.6 every cycle.
* The ratio above one half lets later steps undo a wrong early decision.
vstart start 0 pwl(0 0.48 6n 0.48 6.05n 0.32 8n 0.32 8.05n 0.40)
vwindow window 0 pulse(0 1 13.45n 0.1n 0.1n 0.9n 5n)
caccumulate accumulate 0 1
raccumulate accumulate 0 1e15
baccumulate 0 accumulate i = -v(window) * tanh((v(out) - vdd/2)/0.05) * first_step * pow(step_ratio, floor((time - 13n)/5n)) / 1n
bamplitude amplitude 0 v = v(start) + v(accumulate)

* tank source
* The tank's common mode carries a second harmonic that moves its single-ended peaks. Its size
* relative to the differential amplitude and its phase against twice the carrier are fitted to the
* tank waveform of the system bench at the trim (vtune 0.37 V, 92 to 100 ns of a 100 ns run, extracted
* core, band 8) at each corner, told
* apart here by the supply.
.param cm_ratio = {vdd < 1.14 ? 0.0722 : (vdd > 1.26 ? 0.0639 : 0.0702)}
.param cm_phase = {(vdd < 1.14 ? 17.8 : (vdd > 1.26 ? 13.1 : 14.7))*3.14159265/180}
btank_p tank_p 0 v = vdd + v(amplitude)*(0.5*sin(2*pi*freq*time) + cm_ratio*cos(4*pi*freq*time + cm_phase))
btank_n tank_n 0 v = vdd + v(amplitude)*(-0.5*sin(2*pi*freq*time) + cm_ratio*cos(4*pi*freq*time + cm_phase))
rtank_p tank_p inp 30
rtank_n tank_n inn 30

* detector and comparator
xdetector inp inn vref vpk vrep nbias_d vdd_detector 0 peak_detector
xcomparator clk vpk vrep out vdd_comparator 0 strongarm

* logic input
xout_wire out 0 cparasitic c=5f
aout [out] [out_digital] out_bridge
.model out_bridge adc_bridge(in_low=0.4 in_high=0.8 rise_delay=20p fall_delay=20p)

* Trapezoidal at reltol=1e-3 gave the same trip as gear at 1e-4 (0.3962 V at tt) in two thirds of the time
.option method=trap reltol=1e-3
.tran 2p 62n

.control
save v(vpk) v(vrep) v(xcomparator.sample_p) v(inp) v(inn) v(out) v(amplitude) v(vref) v(xdetector.tap) i(vsupply_detector) i(vsupply_comparator) i(vreference)
run

* measure the trip amplitude after the search
let differential = v(inp) - v(inn)
meas tran trip_found max differential from=60.8n to=61.9n

* measure the ripple in the last tracking phase
* The comparator decides on its sampling capacitor, which the switch resistance separates from the sawtooth on vpk.
* Its ripple is referred to the tap difference, the threshold at the follower bases.
let tap_difference = v(vref) - v(xdetector.tap)
meas tran vpk_high max v(vpk) from=60.8n to=61.9n
meas tran vpk_low min v(vpk) from=60.8n to=61.9n
meas tran threshold avg tap_difference from=60.8n to=61.9n
meas tran sample_high max v(xcomparator.sample_p) from=60.8n to=61.9n
meas tran sample_low min v(xcomparator.sample_p) from=60.8n to=61.9n
let vpk_ripple_mv = 1000*(vpk_high - vpk_low)
let hold_ripple_mv = 1000*(sample_high - sample_low)
let hold_ripple_pct = 100*(sample_high - sample_low)/threshold

* time the discharge after the drop at 6 ns
meas tran vpk_before avg v(vpk) from=5n to=6n
let level_upper = vpk_before - 0.01
let level_lower = vpk_before - 0.035
meas tran time_upper when v(vpk)=level_upper fall=1 td=6n
meas tran time_lower when v(vpk)=level_lower fall=1 td=6n
let discharge_slew_v_per_ns = 0.025/((time_lower - time_upper)*1e9)

* average the supply current over four clock cycles
let detector_current = -i(vsupply_detector)
let comparator_current = -i(vsupply_comparator)
let reference_current = -i(vreference)
meas tran idd_detector avg detector_current from=40n to=60n
meas tran idd_comparator avg comparator_current from=40n to=60n
meas tran iref_detector avg reference_current from=40n to=60n
let idd_detector_ua = 1e6*idd_detector
let idd_comparator_ua = 1e6*idd_comparator
let iref_ua = 1e6*iref_detector
let supply_ua = idd_detector_ua + idd_comparator_ua + iref_ua

* print the figures
echo "trip_v = $&trip_found"
echo "hold_ripple_mv = $&hold_ripple_mv"
echo "hold_ripple_pct = $&hold_ripple_pct"
echo "vpk_ripple_mv = $&vpk_ripple_mv"
echo "discharge_slew_v_per_ns = $&discharge_slew_v_per_ns"
echo "idd_detector_ua = $&idd_detector_ua"
echo "idd_comparator_ua = $&idd_comparator_ua"
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
