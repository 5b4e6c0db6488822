* tank inductor
.subckt tank_inductor a b ct

* Halves of a symmetric center-tapped spiral
* The two halves are interleaved turn by turn, so most of the flux of one links the other. k = 0.6
* is an assumed coupling, typical of a two-turn symmetric spiral, since no field solver was run on one.
* Each half is 0.3n/(1 + k), which keeps 0.6 nH differential and gives 0.15n*(1 - k)/(1 + k) of
* common-mode inductance to the center tap. 3.14 ohm in series in all sets a Q of 12 at 10 GHz.
.param coupling=0.6
la a ma {0.3n/(1 + coupling)}
ra ma ct 1.57
lb ct mb {0.3n/(1 + coupling)}
rb mb b 1.57
kab la lb {coupling}
.ends tank_inductor
