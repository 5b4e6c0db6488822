* quadrature core
.subckt quad_core i_p i_n q_p q_n vtune tap1 tap2 tap3 tap4 band0 band1 band2 band3 vbase ti_sw ti_cpl tq_sw tq_cpl vss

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
* The base bias resistors are 12 kohm of rhigh. At 2 kohm of rppd their noise current, through the pairs'
* gm, was a sixth of the core's .noise at the operating point; the base current drops about 20 mV here.
xrsip bsip vbase vss rhigh w=0.5u l=3.6u ; 12 kohm, well above the base impedance at 10 GHz
xrsin bsin vbase vss rhigh w=0.5u l=3.6u

* core I coupling pair, driven from core Q
xcip1 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip2 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip3 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcip4 i_p bcip ti_cpl vss npn13G2 Nx=1 selft=0
xcin1 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin2 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin3 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xcin4 i_n bcin ti_cpl vss npn13G2 Nx=1 selft=0
xrcip bcip vbase vss rhigh w=0.5u l=3.6u ; 12 kohm, as at the switching bases; deepens the coupling lag by about 9 degrees
xrcin bcin vbase vss rhigh w=0.5u l=3.6u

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
xrsqp bsqp vbase vss rhigh w=0.5u l=3.6u
xrsqn bsqn vbase vss rhigh w=0.5u l=3.6u

* core Q coupling pair, driven from core I
xcqp1 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp2 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp3 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqp4 q_p bcqp tq_cpl vss npn13G2 Nx=1 selft=0
xcqn1 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn2 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn3 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xcqn4 q_n bcqn tq_cpl vss npn13G2 Nx=1 selft=0
xrcqp bcqp vbase vss rhigh w=0.5u l=3.6u
xrcqn bcqn vbase vss rhigh w=0.5u l=3.6u

* core I varactor slices
* Each slice is a short sg13_lv_nmos AC-coupled to its tank node, gate toward the tank, with its gate
* biased from a tap and its source and drain on vtune, so that it inverts while vtune is below the tap
* less Vth. The four taps stagger the knees over the control range. Each slice is copies of one
* four-finger instance (m= on the kit's MOS line), because the RF card's gate and bulk resistances are
* fixed per instance, and it runs the kit's RF mode, whose channel and substrate loss the tank must see.
* The slices are sized for a band of about 12 % at tt on the extracted core, which leaves the range
* that 1 % margins at both ends of 9.7 to 10.3 GHz need on both sides of the trim at the slow and
* fast corners, whose knees sit about 0.1 V apart; more range raises the gain and with it the
* frequency noise of vtune's source and of the bias network. Each coupling capacitor is two to three
* times its slice's largest capacitance.
xcc1ip i_p g1ip cap_cmim w=16u l=16u ; 0.39 pF, so that about three quarters of the swing reaches the gate
xrg1ip g1ip tap1 vss rppd w=0.5u l=20u ; 10 kohm, a gate pole near 40 MHz; more adds noise, less loads the tank
xvs1ip vtune g1ip vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1 ; larger than the middle slices, since only one neighbour overlaps its knee
xcc2ip i_p g2ip cap_cmim w=14.5u l=14.5u ; 0.32 pF
xrg2ip g2ip tap2 vss rppd w=0.5u l=20u
xvs2ip vtune g2ip vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1 ; l=0.18u keeps the channel quasi-static well above 10 GHz
xcc3ip i_p g3ip cap_cmim w=14.5u l=14.5u
xrg3ip g3ip tap3 vss rppd w=0.5u l=20u
xvs3ip vtune g3ip vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc4ip i_p g4ip cap_cmim w=18u l=18u ; 0.49 pF, the most that fits beside the centre shield
xrg4ip g4ip tap4 vss rppd w=0.5u l=20u
xvs4ip vtune g4ip vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=26 rfmode=1 ; the largest: only its knee lies above the trim at the slow corner
xcc1in i_n g1in cap_cmim w=16u l=16u
xrg1in g1in tap1 vss rppd w=0.5u l=20u
xvs1in vtune g1in vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1
xcc2in i_n g2in cap_cmim w=14.5u l=14.5u
xrg2in g2in tap2 vss rppd w=0.5u l=20u
xvs2in vtune g2in vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc3in i_n g3in cap_cmim w=14.5u l=14.5u
xrg3in g3in tap3 vss rppd w=0.5u l=20u
xvs3in vtune g3in vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc4in i_n g4in cap_cmim w=18u l=18u
xrg4in g4in tap4 vss rppd w=0.5u l=20u
xvs4in vtune g4in vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=26 rfmode=1

* core I band bank
* Each bit puts a pair of cap_cmim across the tank through an sg13_lv_nmos switch. The switch's
* source and drain rest at vss through rhigh, so an off switch is held below its threshold.
xbc0ip i_p s0ip cap_cmim w=3.5u l=3.5u ; a band step of 0.6 to 0.9 % of frequency, smallest at the top bands
xbc0in i_n s0in cap_cmim w=3.5u l=3.5u
xbr0ip s0ip vss vss rhigh w=0.5u l=38u ; 104 kohm
xbr0in s0in vss vss rhigh w=0.5u l=38u
xbs0i s0ip gb0 s0in vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1 rfmode=1 ; a bit Q near 40 at the slow corner; the copies keep the RF gate resistance per instance small
xbc1ip i_p s1ip cap_cmim w=3.5u l=7u
xbc1in i_n s1in cap_cmim w=3.5u l=7u
xbr1ip s1ip vss vss rhigh w=0.5u l=38u
xbr1in s1in vss vss rhigh w=0.5u l=38u
xbs1i s1ip gb1 s1in vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 rfmode=1
xbc2ip i_p s2ip cap_cmim w=7u l=7u
xbc2in i_n s2in cap_cmim w=7u l=7u
xbr2ip s2ip vss vss rhigh w=0.5u l=38u
xbr2in s2in vss vss rhigh w=0.5u l=38u
xbs2i s2ip gb2 s2in vss sg13_lv_nmos w=16u l=0.13u ng=8 m=4 rfmode=1
xbc3ip i_p s3ip cap_cmim w=7u l=14u
xbc3in i_n s3in cap_cmim w=7u l=14u
xbr3ip s3ip vss vss rhigh w=0.5u l=38u
xbr3in s3in vss vss rhigh w=0.5u l=38u
xbs3i s3ip gb3 s3in vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 rfmode=1

* core Q varactor slices
xcc1qp q_p g1qp cap_cmim w=16u l=16u
xrg1qp g1qp tap1 vss rppd w=0.5u l=20u
xvs1qp vtune g1qp vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1
xcc2qp q_p g2qp cap_cmim w=14.5u l=14.5u
xrg2qp g2qp tap2 vss rppd w=0.5u l=20u
xvs2qp vtune g2qp vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc3qp q_p g3qp cap_cmim w=14.5u l=14.5u
xrg3qp g3qp tap3 vss rppd w=0.5u l=20u
xvs3qp vtune g3qp vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc4qp q_p g4qp cap_cmim w=18u l=18u
xrg4qp g4qp tap4 vss rppd w=0.5u l=20u
xvs4qp vtune g4qp vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=26 rfmode=1
xcc1qn q_n g1qn cap_cmim w=16u l=16u
xrg1qn g1qn tap1 vss rppd w=0.5u l=20u
xvs1qn vtune g1qn vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=16 rfmode=1
xcc2qn q_n g2qn cap_cmim w=14.5u l=14.5u
xrg2qn g2qn tap2 vss rppd w=0.5u l=20u
xvs2qn vtune g2qn vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc3qn q_n g3qn cap_cmim w=14.5u l=14.5u
xrg3qn g3qn tap3 vss rppd w=0.5u l=20u
xvs3qn vtune g3qn vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=13 rfmode=1
xcc4qn q_n g4qn cap_cmim w=18u l=18u
xrg4qn g4qn tap4 vss rppd w=0.5u l=20u
xvs4qn vtune g4qn vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=26 rfmode=1

* core Q band bank
xbc0qp q_p s0qp cap_cmim w=3.5u l=3.5u
xbc0qn q_n s0qn cap_cmim w=3.5u l=3.5u
xbr0qp s0qp vss vss rhigh w=0.5u l=38u
xbr0qn s0qn vss vss rhigh w=0.5u l=38u
xbs0q s0qp gb0 s0qn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1 rfmode=1
xbc1qp q_p s1qp cap_cmim w=3.5u l=7u
xbc1qn q_n s1qn cap_cmim w=3.5u l=7u
xbr1qp s1qp vss vss rhigh w=0.5u l=38u
xbr1qn s1qn vss vss rhigh w=0.5u l=38u
xbs1q s1qp gb1 s1qn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 rfmode=1
xbc2qp q_p s2qp cap_cmim w=7u l=7u
xbc2qn q_n s2qn cap_cmim w=7u l=7u
xbr2qp s2qp vss vss rhigh w=0.5u l=38u
xbr2qn s2qn vss vss rhigh w=0.5u l=38u
xbs2q s2qp gb2 s2qn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=4 rfmode=1
xbc3qp q_p s3qp cap_cmim w=7u l=14u
xbc3qn q_n s3qn cap_cmim w=7u l=14u
xbr3qp s3qp vss vss rhigh w=0.5u l=38u
xbr3qn s3qn vss vss rhigh w=0.5u l=38u
xbs3q s3qp gb3 s3qn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 rfmode=1

* band switch gates
* Each bit's switches in I and Q share one gate, fed from the band input's kit cell through an RC of
* about 0.6 ns, which keeps the cell's fast edges and supply noise off the switch channels. R and C
* scale with the bit, whose switch gates total about 60 fF per LSB.
xbgr0 band0 gb0 vss rppd w=0.5u l=10u
xbgc0 gb0 vss cap_cmim w=6u l=6u
xbgr1 band1 gb1 vss rppd w=1u l=10u
xbgc1 gb1 vss cap_cmim w=6u l=12u
xbgr2 band2 gb2 vss rppd w=2u l=10u
xbgc2 gb2 vss cap_cmim w=12u l=12u
xbgr3 band3 gb3 vss rppd w=4u l=10u
xbgc3 gb3 vss cap_cmim w=12u l=24u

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
