* tank load
.subckt tank_load a b vss

* The inductor's series loss makes the tank's parallel resistance grow with frequency squared, so
* with the code held the swing rose 47 % from the bottom of the band to its top. About 420 ohm
* across the tank carries most of its loss, which cuts that rise to about 21 % at tt for a
* trimmed code near 20 of 31.
xload a b vss rppd w=2u l=7.2u

* estimated wiring to the tank pins
xwire_a a vss cparasitic c=3f
xwire_b b vss cparasitic c=3f
.ends tank_load
