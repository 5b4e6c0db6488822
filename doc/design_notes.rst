Design notes
============

Each note records a failure met while the design was built, with its cause and the fix. Figures are from the schematic at the typical corner unless a note says otherwise.

Quadrature core
---------------

**Coupling lag too small, both sequences stable.** With the coupling bases driven through 135 Ω or less, a kick toward the Q-leading mode locked the cores at -90 degrees, 10.24 GHz, and with 0.3 to 0.65 kΩ the cores settled in a lopsided state (0.47 V and 0.60 V, 78 degrees). The lag of the coupling path was too small to leave only one sequence able to start. Fix: 1.2 kΩ of rppd in series with each coupling base. Runs from 0.9 kΩ to 2.2 kΩ all locked at +90.00 degrees from the same wrong-mode kick, so the value sits in the middle of that window.

**First tank band too high and too wide.** The first varactor (60 µm per node) with 0.15 pF of differential cmim tuned 10.3 to 13.0 GHz once the buffers loaded the tank. Fix: 58 µm of varactor and 0.25 pF of differential cmim, which give 9.26 to 10.97 GHz with ideal tails, and 9.03 to 10.52 GHz and 9.51 to 11.41 GHz at the slow and fast corners, about 2 % outside the required band at each end.

**Full-scale swing far above the plan.** At code 31 the tank swings 1.1 V differential peak at tt and 1.3 V at 0 °C, 1.32 V with fast MOS, against the 0.8 V that the plan's clamp at 0.4 V single-ended implies. The base-collector junctions conduct later than assumed, because the bases sit only 40 mV below the collectors. The coupling devices then peak at 1.28 V (tt) and 1.46 V (0 °C, 1.32 V, fast MOS), inside the 1.5 V limit but with little margin.

Simulation
----------

**Timestep collapse at full scale.** With gear integration and the tank noise sources, ngspice stopped with "timestep too small" in a switching HBT between 9 and 21 ns, while the core ran at full scale in deep saturation. The same deck ran without the noise sources, and with trapezoidal integration at reltol=1e-3. Trapezoidal integration at 1e-3 gave the same frequency as gear at 1e-4 (9.5297 GHz) and adds no numerical damping to the tank, so the whole-circuit decks use it.

Tail DAC and bias
-----------------

**Trial steps kicked nbias.** The first DAC sizing (L = 0.5 µm at W/L 24, 15 pF of reservoir) moved nbias by 3.1 % when a trial switched units, because each switched unit moves its drain between ground and the tail and couples that charge onto the shared gates. Fix: L = 0.3 µm at W/L 13 and a 59 pF reservoir, which hold the step to 0.41 % at tt and 0.70 % at the fast corner.

**Settling hidden by the wrong reference.** The first DAC bench took the current 5 ns after a step as its final value and showed 2 ns of settling. The nbias disturbance recovers with C/gm of about 50 ns, so the bench now measures against each code's static current. A step that turns units off is still 1.2 to 2.1 % low after one 5 ns trial.

**Mirror length mismatch.** A bias mirror left at L = 0.5 µm, after the DAC moved to L = 0.3 µm, tripled the detector bias current and pulled vbase down by more than 100 mV. Fix: the mirror takes the DAC's channel length.

Logic and cosimulation
----------------------

**Unknown outputs before the first clock.** Icarus raises no falling edge for an ``en`` that is low from time zero, so the registers stayed unknown until the first clock edge and the DAC read code 0 for 5 ns. Fix: the outputs are also forced from ``en`` directly, so they are known whenever ``en`` is low.

**Double clock edges.** An adc_bridge with separate low and high thresholds passes an unknown state between them, and Verilog counts 0, x, 1 on the clock as two rising edges. Fix: both thresholds at vdd/2.

**One nanosecond of output delay.** d_cosim delays its outputs by 1 ns unless told otherwise, on top of the bridges. Fix: ``delay=10p`` on the model.

**Trial timing 0.1 ns late.** The clock buffer, the bridges, the cosimulation and the and-gates add 0.21 ns at tt and 0.29 ns at the slow corner, more than the 0.2 ns from a clock edge to ``en`` in the benches. The MSB trial therefore reaches the DAC 15.01 ns after ``en`` (15.09 ns slow) and the held code 65.01 to 65.03 ns after it, against 15 ns and 65 ns in the architecture's table. The 80 ns settling limit keeps its margin.
