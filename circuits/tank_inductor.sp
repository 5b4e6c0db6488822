* tank inductor
.subckt tank_inductor a b ct

* Halves of a symmetric center-tapped spiral
* The two halves are interleaved turn by turn, so most of the flux of one links the other. k = 0.6
* is an assumed coupling, typical of a two-turn symmetric spiral, since no field solver was run on one.
* Each half is 0.3n/(1 + k), which keeps 0.6 nH differential and gives 0.15n*(1 - k)/(1 + k) of
* common-mode inductance to the center tap. 3.14 ohm in series in all sets a Q of 12 at 10 GHz.
.param coupling=0.6
la spiral_a ma {0.3n/(1 + coupling)}
ra ma ct 1.57
lb ct mb {0.3n/(1 + coupling)}
rb mb spiral_b 1.57
kab la lb {coupling}

* feeds from the core's pins to the spiral
* Estimate for 60 um of 6 um wide TopMetal2 on each side, since the spiral's footprint is about 150 um
* across while the core's tank pins are about 60 um apart: 0.8 pH/um gives 48 pH, and the sheet
* resistance with the skin effect at 10 GHz about 0.2 ohm. The two feeds' mutual coupling is ignored,
* which errs toward a lower band.
lfeed_a a feed_a 48p
rfeed_a feed_a spiral_a 0.2
lfeed_b b feed_b 48p
rfeed_b feed_b spiral_b 0.2
.ends tank_inductor
