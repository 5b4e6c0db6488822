* next stage model
.subckt next_stage inp inn vdd_ns vss

* input pair of the receiver's clock distribution
xqp op inp e vss npn13G2 Nx=1 selft=0
xqn on inn e vss npn13G2 Nx=1 selft=0
xrp vdd_ns op vss rppd w=1u l=1.4u
xrn vdd_ns on vss rppd w=1u l=1.4u

* ideal tail, a bench element outside the IP
itail e vss dc 0.4m

* 20 fF of wiring on each input
xwp inp vss cparasitic c=20f
xwn inn vss cparasitic c=20f
.ends next_stage
