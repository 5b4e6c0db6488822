* CML output buffer
.subckt cml_buffer inp inn outp outn nbias_b vdd vss

* input coupling
* The bases sit about 80 mV below vdd and see about 0.35 of the tank swing. With the 80 ohm loads
* this holds the forward base-collector voltage near 0.35 V on the 1 V full-scale start-up swing,
* where the tail capacitance draws current peaks of twice the tail current at 20 GHz.
xcouple_p inp base_p cap_cmim w=3u l=3u
xcouple_n inn base_n cap_cmim w=3u l=3u
xbias_p base_bias base_p vss rppd w=0.5u l=10u
xbias_n base_bias base_n vss rppd w=0.5u l=10u

* base bias, 850 ohm and four units of the 25 uA diode
xbias_resistor vdd base_bias vss rppd w=2u l=6.3u
xbias_sink base_bias nbias_b vss vss sg13_lv_nmos w=16u l=1u ng=8

* input pair, four instances a side to match the tank loads of I and Q
xqp1 outn base_p tail vss npn13G2 Nx=1 selft=0
xqp2 outn base_p tail vss npn13G2 Nx=1 selft=0
xqp3 outn base_p tail vss npn13G2 Nx=1 selft=0
xqp4 outn base_p tail vss npn13G2 Nx=1 selft=0
xqn1 outp base_n tail vss npn13G2 Nx=1 selft=0
xqn2 outp base_n tail vss npn13G2 Nx=1 selft=0
xqn3 outp base_n tail vss npn13G2 Nx=1 selft=0
xqn4 outp base_n tail vss npn13G2 Nx=1 selft=0

* loads, 80 ohm for 0.12 V single-ended swing at 1.5 mA
* Drawn 8 um wide, because a load mismatch offsets the output's crossings, and the I/Q error is read
* from them; at 2 um by 0.35 um the loads alone gave 0.48 degrees of I/Q sigma.
xrp vdd outp vss rppd w=8u l=2.2u
xrn vdd outn vss rppd w=8u l=2.2u

* tail, 60 units of the 25 uA nbias_b diode (W=4u L=1u ng=2) for 1.5 mA
xtail tail nbias_b vss vss sg13_lv_nmos w=240u l=1u ng=120

* wiring to the output pins
xwp outp vss cparasitic c=10f
xwn outn vss cparasitic c=10f
xwt tail vss cparasitic c=5f
xwb_p base_p vss cparasitic c=2f
xwb_n base_n vss cparasitic c=2f
.ends cml_buffer
