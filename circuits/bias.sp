* bias
.subckt bias vdd vss vref nbias nbias_d nbias_b vbase tap1 tap2 tap3 tap4 vlow

* reference
* 5.6 kohm sets 83 uA at typical, so vref gives no more than 100 uA at the fast corner
xreference vref nbias vss rppd w=2u l=43.3u
* one DAC unit, so the DAC ratio follows the corners
xdiode nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2

* nbias reservoir
* Eight 7.35 pF plates keep the gate charge of a trial step within 0.7 % of nbias at the
* fast corner. Each plate adds about 60 ns to the power-up settling at the slow corner.
xreservoir1 nbias vss cap_cmim w=70u l=70u
xreservoir2 nbias vss cap_cmim w=70u l=70u
xreservoir3 nbias vss cap_cmim w=70u l=70u
xreservoir4 nbias vss cap_cmim w=70u l=70u
xreservoir5 nbias vss cap_cmim w=70u l=70u
xreservoir6 nbias vss cap_cmim w=70u l=70u
xreservoir7 nbias vss cap_cmim w=70u l=70u
xreservoir8 nbias vss cap_cmim w=70u l=70u

* detector and buffer bias
* narrow to give 25 uA at its 0.5 V drain
xmirror pmos_gate nbias vss vss sg13_lv_nmos w=1.3u l=0.3u ng=1
xpmos_diode pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xpmos_detector nbias_d pmos_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xpmos_buffer nbias_b pmos_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xdiode_detector nbias_d nbias_d vss vss sg13_lv_nmos w=4u l=1u ng=2
xdiode_buffer nbias_b nbias_b vss vss sg13_lv_nmos w=4u l=1u ng=2

* base bias
* 200 ohm and a 200 uA sink give about vdd - 40 mV and 12 mV of sag at 60 uA of base current
xbase_resistor vdd vbase vss rppd w=4u l=2.8u
* 6.5 times the nbias_d diode
xbase_sink vbase nbias_d vss vss sg13_lv_nmos w=26u l=1u ng=13
* referred to vdd like vbase itself
xbase_decouple vbase vdd cap_cmim w=50u l=50u

* varactor taps
* A ladder of rhigh on vref sets the slices' gate biases at 0.55, 0.70, 0.85 and 1.00 times vref, and
* the tail term's reference vlow at 0.40 times vref, and draws 6 uA, which keeps vref within its 150 uA at the fast corner. Each tap feeds the same slice on all
* four tank nodes at once, so its noise moves them together. A 240 kohm rhigh and 10 pF low-pass it
* near 66 kHz: above the pole the tap's noise is the filter resistor's current into the capacitor,
* so the larger resistor, not a larger capacitor, lowers it (the phase-noise estimate's tap term fell
* by 2.7 dB at the fast corner from 120 kohm). The slices' gate leakage, at most about 5 nA a tap at
* 85 C with the slices inverted, drops about 1 mV across it. The time constant, 2.4 us at 27 C and
* about three times that at the slow corner, where rhigh is cold and high, sets the wait from a valid
* vref to en (datasheet, port table).
xladder4 vref ladder3 vss rhigh w=0.5u l=9.2u
xladder3 ladder3 ladder2 vss rhigh w=0.5u l=9.2u
xladder2 ladder2 ladder1 vss rhigh w=0.5u l=9.2u
xladder1 ladder1 vlow vss rhigh w=0.5u l=9.2u
xladder0 vlow vss vss rhigh w=0.5u l=24.5u
xfilter4 vref tap4 vss rhigh w=0.5u l=73.6u
xfilter3 ladder3 tap3 vss rhigh w=0.5u l=73.6u
xfilter2 ladder2 tap2 vss rhigh w=0.5u l=73.6u
xfilter1 ladder1 tap1 vss rhigh w=0.5u l=73.6u
xhold4a tap4 vss cap_cmim w=57.7u l=57.7u
xhold4b tap4 vss cap_cmim w=57.7u l=57.7u
xhold3a tap3 vss cap_cmim w=57.7u l=57.7u
xhold3b tap3 vss cap_cmim w=57.7u l=57.7u
xhold2a tap2 vss cap_cmim w=57.7u l=57.7u
xhold2b tap2 vss cap_cmim w=57.7u l=57.7u
xhold1a tap1 vss cap_cmim w=57.7u l=57.7u
xhold1b tap1 vss cap_cmim w=57.7u l=57.7u

.ends bias
