thuja-qvco datasheet
====================

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. It gives you I and Q CML clocks, Q lagging I by 90 degrees, from a 1.08 to 1.32 V supply between 0 and 85 °C. A 4-bit band input moves the band in steps of 0.7 to 0.9 %, and one control voltage tunes the chosen band over 9.7 to 10.3 GHz with margin at both ends at every corner. At enable it trims its own swing to 0.4 V differential peak.

Design
------

Each of two identical cross-coupled npn13G2 cores is loaded by a 0.6 nH center-tapped inductor. A pair of coupling transistors in parallel with each core's switching pair injects the other core's signal, straight into core I and crossed into core Q. An RC lag of about 60 degrees in the coupling drive leaves the mode with Q lagging I as the only one that can start, so the sequence never depends on noise or on the start-up. The tanks carry no resistive load.

Each tank node carries a tuning network. The band bank is four binary bits, each a pair of cap_cmim across the tank with an sg13_lv_nmos switch between them, driven from the ``band`` inputs through kit buffers and an RC of about 0.6 ns on each switch gate. Setting a bit adds capacitance, so band 0 is the highest band and band 15 the lowest. The varactor is four slices of short sg13_lv_nmos (16, 13, 13 and 26 copies of a four-finger, l = 0.18 µm device). Each slice is AC-coupled to the tank through its own cap_cmim, its gate is biased through 10 kΩ from one of four taps at 0.55, 0.70, 0.85 and 1.00 times vref, and its source and drain sit on vtune. A slice is inverted, and adds its capacitance, while vtune is below its tap less its threshold, so the frequency rises with vtune as the slices turn off one after another. No varactor bias comes from vdd or from the tanks, so the supply barely moves the frequency. Each tap is low-passed by 240 kΩ of rhigh and 10 pF, because its noise reaches the same slice on all four tank nodes at once.

A 5-bit tail DAC sets the current of all four tails. At enable it runs at full scale so that the cores start at once. A successive-approximation search in logic (amp_cal) then trims the code, MSB first, with a peak detector and a StrongARM comparator deciding at each 200 MHz clock whether the tank swing has reached 0.4 V. The search holds the lowest code that reaches it and raises ``done``. A tail term (tune_tail) adds current to the four tails as vtune falls, so that the held code keeps the swing within about 5 % over a band: without a tank load the swing would grow with the frequency squared through the inductor's series loss. It compares vtune with 0.40 times vref in a degenerated PMOS pair biased from one DAC unit, and reaches the tails through its own diode node, not through nbias. Two CML buffers drive the I and Q outputs.

.. code-block:: text

          vdd                 vdd
           |                   |
     tank_inductor I     tank_inductor Q             vtune   band[3:0]
     tank_wiring I       tank_wiring Q                 |        |
           |                   |                       |    kit buffers
     +-----+-------------------+-----------------------+--------+--+
     | quad_core: core I  <-- coupling (RC lag) -->  core Q         |
     | varactor slices on taps 1-4, band bank, base coupling, bias  |
     +--+------+------------------------------------+-------+-------+
    i_p/i_n  tails (4)       tap1..tap4           q_p/q_n
        |        |               ^                    |
        |    tail_dac <-- bits <-- and2 <-- code[4:0] -- amp_cal
        |    tune_tail <-- vtune, vlow from bias (adds to the four tails)
        |        ^               |                          ^    ^
        |      nbias <------- bias <-- vref                 |    clk
        +--> peak_detector -- vpk, vrep --> strongarm -- cmp
        |    (a dummy detector loads Q the same way)
   cml_buffer I, cml_buffer Q --> i_out, q_out

The quadrature core and the tail DAC are drawn (below). The inductors are lumped models with an estimate of their feeds (48 pH and 0.2 Ω a side), and the other blocks are schematics with estimated wiring. Every MOS that carries the tank's signal (slices and band switches) is simulated with the PDK's RF model (rfmode=1).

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
     - asynchronous enable (CMOS), active high; raise it at least 45 µs after vdd and vref are valid
   * - clk
     - input
     - 200 MHz search clock (CMOS)
   * - band[3:0]
     - input
     - coarse band (CMOS, static); a higher band number gives a lower frequency. Set it before ``en`` rises
   * - vtune
     - input
     - varactor control, 0 to 1.2 V. The gain is positive (frequency rises with vtune), about 1.7 GHz/V near the trim. The usable span is 0.1 to 0.7 V at every corner. Hold it at 0.37 V from the rise of ``en`` until ``done`` rises
   * - i_outp, i_outn, q_outp, q_outn
     - output
     - CML outputs, Q lagging I by 90 degrees, for a next stage on its own supply
   * - code[4:0], done
     - output
     - held code and search done (CMOS)

Operation
---------

Apply vdd and vref with ``en`` low. The bias block runs whether or not ``en`` is high. The varactor taps' filters settle with a time constant of about 8 µs at the slow corner, so raise ``en`` at least 45 µs after both supplies are valid. While ``en`` is low the DAC is off, ``code`` reads 31 and ``done`` is low.

Choose the band before ``en`` rises. The band to use is the one whose frequency at vtune 0.37 V lies nearest 10 GHz. It depends on the process and temperature (band 8 at tt, 7 at the slow corner and 9 at the fast corner in the table below), so a frequency loop normally finds it at power-up. Hold vtune at 0.37 V from the rise of ``en`` until ``done`` rises, because the swing is trimmed there. When ``en`` rises, two clock edges synchronise it and the cores start at full scale. Each of the five trials then takes two clock cycles, one for the amplitude to settle and one for the comparator to decide. ``done`` rises on the 13th rising clock edge after ``en`` (65 ns at 200 MHz), and the held code stays on ``code`` until ``en`` falls. The swing is within 0.3 to 0.5 V within 80 ns of ``en``.

After ``done`` you may move vtune over its usable span. The code stays held, and the tail term keeps the swing within about 5 % of its trimmed value along the band (curves below). A change of supply or temperature after the trim moves the swing, by up to about +20 % for a rise from 1.08 V, 0 °C to 1.32 V, 85 °C (drift bench), so trim again after such a move. To change the band or to trim again, take ``en`` low for at least one clock cycle, change the band, and raise ``en`` again. A fall of ``en`` in the middle of a search stops it and the next rise starts a new one.

Results
-------

Every figure names its source. *Extracted* figures come from transistor-level benches with the drawn quadrature core and tail DAC simulated from their extracted netlists (capacitance only), *schematic* figures from benches whose blocks are not drawn (the detector and comparator), and *model* figures from the Python model (qvco/model.py), which takes its parameters from simulations that its bench makes at the same corner. Every figure comes from the whole CI run of commit af305e0 (``.ci/run`` on a clean clone) unless its row says otherwise. Each row names its bench, which ``signoff sim signoff/qvco.toml BENCH --corner tt`` repeats. Figures are at the typical corner (tt, 1.2 V, 27 °C), the slow corner (ss, 1.08 V, 0 °C, resistors, capacitors and HBTs wcs) and the fast corner (ff, 1.32 V, 85 °C, bcs).

.. list-table::
   :header-rows: 1
   :widths: 34 30 10 12 14

   * - Figure
     - Value (tt; slow; fast)
     - Limit
     - Source
     - Bench
   * - Phase by which Q lags I at the outputs
     - 90.06; 90.06; 90.06 deg
     - 80 to 100 deg
     - extracted
     - system
   * - I/Q phase error, nominal
     - 0.065; 0.056; 0.057 deg
     - at most 3 deg
     - extracted
     - system
   * - I/Q phase error over 20 mismatch seeds, mean plus 3 sigma, tt
     - 5.06 deg (open)
     - at most 5 deg
     - extracted
     - iq
   * - I/Q phase error from every device class, 3 sigma
     - 6.13; 6.33; 5.78 deg
     - 
     - model
     - model
   * - Band chosen at the trim, held code
     - 8, 11; 7, 16; 9, 8
     - 
     - extracted
     - tune
   * - Frequency over vtune 0 to 1.2 V, band and code held
     - 9.41 to 10.55; 9.35 to 10.43; 9.53 to 10.72 GHz
     - covers 9.7 to 10.3 GHz
     - extracted
     - tune
   * - Margin below 9.7 GHz and above 10.3 GHz
     - 3.04, 2.47; 3.61, 1.29; 1.80, 4.12 %
     - at least 1 %
     - extracted
     - tune
   * - Local gain near the trim (0.3 to 0.5 V)
     - 1.67 to 1.77; 1.63 to 1.80; 1.58 to 1.73 GHz/V
     - 
     - extracted
     - tune
   * - Largest over smallest local gain within 9.7 to 10.3 GHz
     - 1.06; 1.10; 1.09
     - at most 3
     - extracted
     - tune
   * - Supply pushing, vdd ±5 %, band and code held
     - 0.071; 0.099; 0.075 GHz/V
     - at most 0.3 GHz/V
     - extracted
     - pushing
   * - Largest difference of the model from the transistors over the control range, tt
     - 1.23 %
     - at most 2 %
     - model
     - model
   * - Frequency error of the tanh law alone
     - 0.42; 0.44; 0.35 %
     - 
     - model
     - model
   * - Settling time from en, swing within 0.3 to 0.5 V
     - 35.2; 45.6; 47.0 ns
     - at most 80 ns
     - extracted
     - system
   * - Differential peak amplitude after trim, I and Q
     - 0.431; 0.416; 0.434 V
     - 0.3 to 0.5 V
     - extracted
     - system
   * - Held code less the lowest code reaching 0.4 V
     - 0; 0; 0 LSB
     - -1 to +1 LSB
     - extracted
     - code
   * - Amplitude at code 31
     - 0.94; 0.86; 0.94 V
     - 
     - extracted
     - code
   * - Amplitude over vtune 0 to 1.2 V, band and code held
     - 0.425 to 0.460; 0.412 to 0.459; 0.425 to 0.450 V
     - 0.3 to 0.5 V
     - extracted
     - tune
   * - Amplitude after a move from 0 °C, 1.08 V to 85 °C, 1.32 V, and back, code and band held from the trim
     - 0.512, 0.348; 0.521, 0.337; 0.487, 0.364 V (open)
     - 0.3 to 0.5 V
     - extracted
     - drift
   * - Supply current after calibration
     - 7.70; 6.67; 9.12 mA
     - at most 16 mA at tt
     - extracted
     - system
   * - Peak collector-emitter voltage from en on
     - 1.31; 1.29; 1.27 V
     - at most 1.5 V
     - extracted
     - system
   * - Peak forward base-collector voltage of the buffer inputs
     - 0.19; 0.17; 0.21 V
     - at most 0.4 V
     - extracted
     - system
   * - DAC bit skew, slowest bit edge
     - 0.018, 0.092; 0.054, 0.140; 0.034, 0.067 ns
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
     - 0.401; 0.405; 0.390 V
     - 0.384 to 0.416 V at tt, 0.37 to 0.43 V
     - schematic
     - detector
   * - Detector trip over 20 mismatch seeds, mean ± 3 sigma, tt
     - 0.380 to 0.424 V
     - 0.37 to 0.43 V
     - schematic
     - detector
   * - Phase noise at 1 MHz offset, estimate along the cycle
     - -98.1; -98.1; -98.0 dBc/Hz
     - at most -95 dBc/Hz
     - model
     - model
   * - Phase noise at 1 MHz offset, estimate at the balanced point
     - -98.0; -97.9; -97.6 dBc/Hz
     - 
     - model
     - model
   * - Leeson term, tuning network's term, tail's term at the trim
     - -100.7, -102.4, -109.3; -100.6, -101.8, -116.8; -100.6, -102.4, -108.8 dBc/Hz
     - 
     - model
     - model
   * - Loaded Q, noise factor
     - 9.76, 8.52; 9.04, 9.04; 10.33, 7.48
     - 
     - model
     - model
   * - Varactor slice Q at 10 GHz, lowest
     - 18.6; 17.6; 19.2
     - 
     - model
     - model
   * - Tank inductance with feeds, tank-node wiring
     - 0.676 nH, 40.4 fF (tt)
     - 
     - model
     - model
   * - Phase by which Q lags I, drawn core alone
     - 90.06; 90.06; 90.06 deg
     - 80 to 100 deg
     - extracted
     - core (signoff/core.toml)

The sign-off's own table words the rows of signoff/qvco.toml as "met on the schematic". The netlists that it simulated for quad_core and tail_dac are the extracted ones (build/signoff/qvco/netlists/quad_core.spice is headed "extracted by the project"), and signoff/core.toml words its row "layout".

The I/Q error under mismatch counts every device that the PDK models with mismatch. The slices and band switches are copies of one device by m, which the PDK gives a single length and width offset, while in the layout each copy is its own device. The iq bench therefore gives each line's copies the spread of their mean offset (design notes, I/Q error under mismatch with the tuning network). The model's I/Q error steps every device class of the I tank and its tails by one kit sigma with the tails on, and counts each variance twice for the mirror device in the other core.

The supply pushing is static: each supply is held from the start of its run. Ripple above the slices' gate pole, near 25 MHz, reaches the slice gates through their coupling capacitors and moves the frequency by up to about 1.7 GHz/V of ripple.

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model runs .noise of the core at 24 points of one steady-state period of the trim, with the tank and every AC-coupled net held at its level there, and weights each device group's noise by the tank's impulse sensitivity. It takes Leeson's formula, L(Δf) = 10·log10[(2·F·k·T/Ps)·(1 + (f0/(2·QL·Δf))²)], with that noise factor F, and the loaded Q, carrier and signal power Ps of the trim. To that it adds the frequency noise of the taps and of vtune's 1 kΩ source, from .noise at 1 MHz at each slice's bias node times the slice's simulated gain, and the tail's noise at 1 MHz times the measured frequency sensitivity to each tail current. The older estimate at the balanced operating point is printed beside it as ``pn_balanced_1mhz_dbc``. Flicker noise of the HBTs is left out.

The estimate along the cycle splits by device group as below (dBc/Hz at 1 MHz, model bench on the extracted core in the CI run above). The groups add as powers to the estimate within 0.1 dB. The model bench counts the tail term's own devices under Others, which holds -124.1 dBc/Hz at most, and not with the tail DAC and bias. The tail's upconverted term, read at the tail nodes, includes them.

.. list-table::
   :header-rows: 1

   * - Device group
     - tt
     - slow
     - fast
   * - vtune's 1 kΩ source, through the slices
     - -104.9
     - -104.8
     - -104.9
   * - Lag resistors (1.2 kΩ)
     - -105.6
     - -105.9
     - -105.6
   * - Varactor network (slices, gate resistors, taps, band bank)
     - -105.6
     - -104.6
     - -105.6
   * - Switching HBTs
     - -105.8
     - -105.0
     - -106.0
   * - Tail DAC, tail term and bias, with the tail's upconverted term
     - -108.2
     - -112.8
     - -107.7
   * - Coupling HBTs
     - -108.7
     - -108.2
     - -108.8
   * - Tank inductor and wiring
     - -111.3
     - -111.7
     - -110.4
   * - Base bias resistors
     - -114.4
     - -115.6
     - -112.7
   * - Others
     - -124.1
     - -125.1
     - -122.8
   * - Estimate along the cycle
     - -98.1
     - -98.1
     - -98.0

Bands at the corners and crossings
----------------------------------

The tune bench searches the band at vtune 0.37 V and sweeps vtune over 0 to 1.2 V with band and code held. The corners come from the CI run above, and the crossings from ``make crossings`` on commit ef44e97 (page Corner crossings), before the tail term, all on the extracted core. The tail term changes the held code, not the band.

.. list-table::
   :header-rows: 1
   :widths: 44 8 24 12 12

   * - Corner or crossing
     - Band
     - Frequency over 0 to 1.2 V
     - Margin below 9.7 GHz
     - Margin above 10.3 GHz
   * - tt, 1.2 V, 27 °C
     - 8
     - 9.405 to 10.554 GHz
     - 3.04 %
     - 2.47 %
   * - slow: ss, 1.08 V, 0 °C, wcs
     - 7
     - 9.350 to 10.433 GHz
     - 3.61 %
     - 1.29 %
   * - fast: ff, 1.32 V, 85 °C, bcs
     - 9
     - 9.525 to 10.724 GHz
     - 1.80 %
     - 4.12 %
   * - ss MOS, 1.08 V, 0 °C, typical passives and HBTs
     - 10
     - 9.377 to 10.428 GHz
     - 3.33 %
     - 1.24 %
   * - ff MOS, 1.08 V, 85 °C, bcs
     - 9
     - 9.520 to 10.730 GHz
     - 1.86 %
     - 4.18 %
   * - ff MOS, 1.32 V, 0 °C, bcs
     - 10
     - 9.483 to 10.674 GHz
     - 2.24 %
     - 3.63 %
   * - ff MOS, HBTs bcs, res and cap wcs, 1.32 V, 85 °C
     - 4
     - 9.441 to 10.775 GHz
     - 2.67 %
     - 4.62 %
   * - ss MOS, HBTs wcs, res and cap bcs, 1.08 V, 0 °C
     - 13
     - 9.391 to 10.392 GHz
     - 3.19 %
     - 0.89 % (open)

The usable span of vtune is where the local gain stays within a third of its largest value: 0 to 0.8 V at tt, 0 to 0.7 V at the slow corner and 0.1 to 0.9 V at the fast corner. Above it every slice has turned off, and the frequency moves by less than 0.2 GHz/V.

Curves
------

The curves come from the whole CI run of commit af305e0, and the schematic curve from ``signoff sim signoff/qvco.toml tune --corner tt --schematic`` on the same tree.

.. figure:: tuning.png

   Frequency, local gain and tank I amplitude against control at the three corners, with band and code held from the trim (tune bench, extracted core). The grey bands are the required range and the amplitude window of 0.3 to 0.5 V, and the dotted line is the trim at 0.37 V.

.. figure:: frequency.png

   Frequency against control at tt: the model, and the tune bench on the extracted core and on the schematic core, each at the band that its own search chose. The grey band is the required 9.7 to 10.3 GHz.

.. figure:: calibration.png

   The calibration after ``en`` at 5.7 ns: the tank amplitudes and the code on the DAC bits (system bench at tt, extracted core).

.. figure:: phase_noise.png

   Phase-noise estimate against offset at the three corners (model), along the cycle (solid) and at the balanced point (dashed). The dash-dotted line is the specification's limit of -95 dBc/Hz at 1 MHz.

.. figure:: quad_core.png

   The drawn quadrature core. The two cores are mirror images about the centre line, and each four-instance device is placed in a common-centroid pattern.

Cells and views
---------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Views that ``make`` builds
   * - quad_core
     - 25660 µm²
     - GDS (build/layout), extracted netlist with the fingers merged (build/merged), schematic (circuits/quad_core.sp)
   * - tail_dac
     - 11772 µm²
     - GDS, extracted netlist with the fingers merged, schematic (circuits/tail_dac.sp)
   * - amp_cal
     - 108 µm square die
     - RTL (rtl/amp_cal.sv), the flow's placed and routed design (``make flow``)
   * - other blocks
     - not drawn
     - schematics in circuits/

The areas are those that signoff/core.toml reports for the drawn cells.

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

The block is 124 standard cells on a 108 µm square die. The slacks come from the flow's own reports in the whole CI run of commit 93e02c4.

The self-checking testbench (rtl/amp_cal_tb.sv) runs the search against a behavioural model of the amplitude against code, for every threshold across the code range, comparator offsets of either sign, the ends of the range, the timing of ``done``, and falls and rises of ``en`` in the middle of a search. The reset test (rtl/amp_cal_reset_tb.sv) fails on any unknown output from time zero. In the CI run of commit 93e02c4 the testbench made 20533 checks with no failure, and the reset test sampled 828 outputs with none unknown.

Limitations
-----------

These items are open and listed in signoff/pending:

- The I/Q error under mismatch is 5.06 degrees as mean plus three sigmas, over the limit of 5 degrees. The core's switching and coupling HBTs, the swing clamps and the CML buffers' input devices set most of it (design notes, I/Q error split within the core and the buffers).
- Trimmed at 0 °C and 1.08 V and moved to 85 °C and 1.32 V with the code held, the swing reaches 0.512 V at tt and 0.521 V at the slow corner, over 0.5 V, because the tail current follows the supply through the tail node.
- The detector's decision follows the tank's second-harmonic common mode, so the held code depends on where the trim falls between two codes.
- At one corner crossing (ss MOS, wcs HBTs, bcs resistors and capacitors, 1.08 V, 0 °C) the chosen band reaches only 0.89 % above 10.3 GHz. The crossings were not run again with the tail term.
- The whole CI run takes more simulation CPU than its budget of 180 CPU-minutes (doc/cpu_cost.rst).
- The stretch goals of the phase noise (-100 dBc/Hz) and of the I/Q error under mismatch (1.5 degrees) are missed.

The corner crossings, five runs outside the three corners, are recorded on the page Corner crossings (``make crossings``). The whole-circuit power-up from a supply ramp (``make powerup``) was run with ``en`` 15 µs after the supplies (commit ef44e97), where the trim matched the settled system bench but the lowest tap was still 15 % short. A run with ``en`` at 45 µs (commit 93e02c4) did not finish within the bench's 120-minute limit, so the 45 µs in the port table rests on the bias block's own settling (design notes, Varactor taps slow at the cold corner).
