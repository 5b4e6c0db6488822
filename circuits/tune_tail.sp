* tail term following vtune
.subckt tune_tail vtune vlow nbias ti_sw ti_cpl tq_sw tq_cpl vdd vss

* Without a tank load the swing grows with the frequency squared through the inductor's series loss.
* This block adds tail current that falls as vtune raises the frequency, so that the held code keeps
* the amplitude within about 5 % over a band. It adds to the DAC's tails and leaves nbias alone,
* because a term through the nbias reservoir would settle in about 65 ns.

* pair bias, one DAC unit, so that the term scales with the DAC over the corners
xunit pbias nbias vss vss sg13_lv_nmos w=3.12u l=0.3u ng=2
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xtail_tune side_tune pbias vdd vdd sg13_lv_pmos w=5.28u l=1u ng=4 ; 37 uA a side
xtail_ref side_ref pbias vdd vdd sg13_lv_pmos w=5.28u l=1u ng=4

* pair, vtune against vlow
* The 10 kohm between the sources spreads the steering over about 0.8 V of vtune. At the slow corner the
* pair's sources run close to vdd, so the term fades out about 0.2 V earlier there, where the slices' knees
* also sit lower.
xpair_tune ntail vtune side_tune vdd sg13_lv_pmos w=8u l=0.5u ng=4
xpair_ref vss vlow side_ref vdd sg13_lv_pmos w=8u l=0.5u ng=4
xdegenerate side_tune side_ref vss rppd w=0.5u l=16u

* sinks on the core tails, twice the term on each switching tail as on its coupling tail, as in the DAC
xdiode ntail ntail vss vss sg13_lv_nmos w=4.16u l=0.3u ng=2
xsink_i_sw ti_sw ntail vss vss sg13_lv_nmos w=8.32u l=0.3u ng=4
xsink_i_cpl ti_cpl ntail vss vss sg13_lv_nmos w=4.16u l=0.3u ng=2
xsink_q_sw tq_sw ntail vss vss sg13_lv_nmos w=8.32u l=0.3u ng=4
xsink_q_cpl tq_cpl ntail vss vss sg13_lv_nmos w=4.16u l=0.3u ng=2
.ends tune_tail
