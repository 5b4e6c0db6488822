* tank inductor
.subckt tank_inductor a b ct

* 0.6 nH differential, Q of 12 at 10 GHz from 3.14 ohm in series in all
la a ma 0.3n
ra ma ct 1.57
lb b mb 0.3n
rb mb ct 1.57
.ends tank_inductor
