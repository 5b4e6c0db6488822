* slice and bank switch in the RF mode, and a plain source
.subckt sample tank gate vtune sw_a sw_b band nbias drain vss
xslice vtune gate vtune vss sg13_lv_nmos w=4u l=0.18u ng=4 m=3 rfmode=1
xswitch sw_a band sw_b vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 rfmode=1
xsource drain nbias vss vss sg13_lv_nmos w=3u l=0.3u ng=2
.ends sample
