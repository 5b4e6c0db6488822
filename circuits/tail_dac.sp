* tail current DAC
.subckt tail_dac b0 b1 b2 b3 b4 nbias ti_sw ti_cpl tq_sw tq_cpl vss

* Every bit is one source and one switch, two fingers of each per unit. The source fingers are
* 1.56u wide for a 56.5 uA unit (113 uA a switching LSB), which holds full scale at 2.5 times
* the current that the tank needs for 0.4 V at tt.
* The sources are short (l=0.3u) on purpose. A switching unit moves its drain between 0 V and
* the tail, and the gate charge this pushes into nbias grows with W and L, while a longer
* channel gains little current at a 0.1 V drain. The l=0.13u switches drop 13 mV at full
* scale on a 0.13 V tail at the slow corner.

* core I switching tail, two units per LSB
xsource_i_sw0 drain_i_sw0 nbias vss vss sg13_lv_nmos w=6.24u l=0.3u ng=4
xswitch_i_sw0 ti_sw b0 drain_i_sw0 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsource_i_sw1 drain_i_sw1 nbias vss vss sg13_lv_nmos w=12.48u l=0.3u ng=8
xswitch_i_sw1 ti_sw b1 drain_i_sw1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsource_i_sw2 drain_i_sw2 nbias vss vss sg13_lv_nmos w=24.96u l=0.3u ng=16
xswitch_i_sw2 ti_sw b2 drain_i_sw2 vss sg13_lv_nmos w=32u l=0.13u ng=16
xsource_i_sw3 drain_i_sw3 nbias vss vss sg13_lv_nmos w=49.92u l=0.3u ng=32
xswitch_i_sw3 ti_sw b3 drain_i_sw3 vss sg13_lv_nmos w=64u l=0.13u ng=32
xsource_i_sw4 drain_i_sw4 nbias vss vss sg13_lv_nmos w=99.84u l=0.3u ng=64
xswitch_i_sw4 ti_sw b4 drain_i_sw4 vss sg13_lv_nmos w=128u l=0.13u ng=64

* core I coupling tail, one unit per LSB
xsource_i_cpl0 drain_i_cpl0 nbias vss vss sg13_lv_nmos w=3.12u l=0.3u ng=2
xswitch_i_cpl0 ti_cpl b0 drain_i_cpl0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsource_i_cpl1 drain_i_cpl1 nbias vss vss sg13_lv_nmos w=6.24u l=0.3u ng=4
xswitch_i_cpl1 ti_cpl b1 drain_i_cpl1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsource_i_cpl2 drain_i_cpl2 nbias vss vss sg13_lv_nmos w=12.48u l=0.3u ng=8
xswitch_i_cpl2 ti_cpl b2 drain_i_cpl2 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsource_i_cpl3 drain_i_cpl3 nbias vss vss sg13_lv_nmos w=24.96u l=0.3u ng=16
xswitch_i_cpl3 ti_cpl b3 drain_i_cpl3 vss sg13_lv_nmos w=32u l=0.13u ng=16
xsource_i_cpl4 drain_i_cpl4 nbias vss vss sg13_lv_nmos w=49.92u l=0.3u ng=32
xswitch_i_cpl4 ti_cpl b4 drain_i_cpl4 vss sg13_lv_nmos w=64u l=0.13u ng=32

* core Q switching tail, two units per LSB
xsource_q_sw0 drain_q_sw0 nbias vss vss sg13_lv_nmos w=6.24u l=0.3u ng=4
xswitch_q_sw0 tq_sw b0 drain_q_sw0 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsource_q_sw1 drain_q_sw1 nbias vss vss sg13_lv_nmos w=12.48u l=0.3u ng=8
xswitch_q_sw1 tq_sw b1 drain_q_sw1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsource_q_sw2 drain_q_sw2 nbias vss vss sg13_lv_nmos w=24.96u l=0.3u ng=16
xswitch_q_sw2 tq_sw b2 drain_q_sw2 vss sg13_lv_nmos w=32u l=0.13u ng=16
xsource_q_sw3 drain_q_sw3 nbias vss vss sg13_lv_nmos w=49.92u l=0.3u ng=32
xswitch_q_sw3 tq_sw b3 drain_q_sw3 vss sg13_lv_nmos w=64u l=0.13u ng=32
xsource_q_sw4 drain_q_sw4 nbias vss vss sg13_lv_nmos w=99.84u l=0.3u ng=64
xswitch_q_sw4 tq_sw b4 drain_q_sw4 vss sg13_lv_nmos w=128u l=0.13u ng=64

* core Q coupling tail, one unit per LSB
xsource_q_cpl0 drain_q_cpl0 nbias vss vss sg13_lv_nmos w=3.12u l=0.3u ng=2
xswitch_q_cpl0 tq_cpl b0 drain_q_cpl0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsource_q_cpl1 drain_q_cpl1 nbias vss vss sg13_lv_nmos w=6.24u l=0.3u ng=4
xswitch_q_cpl1 tq_cpl b1 drain_q_cpl1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsource_q_cpl2 drain_q_cpl2 nbias vss vss sg13_lv_nmos w=12.48u l=0.3u ng=8
xswitch_q_cpl2 tq_cpl b2 drain_q_cpl2 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsource_q_cpl3 drain_q_cpl3 nbias vss vss sg13_lv_nmos w=24.96u l=0.3u ng=16
xswitch_q_cpl3 tq_cpl b3 drain_q_cpl3 vss sg13_lv_nmos w=32u l=0.13u ng=16
xsource_q_cpl4 drain_q_cpl4 nbias vss vss sg13_lv_nmos w=49.92u l=0.3u ng=32
xswitch_q_cpl4 tq_cpl b4 drain_q_cpl4 vss sg13_lv_nmos w=64u l=0.13u ng=32

.ends tail_dac
