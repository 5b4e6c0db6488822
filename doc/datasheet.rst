thuja-qvco datasheet
====================

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. It gives you I and Q CML clocks, Q lagging I by 90 degrees, tuned from 9.7 to 10.3 GHz or wider by one control voltage at every corner, from a 1.08 to 1.32 V supply between 0 and 85 °C. At enable it trims its own swing to 0.4 V differential peak.

Design
------

Each of two identical cross-coupled npn13G2 cores is loaded by a 0.6 nH center-tapped inductor. A pair of coupling transistors in parallel with each core's switching pair injects the other core's signal, straight into core I and crossed into core Q. An RC lag of about 40 degrees in the coupling drive leaves the mode with Q lagging I as the only one that can start, so the sequence never depends on noise or on the start-up. Inversion-mode MOS varactors (64 fingers a node) tune each tank, and a 420 Ω poly resistor across each tank takes most of its loss, so that the swing moves little with frequency.

A 5-bit tail DAC sets the current of all four tails. At enable it runs at full scale so that the cores start at once. A successive-approximation search in logic (amp_cal) then trims the code, MSB first, with a peak detector and a StrongARM comparator deciding at each 200 MHz clock whether the tank swing has reached 0.4 V. The search holds the lowest code that reaches it and raises ``done``. Two CML buffers drive the I and Q outputs.

.. code-block:: text

          vdd                 vdd
           |                   |
     tank_inductor I     tank_inductor Q          vtune
     tank_load I         tank_load Q                |
           |                   |                    |
     +-----+-------------------+--------------------+-----+
     | quad_core: core I  <-- coupling (RC lag) -->  core Q|
     | varactors, cap_cmim, base coupling and bias         |
     +--+------+-----------------------------+------+-----+
    i_p/i_n  tails (4)                     q_p/q_n
        |        |                             |
        |    tail_dac <-- bits <-- and2 <-- code[4:0] -- amp_cal
        |        ^                                          ^    ^
        |      nbias <-- bias <-- vref                      |    clk
        +--> peak_detector -- vpk, vrep --> strongarm -- cmp
        |    (a dummy detector loads Q the same way)
   cml_buffer I, cml_buffer Q --> i_out, q_out

The quadrature core and the tail DAC are drawn (below). The inductors are lumped models, and the other blocks are schematics with estimated wiring.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - 1.00 V reference, at most 150 µA drawn
   * - en
     - input
     - asynchronous enable (CMOS), active high
   * - clk
     - input
     - 200 MHz search clock (CMOS)
   * - vtune
     - input
     - varactor control, 0 to 1.2 V, frequency rises with it
   * - i_outp, i_outn, q_outp, q_outn
     - output
     - CML outputs, Q lagging I by 90 degrees, for a next stage on its own supply
   * - code[4:0], done
     - output
     - held code and search done (CMOS)

Operation
---------

Apply vdd and vref with ``en`` low. The bias block runs whether or not ``en`` is high, and its nbias reservoir needs about 0.5 µs to settle at the slow corner, so raise ``en`` at least 1 µs after both supplies are valid. While ``en`` is low the DAC is off, ``code`` reads 31 and ``done`` is low.

Hold vtune at 0.75 V from the rise of ``en`` until ``done`` rises, because the swing is trimmed there. At that voltage the oscillator runs at 9.89 GHz at tt, 10.24 GHz at the slow corner and 9.74 GHz at the fast corner (system bench, extracted core). When ``en`` rises, two clock edges synchronise it and the cores start at full scale. Each of the five trials then takes two clock cycles, one for the amplitude to settle and one for the comparator to decide. ``done`` rises on the 13th rising clock edge after ``en`` (65 ns at 200 MHz), and the held code stays on ``code`` until ``en`` falls. The swing is within 0.3 to 0.5 V within 80 ns of ``en``.

After ``done`` you may move vtune over its whole range. The code stays held, so the swing follows the tank's loss along the band (curve below). To trim again, take ``en`` low for at least one clock cycle and raise it again. A fall of ``en`` in the middle of a search stops it and the next rise starts a new one.

Results
-------

Every figure names its source. *Extracted* figures come from transistor-level benches with the drawn quadrature core and tail DAC simulated from their extracted netlists (capacitance only), *schematic* figures from benches whose blocks are not drawn (the detector and comparator) or from the tune bench run on the undrawn core, and *model* figures from the Python model (qvco/model.py), which takes its parameters from simulations that its bench makes at the same corner. Every figure comes from the whole CI run of commit ccbf31b (``.ci/run`` on a clean clone) except the tuning range on the undrawn core, which comes from the tune run with ``--schematic`` that ``make plots`` makes. Each row names its bench, which ``signoff sim signoff/qvco.toml BENCH --corner tt`` repeats. Figures are at the typical corner (tt, 1.2 V, 27 °C) unless the row says otherwise. The slow corner is ss, 1.08 V, 0 °C with resistors, capacitors and HBTs wcs, and the fast corner ff, 1.32 V, 85 °C with bcs.

.. list-table::
   :header-rows: 1
   :widths: 34 30 10 12 14

   * - Figure
     - Value (tt; slow; fast)
     - Limit
     - Source
     - Bench
   * - Phase by which Q lags I at the outputs
     - 89.97; 89.97; 89.99 deg
     - 80 to 100 deg
     - extracted
     - system
   * - I/Q phase error, nominal
     - 0.031; 0.025; 0.013 deg
     - at most 3 deg
     - extracted
     - system
   * - I/Q phase error over 20 mismatch seeds, mean plus 3 sigma, tt
     - 4.82 deg
     - at most 5 deg
     - extracted
     - iq
   * - I/Q phase error from HBT mismatch, 3 sigma
     - 2.61; 3.31; 2.06 deg
     - 
     - model
     - model
   * - Frequency over vtune 0 to 1.2 V, code held
     - 9.22 to 10.98; 8.99 to 10.52; 9.48 to 11.35 GHz
     - covers 9.7 to 10.3 GHz
     - extracted
     - tune
   * - Frequency over vtune 0 to 1.2 V, tt
     - 9.57 to 11.63 GHz
     - 
     - schematic
     - tune
   * - Largest difference of the model from the transistors over the control range, tt
     - 0.97 %
     - at most 2 %
     - model
     - model
   * - Settling time from en, swing within 0.3 to 0.5 V
     - 35.4; 25.8; 45.6 ns
     - at most 80 ns
     - extracted
     - system
   * - Differential peak amplitude after trim, I and Q
     - 0.429; 0.430; 0.431 V
     - 0.3 to 0.5 V
     - extracted
     - system
   * - Held code
     - 21; 28; 17
     - 
     - extracted
     - system
   * - Held code less the lowest code reaching 0.4 V
     - +1; +1; +1 LSB
     - -1 to +1 LSB
     - extracted
     - code
   * - Amplitude at code 31
     - 0.71; 0.49; 0.84 V
     - 
     - extracted
     - code
   * - Amplitude over vtune 0 to 1.2 V, code held
     - 0.399 to 0.480; 0.380 to 0.451; 0.415 to 0.502 V
     - 0.3 to 0.5 V
     - extracted
     - tune
   * - Supply current after calibration
     - 10.80; 9.50; 12.73 mA
     - at most 16 mA at tt
     - extracted
     - system
   * - Peak collector-emitter voltage from en on
     - 1.26; 1.16; 1.28 V
     - at most 1.5 V
     - extracted
     - system
   * - Peak forward base-collector voltage of the buffer inputs
     - 0.22; 0.13; 0.27 V
     - at most 0.4 V
     - extracted
     - system
   * - DAC bit skew, slowest bit edge
     - 0.026, 0.098; 0.040, 0.140; 0.020, 0.071 ns
     - at most 0.2 ns, 0.3 ns
     - extracted
     - system
   * - DAC LSB of a switching tail, full scale
     - 114 µA, 3.45 mA (tt)
     - 
     - extracted
     - dac
   * - nbias disturbance when a trial switches DAC units
     - 0.30; 0.21; 0.50 %
     - at most 1 %
     - extracted
     - dac
   * - Detector trip amplitude
     - 0.400; 0.412; 0.405 V
     - 0.384 to 0.416 V at tt, 0.37 to 0.43 V
     - schematic
     - detector
   * - Detector trip over 20 mismatch seeds, mean ± 3 sigma, tt
     - 0.382 to 0.420 V
     - 0.37 to 0.43 V
     - schematic
     - detector
   * - Phase noise at 1 MHz offset, estimate
     - -96.7; -97.2; -96.3 dBc/Hz
     - at most -95 dBc/Hz
     - model
     - model
   * - Loaded Q, noise factor
     - 5.68, 12.8; 5.77, 12.5; 5.59, 11.7
     - 
     - model
     - model
   * - Tank L and C at the trim, tank-node wiring
     - 0.577 nH, 309 fF, 34.3 fF (tt)
     - 
     - model
     - model
   * - Worst residual of the varactor's tanh fit
     - 8.0; 7.7; 8.2 %
     - 
     - model
     - model
   * - Phase by which Q lags I, drawn core alone
     - 89.97; 89.99; 89.98 deg
     - 80 to 100 deg
     - extracted
     - core (signoff/core.toml)

The sign-off's own table words the rows of signoff/qvco.toml as "met on the schematic". The netlists that it simulated for quad_core and tail_dac are the extracted ones (build/signoff/qvco/netlists/quad_core.spice is headed "extracted by the project"), and signoff/core.toml words its row "layout".

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model takes Leeson's formula, L(Δf) = 10·log10[(2·F·k·T/Ps)·(1 + (f0/(2·QL·Δf))²)], with the noise factor F from .noise of the core at its balanced operating point, the loaded Q, and the signal power Ps that the model's trimmed swing (0.405 V at tt) drives into the tank's loss. Cyclostationary noise, tail noise folded onto the carrier and flicker noise are left out, so the true figure is likely to be worse.

The model's I/Q error counts the area mismatch of the core's HBTs only, so it is lower than the iq bench's, which draws a mismatch sample for every device in the circuit that the PDK models with mismatch.

Curves
------

.. figure:: frequency.png

   Frequency against control at tt: the model, and the tune bench on the extracted and on the schematic core. The grey band is the required 9.7 to 10.3 GHz.

.. figure:: tuning.png

   Frequency and tank I amplitude against control at the three corners, with the code held from the trim (tune bench, extracted core). The grey bands are the required range and the amplitude window of 0.3 to 0.5 V.

.. figure:: calibration.png

   The calibration after ``en`` at 5.7 ns: the tank amplitudes and the code on the DAC bits (system bench at tt, extracted core).

.. figure:: phase_noise.png

   Leeson estimate of the phase noise against offset at the three corners (model). The dashed line is the specification's limit of -95 dBc/Hz at 1 MHz.

.. figure:: quad_core.png

   The drawn quadrature core. The two cores are mirror images about the centre line, and each four-instance device is placed in a common-centroid pattern.

Calibration logic
-----------------

amp_cal is synthesised and placed and routed with the PDK's stock OpenROAD flow (flow/run.sh) at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate. The SDC (flow/constraint.sdc) gives ``cmp`` up to 2.8 ns after the clock edge and asks the code to reach the bit drivers within 1.5 ns of it. ``en`` is asynchronous, because every register resets to the value that it holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Setup slack
     - 0.331 ns
     - 0.955 ns
     - at least 0
   * - Hold slack
     - 0.246 ns
     - 0.075 ns
     - at least 0
   * - Violations after detailed routing
     - 0
     - 
     - 0

The block is 124 standard cells on a 108 µm square die. The slacks come from the flow's own reports in the whole CI run of commit ccbf31b, in which the flow bench's reader stopped on a key that the flow's final report repeats. The whole CI run of commit 53ae2cc, with the corrected reader, printed the same five figures and gave every other figure of this page unchanged.

The self-checking testbench (rtl/amp_cal_tb.sv) runs the search against a behavioural model of the amplitude against code, for every threshold across the code range, comparator offsets of either sign, the ends of the range, the timing of ``done``, and falls and rises of ``en`` in the middle of a search. The reset test (rtl/amp_cal_reset_tb.sv) fails on any unknown output from time zero. In the CI run of commit ccbf31b the testbench made 20533 checks with no failure, and the reset test sampled 828 outputs with none unknown.

Limitations
-----------

These items are open and listed in signoff/pending:

- With the code held, the amplitude at the fast corner reaches 0.502 V at vtune 1.2 V, 2 mV over the window of 0.3 to 0.5 V. The swing grows with frequency squared through the inductor's series loss, and the 420 Ω tank load and the trim at 0.75 V narrow the spread to the figures above. At the fast corner the held code sits one LSB above the lowest code reaching 0.4 V.
- The detector's decision follows the tank's second-harmonic common mode, so in the whole circuit the comparator trips a few millivolts above the detector bench's 0.400 V, and the held code is one LSB above the lowest code reaching 0.4 V at all three corners.
- At one corner crossing (ss MOS, wcs HBTs, bcs resistors and capacitors, 1.08 V, 0 °C) the detector bench trips at 0.436 V, 6 mV above the one-LSB window. The whole circuit there trims to 0.446 V.
- The stretch goals of the phase noise (-100 dBc/Hz) and of the I/Q error under mismatch (1.5 degrees) are missed. The tank load that holds the amplitude over the band costs about 4 dB of phase noise.

The corner crossings, five runs outside the three corners, are recorded on the page Corner crossings (``make crossings``). The whole-circuit power-up from a supply ramp (``make powerup``) was run on commit a10cab7, before the tank load, and not repeated. The bias block that it checks has not changed.
