* made-up core, loads and DAC for the model's netlist readers
.subckt quad_core i_p i_n q_p q_n vtune tap1 vbase ti_sw ti_cpl tq_sw tq_cpl vss
xs1 i_p bsip ti_sw vss npn13G2 Nx=1
xs2 i_n bsin ti_sw vss npn13G2 Nx=1
xks1 i_n bsip cap_cmim w=7u l=7u
xks2 i_p bsin cap_cmim w=7u l=7u
xrs1 bsip vbase vss rhigh w=0.5u l=3.6u
xrs2 bsin vbase vss rhigh w=0.5u l=3.6u
xc1 i_p bcip ti_cpl vss npn13G2 Nx=1
xc2 i_n bcin ti_cpl vss npn13G2 Nx=1
xkc1 q_p kcip cap_cmim w=8u l=8u
xkc2 q_n kcin cap_cmim w=8u l=8u
xrk1 kcip bcip vss rppd w=0.5u l=2u
xrk2 kcin bcin vss rppd w=0.5u l=2u
xrc1 bcip vbase vss rhigh w=0.5u l=3.6u
xrc2 bcin vbase vss rhigh w=0.5u l=3.6u
xsq1 q_p bsqp tq_sw vss npn13G2 Nx=1
xksq1 q_n bsqp cap_cmim w=7u l=7u
xcc1 i_p g1ip cap_cmim w=16u l=16u
xrg1 g1ip tap1 vss rppd w=0.5u l=20u
xvs1 vtune g1ip vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1
xcc2 i_n g1in cap_cmim w=16u l=16u
xrg2 g1in tap1 vss rppd w=0.5u l=20u
xvs2 vtune g1in vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1
xclamp i_p i_p i_n vss npn13G2 Nx=1
.ends quad_core

.subckt buffer inp inn outp outn vss
xcouple inp base_p cap_cmim w=3u l=3u
xbias bias base_p vss rppd w=0.5u l=10u
xq outn base_p vss vss npn13G2 Nx=1
xload vdd outn vss rppd w=2u l=0.35u
.ends buffer

.subckt tail_dac b0 nbias ti_sw ti_cpl tq_sw tq_cpl vss
xsource_isw vss nbias drain_isw vss sg13_lv_nmos w=8u l=0.3u ng=4
xswitch_isw ti_sw b0 drain_isw vss sg13_lv_nmos w=4u l=0.13u ng=1
xsource_icpl vss nbias drain_icpl vss sg13_lv_nmos w=4u l=0.3u ng=2
xswitch_icpl ti_cpl b0 drain_icpl vss sg13_lv_nmos w=2u l=0.13u ng=1
xsource_qsw vss nbias drain_qsw vss sg13_lv_nmos w=8u l=0.3u ng=4
xswitch_qsw tq_sw b0 drain_qsw vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends tail_dac

.subckt qvco_analog vdd vss vtune i_p i_n q_p q_n
xdac b0 nbias ti_sw ti_cpl tq_sw tq_cpl vss tail_dac
xcore i_p i_n q_p q_n vtune tap1 vbase ti_sw ti_cpl tq_sw tq_cpl vss quad_core
xtanki i_p i_n vdd tank_inductor
xbufi i_p i_n outp outn vss buffer
xbufq q_p q_n outq outqn vss buffer
.ends qvco_analog
