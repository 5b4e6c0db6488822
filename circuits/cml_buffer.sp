* CML output buffer
.subckt cml_buffer inp inn outp outn nbias_b vdd vss

* input pair, four instances a side to match the tank loads of I and Q
xqp1 outn inp tail vss npn13G2 Nx=1 selft=0
xqp2 outn inp tail vss npn13G2 Nx=1 selft=0
xqp3 outn inp tail vss npn13G2 Nx=1 selft=0
xqp4 outn inp tail vss npn13G2 Nx=1 selft=0
xqn1 outp inn tail vss npn13G2 Nx=1 selft=0
xqn2 outp inn tail vss npn13G2 Nx=1 selft=0
xqn3 outp inn tail vss npn13G2 Nx=1 selft=0
xqn4 outp inn tail vss npn13G2 Nx=1 selft=0

* loads, 200 ohm for 0.3 V single-ended swing at 1.5 mA
xrp vdd outp vss rppd w=2u l=1.27u
xrn vdd outn vss rppd w=2u l=1.27u

* tail, 60 units of the 25 uA nbias_b diode (W=4u L=1u ng=2) for 1.5 mA
xtail tail nbias_b vss vss sg13_lv_nmos w=240u l=1u ng=120

* wiring to the output pins
xwp outp vss cparasitic c=10f
xwn outn vss cparasitic c=10f
xwt tail vss cparasitic c=5f
.ends cml_buffer
