* three-finger source, a flipped finger, a dummy and a varactor pair
.subckt sample nbias drain tail bit tank vtune vss
X0 drain nbias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=0.3u pre_layout=0
X1 vss nbias drain vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=0.3u pre_layout=0
X2 drain nbias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=0.3u pre_layout=0
X3 tail bit drain vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=480n ps=2m w=1.5u l=0.3u pre_layout=0
X5 drain nbias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=0.5u pre_layout=0
X6 vtune tank vtune vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u ng=2 pre_layout=0
X7 vtune tank vtune vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u ng=2 pre_layout=0
X8 tail bit vss vss npn13g2 nx=1
Cw0 drain vss 3.5e-15
.ends sample
