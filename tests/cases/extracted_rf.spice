* slice and bank switch drawn finger by finger
.subckt sample tank gate vtune sw_a sw_b band nbias drain vss
X0 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X1 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X2 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X3 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X4 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X5 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X6 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X7 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X8 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X9 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X10 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X11 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.18u pre_layout=0
X12 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X13 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X14 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X15 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X16 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X17 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X18 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X19 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X20 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X21 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X22 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X23 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X24 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X25 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X26 sw_a band sw_b vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X27 sw_b band sw_a vss sg13_lv_nmos ad=0.5p pd=5u as=0.3p ps=3u w=2u l=0.13u pre_layout=0
X28 drain nbias vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1.5u l=0.3u pre_layout=0
X29 drain nbias vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1.5u l=0.3u pre_layout=0
Cw0 gate vss 2e-15
.ends sample
