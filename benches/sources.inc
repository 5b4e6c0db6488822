* common testbench sources

* supplies and reference through their source impedance
* A deck that sets t_supply above zero ramps vdd and vref from zero until then. The pushing deck
* scales vdd with supply_scale; the logic levels and the next stage keep the corner's vdd.
.param supply_scale=1
vsupply supply 0 pwl(0 {t_supply > 0 ? 0 : vdd*supply_scale} {max(t_supply, 1n)} {vdd*supply_scale})
rsupply supply vdd 0.1
vnext vdd_ns 0 {vdd}
vrefsource vref_source 0 pwl(0 {t_supply > 0 ? 0 : 1.0} {max(t_supply, 1n)} 1.0)
rref vref_source vref 100

* band inputs, static CMOS levels through 50 ohm; a deck sets the band number
vband0 band_source0 0 {vdd*(band - 2*floor(band/2))}
vband1 band_source1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band_source2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band_source3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
rband0 band_source0 band0 50
rband1 band_source1 band1 50
rband2 band_source2 band2 50
rband3 band_source3 band3 50

* clock and enable, 50 ps edges through 50 ohm, enable 0.2 ns after a clock edge
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
renable enable_source en 50

* next stages of I and Q
xnexti i_outp i_outn vdd_ns 0 next_stage
xnextq q_outp q_outn vdd_ns 0 next_stage

* Kick core Q a quarter period before core I, toward the unwanted Q-leading mode,
* so that every run shows the wanted mode winning from a wrong start.
ikickq q_p q_n pwl(0 0 {t_enable+0.3n} 0 {t_enable+0.31n} 200u {t_enable+0.32n} 0)
ikicki i_p i_n pwl(0 0 {t_enable+0.335n} 0 {t_enable+0.345n} 200u {t_enable+0.355n} 0)

* Tank noise of 6.4 pA/rtHz, from 4kT/R with R about 400 ohm, as a held random current in
* 50 ps steps. The rms of 1.0 uA includes the hold's loss of 4 dB at 10 GHz. Shorter steps
* put a breakpoint every few timesteps and stalled ngspice in the saturated full-scale start-up.
* A deck sets t_noise, the start of the steps. A step on the end of a clock edge can make two
* breakpoints a rounding error apart, and a step can end a few fs before a breakpoint; ngspice
* then stopped with a timestep of 2.5e-24 s. Every deck drops breakpoints within 10 fs of the time
* reached (minbreak), and the power-up deck starts its steps off the clock's 5 ps grid as well.
inoiseip i_p 0 dc 0 trrandom(2 50p {t_noise} 1.0u 0)
inoisein i_n 0 dc 0 trrandom(2 50p {t_noise} 1.0u 0)
inoiseqp q_p 0 dc 0 trrandom(2 50p {t_noise} 1.0u 0)
inoiseqn q_n 0 dc 0 trrandom(2 50p {t_noise} 1.0u 0)
