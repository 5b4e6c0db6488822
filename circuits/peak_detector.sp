* peak detector with replica
.subckt peak_detector inp inn vref vpk vrep nbias_d vdd vss

* reference divider
* 50 kohm in all draws 20 uA from vref. The upper leg drops about 136 mV, set from the detector bench at 27 C
* for a 0.400 V trip with the tank's second-harmonic common mode at the trim point.
xdivider_top vref tap vss rppd w=2u l=52.2u
xdivider_bottom tap vss vss rppd w=2u l=42.25u b=7

* input coupling
* 60 fF against about 20 fF at the base couples 0.74 of the swing and loads each tank node with 15.5 fF.
* 21 kohm puts the base pole near 100 MHz and drops about 1 mV of base current.
xcouple_p inp base_p cap_cmim w=6.3u l=6.3u
xcouple_n inn base_n cap_cmim w=6.3u l=6.3u
xbias_p tap base_p vss rppd w=0.5u l=40u
xbias_n tap base_n vss rppd w=0.5u l=40u

* signal followers
* Four separate instances a side, so that the area mismatch averages out
xfollow_p1 vdd base_p vpk vss npn13G2 Nx=1 selft=0
xfollow_p2 vdd base_p vpk vss npn13G2 Nx=1 selft=0
xfollow_p3 vdd base_p vpk vss npn13G2 Nx=1 selft=0
xfollow_p4 vdd base_p vpk vss npn13G2 Nx=1 selft=0
xfollow_n1 vdd base_n vpk vss npn13G2 Nx=1 selft=0
xfollow_n2 vdd base_n vpk vss npn13G2 Nx=1 selft=0
xfollow_n3 vdd base_n vpk vss npn13G2 Nx=1 selft=0
xfollow_n4 vdd base_n vpk vss npn13G2 Nx=1 selft=0

* hold and discharge
* The sink copies the 25 uA bias diode. With the comparator's 150 fF sampling capacitor, 31 fF gives 0.056 V/ns of discharge.
xhold vpk vss cap_cmim w=4.5u l=4.5u
xdischarge vpk nbias_d vss vss sg13_lv_nmos w=4u l=1u ng=2

* replica follower
* Two sinks run the replica at four times the followers' mean current density.
* The extra VT*ln(4) rises with temperature as the rectification deficit does, and cancels most of its drift.
* The replica's own capacitor matches the hold capacitor, so that the sampling switches see equal loads.
xreplica_1 vdd vref vrep vss npn13G2 Nx=1 selft=0
xreplica_2 vdd vref vrep vss npn13G2 Nx=1 selft=0
xreplica_3 vdd vref vrep vss npn13G2 Nx=1 selft=0
xreplica_4 vdd vref vrep vss npn13G2 Nx=1 selft=0
xreplica_hold vrep vss cap_cmim w=4.5u l=4.5u
xreplica_sink_1 vrep nbias_d vss vss sg13_lv_nmos w=4u l=1u ng=2
xreplica_sink_2 vrep nbias_d vss vss sg13_lv_nmos w=4u l=1u ng=2

* wiring estimate
xwire_base_p base_p vss cparasitic c=1f
xwire_base_n base_n vss cparasitic c=1f
xwire_vpk vpk vss cparasitic c=3f
xwire_vrep vrep vss cparasitic c=3f

.ends peak_detector
