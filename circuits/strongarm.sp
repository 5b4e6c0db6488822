* strongarm comparator
.subckt strongarm clk inp inn out vdd vss

* clock phases
* Minimum length, with the reset phase sized for its 18 um of switch gate
xclock_a_n clk_bar clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclock_a_p clk_bar clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclock_b_n clk_delayed clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclock_b_p clk_delayed clk_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclock_c_n reset clk_delayed vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclock_c_p reset clk_delayed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xclock_d_n evaluate reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclock_d_p evaluate reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* track delay
* Long-channel inverters hold the switches open about 0.3 ns into the reset, until the tail and drains are discharged.
xdelay_a_n evaluate_slow_bar evaluate vss vss sg13_lv_nmos w=0.5u l=0.6u ng=1
xdelay_a_p evaluate_slow_bar evaluate vdd vdd sg13_lv_pmos w=1u l=0.6u ng=1
xdelay_b_n evaluate_slow evaluate_slow_bar vss vss sg13_lv_nmos w=0.5u l=0.6u ng=1
xdelay_b_p evaluate_slow evaluate_slow_bar vdd vdd sg13_lv_pmos w=1u l=0.6u ng=1

* track gate
* The switches open one gate after clk rises, two gates before the tail turns on.
* Minimum length, sized to drive 4 um of switch and 2 um of dummy gate
xtrack_na track clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrack_nb track evaluate_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrack_pa track_mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_pb track evaluate_slow track_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_inv_n track_bar track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrack_inv_p track_bar track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input sampling
* The input pair draws tens of fC of channel charge each evaluation, which would lift an undriven hold node by 0.2 V.
* Sample both inputs onto equal capacitors, which are isolated while the comparator evaluates and resets.
* Half-size dummies cancel the switch charge on the inputs, because the hold node recovers only slowly from an upward step.
* 2 um switches settle the capacitors within the track phase, and 150 fF about equals the pair's gate, so the kick stays common mode.
xsample_p sample_p track inp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsample_n sample_n track inn vss sg13_lv_nmos w=2u l=0.13u ng=1
xdummy_p inp track_bar inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xdummy_n inn track_bar inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xhold_p sample_p vss cap_cmim w=10u l=10u
xhold_n sample_n vss cap_cmim w=10u l=10u

* tail switch
* 4 um decides a 2 mV input within 1.9 ns at the slow corner.
xtail tail reset vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* input pair
* 64 um by 0.25 um a side (16 um2) for 0.8 mV sigma of threshold mismatch.
* Each side is four instances, because the kit draws one length offset for a whole instance and the fingers vary independently.
xinput_p_1 drain_p sample_p tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_p_2 drain_p sample_p tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_p_3 drain_p sample_p tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_p_4 drain_p sample_p tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_n_1 drain_n sample_n tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_n_2 drain_n sample_n tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_n_3 drain_n sample_n tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xinput_n_4 drain_n sample_n tail vdd sg13_lv_pmos w=16u l=0.25u ng=4

* cross-coupled pmos
* 6 um by 0.3 um a side in two instances, since longer channels pushed the slow-corner decision past 2 ns
xlatch_pp_1 latch_p latch_n drain_p vdd sg13_lv_pmos w=3u l=0.3u ng=1
xlatch_pp_2 latch_p latch_n drain_p vdd sg13_lv_pmos w=3u l=0.3u ng=1
xlatch_pn_1 latch_n latch_p drain_n vdd sg13_lv_pmos w=3u l=0.3u ng=1
xlatch_pn_2 latch_n latch_p drain_n vdd sg13_lv_pmos w=3u l=0.3u ng=1

* cross-coupled nmos
* 4 um by 0.3 um a side in two instances. Twice the width cut the offset by a sixth but took the slow decision to 1.93 ns.
xlatch_np_1 latch_p latch_n vss vss sg13_lv_nmos w=2u l=0.3u ng=1
xlatch_np_2 latch_p latch_n vss vss sg13_lv_nmos w=2u l=0.3u ng=1
xlatch_nn_1 latch_n latch_p vss vss sg13_lv_nmos w=2u l=0.3u ng=1
xlatch_nn_2 latch_n latch_p vss vss sg13_lv_nmos w=2u l=0.3u ng=1

* reset switches
* Discharge the tail as well, so that the input pair returns the same gate charge every cycle.
* 4 um empties the tail and drains within 0.2 ns, and 1 um is enough for the latch nodes.
xreset_tail tail reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xreset_drain_p drain_p reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xreset_drain_n drain_n reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xreset_latch_p latch_p reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreset_latch_n latch_n reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output inverters
* Buffer the latch nodes so that their load never depends on the held state, which otherwise gave the comparator memory.
* Standard-cell sizes here and in the latch
xset_inv_n set_bar latch_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xset_inv_p set_bar latch_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclear_inv_n clear_bar latch_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xclear_inv_p clear_bar latch_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* nand latch
* The lower gate draws more current, so latch_n rises and sets out when inp is above inn.
xset_pa out set_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xset_pb out out_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xset_na out set_bar set_mid vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xset_nb set_mid out_bar vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xclear_pa out_bar clear_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclear_pb out_bar out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclear_na out_bar clear_bar clear_mid vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xclear_nb clear_mid out vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1

* wiring estimate
xwire_sample_p sample_p vss cparasitic c=2f
xwire_sample_n sample_n vss cparasitic c=2f
xwire_drain_p drain_p vss cparasitic c=3f
xwire_drain_n drain_n vss cparasitic c=3f
xwire_latch_p latch_p vss cparasitic c=1f
xwire_latch_n latch_n vss cparasitic c=1f

.ends strongarm
