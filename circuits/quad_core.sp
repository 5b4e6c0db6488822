* quadrature core
.subckt quad_core i_p i_n q_p q_n vtune vbase ti_sw ti_cpl tq_sw tq_cpl vss

* core I switching pair, four Nx=1 instances a device for the I/Q mismatch budget
xsip1 i_p bsip ti_sw vss npn13G2 Nx=1 selft=0
xsip2 i_p bsip ti_sw vss npn13G2 Nx=1 selft=0
xsip3 i_p bsip ti_sw vss npn13G2 Nx=1 selft=0
xsip4 i_p bsip ti_sw vss npn13G2 Nx=1 selft=0
xsin1 i_n bsin ti_sw vss npn13G2 Nx=1 selft=0
xsin2 i_n bsin ti_sw vss npn13G2 Nx=1 selft=0
xsin3 i_n bsin ti_sw vss npn13G2 Nx=1 selft=0
xsin4 i_n bsin ti_sw vss npn13G2 Nx=1 selft=0

* core I cross-coupled bases
xksip i_n bsip cap_cmim w=7u l=7u ; 74 fF, passes 0.75 of the swing into the base and limits saturation at full scale
xksin i_p bsin cap_cmim w=7u l=7u
xrsip bsip vbase vss rppd w=0.5u l=3.6u ; 2 kohm, well above the base impedance at 10 GHz
xrsin bsin vbase vss rppd w=0.5u l=3.6u

* core I coupling pair, driven from core Q
xcip1 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip2 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip3 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip4 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcin1 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin2 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin3 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin4 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xrcip bcip vbase vss rppd w=0.5u l=3.6u
xrcin bcin vbase vss rppd w=0.5u l=3.6u

* core I tank capacitance
xvi_p vtune i_p vtune vss sg13_lv_nmos w=64u l=0.5u ng=64 ; about 0.3 pF of tuning per node, for a band that covers every corner and crossing after extraction
xvi_n vtune i_n vtune vss sg13_lv_nmos w=64u l=0.5u ng=64
xkdi i_p i_n cap_cmim w=12.6u l=12.6u ; 0.24 pF differential, centres the extracted band

* core Q switching pair
xsqp1 q_p bsqp tq_sw vss npn13G2 Nx=1 selft=0
xsqp2 q_p bsqp tq_sw vss npn13G2 Nx=1 selft=0
xsqp3 q_p bsqp tq_sw vss npn13G2 Nx=1 selft=0
xsqp4 q_p bsqp tq_sw vss npn13G2 Nx=1 selft=0
xsqn1 q_n bsqn tq_sw vss npn13G2 Nx=1 selft=0
xsqn2 q_n bsqn tq_sw vss npn13G2 Nx=1 selft=0
xsqn3 q_n bsqn tq_sw vss npn13G2 Nx=1 selft=0
xsqn4 q_n bsqn tq_sw vss npn13G2 Nx=1 selft=0

* core Q cross-coupled bases
xksqp q_n bsqp cap_cmim w=7u l=7u
xksqn q_p bsqn cap_cmim w=7u l=7u
xrsqp bsqp vbase vss rppd w=0.5u l=3.6u
xrsqn bsqn vbase vss rppd w=0.5u l=3.6u

* core Q coupling pair, driven from core I
xcqp1 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp2 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp3 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp4 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqn1 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn2 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn3 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn4 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xrcqp bcqp vbase vss rppd w=0.5u l=3.6u
xrcqn bcqn vbase vss rppd w=0.5u l=3.6u

* core Q tank capacitance
xvq_p vtune q_p vtune vss sg13_lv_nmos w=64u l=0.5u ng=64
xvq_n vtune q_n vtune vss sg13_lv_nmos w=64u l=0.5u ng=64
xkdq q_p q_n cap_cmim w=12.6u l=12.6u

* coupling drive
* The series rppd and the coupling bases form a low-pass of about 40 degrees at 10 GHz. Its lag leaves
* the mode with Q lagging I as the only one that starts, given core I straight and core Q crossed.
xkcip q_p kcip cap_cmim w=8.2u l=8.2u ; 100 fF
xkcin q_n kcin cap_cmim w=8.2u l=8.2u
xkcqp i_n kcqp cap_cmim w=8.2u l=8.2u
xkcqn i_p kcqn cap_cmim w=8.2u l=8.2u
xrkip kcip bcip vss rppd w=0.5u l=2u ; 1.2 kohm, phase shift in the 1 to 2 kohm window where the wanted mode wins
xrkin kcin bcin vss rppd w=0.5u l=2u
xrkqp kcqp bcqp vss rppd w=0.5u l=2u
xrkqn kcqn bcqn vss rppd w=0.5u l=2u

* swing clamps
* Diode-connected HBTs across each tank limit the full-scale start-up swing to about 0.9 V
* differential, which keeps the switching devices out of deep saturation and the coupling
* devices far from 1.5 V. Adding them moved the trimmed amplitude at tt from 0.453 V to 0.447 V.
xclampi1 i_p i_p i_n vss npn13G2 Nx=1 selft=0
xclampi2 i_n i_n i_p vss npn13G2 Nx=1 selft=0
xclampq1 q_p q_p q_n vss npn13G2 Nx=1 selft=0
xclampq2 q_n q_n q_p vss npn13G2 Nx=1 selft=0

.ends quad_core
