* tank wiring
.subckt tank_wiring a b vss

* The feeds from the core's tank pins to the spiral, about 60 um of 6 um TopMetal2 a side (their
* series inductance and loss are in the inductor's model), have about 3 fF each to the substrate.
* The tank carries no resistive load: the load that once held the amplitude over the control range
* cost a quarter of the loaded Q and, through the higher held code, about 1.5 dB of phase noise, and
* the band bank now leaves the varactor only about 11 % of range (design notes, Tank load removed).
xwire_a a vss cparasitic c=3f
xwire_b b vss cparasitic c=3f
.ends tank_wiring
