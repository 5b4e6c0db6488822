thuja-qvco datasheet
====================

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. It gives you I and Q CML clocks, Q lagging I by 90 degrees, from a 1.08 to 1.32 V supply between 0 and 85 °C. A 4-bit band input moves the band in steps of 0.7 to 0.9 %, and one control voltage tunes the chosen band over 9.7 to 10.3 GHz with margin at both ends at every corner. At enable it trims its own swing to 0.4 V differential peak.

Design
------

Each of two identical cross-coupled npn13G2 cores is loaded by a 0.6 nH center-tapped inductor. A pair of coupling transistors in parallel with each core's switching pair injects the other core's signal, straight into core I and crossed into core Q. An RC lag of about 60 degrees in the coupling drive leaves the mode with Q lagging I as the only one that can start, so the sequence never depends on noise or on the start-up. The tanks carry no resistive load.

Each tank node carries a tuning network. The band bank is four binary bits, each a pair of cap_cmim across the tank with an sg13_lv_nmos switch between them, driven from the ``band`` inputs through kit buffers and an RC of about 0.6 ns on each switch gate. Setting a bit adds capacitance, so band 0 is the highest band and band 15 the lowest. The varactor is four slices of short sg13_lv_nmos (16, 13, 13 and 26 copies of a four-finger, l = 0.18 µm device). Each slice is AC-coupled to the tank through its own cap_cmim, its gate is biased through 10 kΩ from one of four taps at 0.55, 0.70, 0.85 and 1.00 times vref, and its source and drain sit on vtune. A slice is inverted, and adds its capacitance, while vtune is below its tap less its threshold, so the frequency rises with vtune as the slices turn off one after another. No varactor bias comes from vdd or from the tanks, so the supply barely moves the frequency. Each tap is low-passed by 240 kΩ of rhigh and 10 pF, because its noise reaches the same slice on all four tank nodes at once.

A 5-bit tail DAC sets the current of all four tails. At enable it runs at full scale so that the cores start at once. A successive-approximation search in logic (amp_cal) then trims the code, MSB first, with a peak detector and a StrongARM comparator deciding at each 200 MHz clock whether the tank swing has reached 0.4 V. The search holds the lowest code that reaches it and raises ``done``. Two CML buffers drive the I and Q outputs.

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

After ``done`` you may move vtune over its usable span. The code stays held, so the swing follows the tank's loss along the band (curves below). To change the band or to trim again, take ``en`` low for at least one clock cycle, change the band, and raise ``en`` again. A fall of ``en`` in the middle of a search stops it and the next rise starts a new one.

Results
-------

Every figure names its source. *Extracted* figures come from transistor-level benches with the drawn quadrature core and tail DAC simulated from their extracted netlists (capacitance only), *schematic* figures from benches whose blocks are not drawn (the detector and comparator), and *model* figures from the Python model (qvco/model.py), which takes its parameters from simulations that its bench makes at the same corner. Every figure comes from the whole CI run of commit 93e02c4 (``.ci/run`` on a clean clone) unless its row says otherwise. Each row names its bench, which ``signoff sim signoff/qvco.toml BENCH --corner tt`` repeats. Figures are at the typical corner (tt, 1.2 V, 27 °C), the slow corner (ss, 1.08 V, 0 °C, resistors, capacitors and HBTs wcs) and the fast corner (ff, 1.32 V, 85 °C, bcs).

.. list-table::
   :header-rows: 1
   :widths: 34 30 10 12 14

   * - Figure
     - Value (tt; slow; fast)
     - Limit
     - Source
     - Bench
   * - Phase by which Q lags I at the outputs
     - 90.06; 90.07; 90.06 deg
     - 80 to 100 deg
     - extracted
     - system
   * - I/Q phase error, nominal
     - 0.062; 0.065; 0.063 deg
     - at most 3 deg
     - extracted
     - system
   * - I/Q phase error over 20 mismatch seeds, mean plus 3 sigma, tt
     - 5.81 deg (open)
     - at most 5 deg
     - extracted
     - iq
   * - I/Q phase error from HBT mismatch, 3 sigma
     - 5.36; 5.87; 4.84 deg
     - 
     - model
     - model
   * - Band chosen at the trim, held code
     - 8, 12; 7, 16; 9, 9
     - 
     - extracted
     - tune
   * - Frequency over vtune 0 to 1.2 V, band and code held
     - 9.40 to 10.56; 9.34 to 10.43; 9.52 to 10.73 GHz
     - covers 9.7 to 10.3 GHz
     - extracted
     - tune
   * - Margin below 9.7 GHz and above 10.3 GHz
     - 3.05, 2.53; 3.67, 1.29; 1.82, 4.22 %
     - at least 1 %
     - extracted
     - tune
   * - Local gain near the trim (0.3 to 0.5 V)
     - 1.67 to 1.73; 1.71 to 1.81; 1.58 to 1.69 GHz/V
     - 
     - extracted
     - tune
   * - Largest over smallest local gain within 9.7 to 10.3 GHz
     - 1.05; 1.11; 1.09
     - at most 3
     - extracted
     - tune
   * - Supply pushing, vdd ±5 %, band and code held
     - 0.067; 0.092; 0.069 GHz/V
     - at most 0.3 GHz/V
     - extracted
     - pushing
   * - Largest difference of the model from the transistors over the control range, tt
     - 1.31 %
     - at most 2 %
     - model
     - model
   * - Frequency error of the tanh law alone
     - 0.41; 0.45; 0.35 %
     - 
     - model
     - model
   * - Settling time from en, swing within 0.3 to 0.5 V
     - 35.3; 45.6; 55.6 ns
     - at most 80 ns
     - extracted
     - system
   * - Differential peak amplitude after trim, I and Q
     - 0.453; 0.405; 0.453 V
     - 0.3 to 0.5 V
     - extracted
     - system
   * - Held code less the lowest code reaching 0.4 V
     - +1; 0; 0 LSB
     - -1 to +1 LSB
     - extracted
     - code
   * - Amplitude at code 31
     - 0.94; 0.85; 0.94 V
     - 
     - extracted
     - code
   * - Amplitude over vtune 0 to 1.2 V, band and code held
     - 0.430 to 0.513; 0.385 to 0.459; 0.432 to 0.521 V (open)
     - 0.3 to 0.5 V
     - extracted
     - tune
   * - Supply current after calibration
     - 7.74; 6.50; 9.09 mA
     - at most 16 mA at tt
     - extracted
     - system
   * - Peak collector-emitter voltage from en on
     - 1.31; 1.29; 1.27 V
     - at most 1.5 V
     - extracted
     - system
   * - Peak forward base-collector voltage of the buffer inputs
     - 0.19; 0.16; 0.21 V
     - at most 0.4 V
     - extracted
     - system
   * - DAC bit skew, slowest bit edge
     - 0.026, 0.095; 0.054, 0.142; 0.020, 0.070 ns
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
   * - Phase noise at 1 MHz offset, estimate
     - -97.9; -97.7; -97.5 dBc/Hz
     - at most -95 dBc/Hz
     - model
     - model
   * - Leeson term, tuning network's term at its worst control point
     - -100.2, -101.8; -100.0, -101.6; -100.1, -101.0 dBc/Hz
     - 
     - model
     - model
   * - Loaded Q, noise factor
     - 8.63, 9.82; 8.51, 9.83; 8.74, 8.38
     - 
     - model
     - model
   * - Varactor slice Q at 10 GHz, lowest
     - 18.6; 17.6; 19.2
     - 
     - model
     - model
   * - Tank inductance with feeds, tank-node wiring
     - 0.678 nH, 40.4 fF (tt)
     - 
     - model
     - model
   * - Phase by which Q lags I, drawn core alone
     - 90.06; 90.06; 90.06 deg
     - 80 to 100 deg
     - extracted
     - core (signoff/core.toml)

The sign-off's own table words the rows of signoff/qvco.toml as "met on the schematic". The netlists that it simulated for quad_core and tail_dac are the extracted ones (build/signoff/qvco/netlists/quad_core.spice is headed "extracted by the project"), and signoff/core.toml words its row "layout".

The I/Q error under mismatch counts every device that the PDK models with mismatch. The slices and band switches are copies of one device by m, which the PDK gives a single length and width offset, while in the layout each copy is its own device. The iq bench therefore gives each line's copies the spread of their mean offset (design notes, I/Q error under mismatch with the tuning network). The model's I/Q error counts the area mismatch of the core's HBTs only.

The supply pushing is static: each supply is held from the start of its run. Ripple above the slices' gate pole, near 25 MHz, reaches the slice gates through their coupling capacitors and moves the frequency by up to about 1.7 GHz/V of ripple.

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model takes Leeson's formula, L(Δf) = 10·log10[(2·F·k·T/Ps)·(1 + (f0/(2·QL·Δf))²)], with the noise factor F from .noise of the core at its balanced operating point, the loaded Q, and the signal power Ps that the model's trimmed swing drives into the tank's loss. To that it adds the frequency noise of the taps and of vtune's 1 kΩ source, from .noise at 1 MHz at each slice's bias node times the slice's simulated gain, at the control point where it is largest. Cyclostationary noise, tail noise folded onto the carrier and flicker noise are left out, so the true figure is likely to be worse.

Bands at the corners and crossings
----------------------------------

The tune bench searches the band at vtune 0.37 V and sweeps vtune over 0 to 1.2 V with band and code held. The corners come from the CI run above, and the crossings from ``make crossings`` on commit ef44e97 (page Corner crossings), all on the extracted core.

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
     - 9.404 to 10.561 GHz
     - 3.05 %
     - 2.53 %
   * - slow: ss, 1.08 V, 0 °C, wcs
     - 7
     - 9.344 to 10.433 GHz
     - 3.67 %
     - 1.29 %
   * - fast: ff, 1.32 V, 85 °C, bcs
     - 9
     - 9.523 to 10.735 GHz
     - 1.82 %
     - 4.22 %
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

.. figure:: tuning.png

   Frequency, local gain and tank I amplitude against control at the three corners, with band and code held from the trim (tune bench, extracted core). The grey bands are the required range and the amplitude window of 0.3 to 0.5 V, and the dotted line is the trim at 0.37 V.

.. figure:: frequency.png

   Frequency against control at tt: the model, and the tune bench on the extracted core and on the schematic core, each at the band that its own search chose. The grey band is the required 9.7 to 10.3 GHz.

.. figure:: calibration.png

   The calibration after ``en`` at 5.7 ns: the tank amplitudes and the code on the DAC bits (system bench at tt, extracted core).

.. figure:: phase_noise.png

   Phase-noise estimate against offset at the three corners (model). The dashed line is the specification's limit of -95 dBc/Hz at 1 MHz.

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

- With band and code held, the amplitude over the control range reaches 0.513 V at tt and 0.521 V at the fast corner, over the window of 0.3 to 0.5 V. The swing grows with frequency squared through the inductor's series loss, and the tanks carry no load that would flatten it.
- The I/Q error under mismatch is 5.81 degrees as mean plus three sigmas, over the limit of 5 degrees. The core's HBTs and the CML buffers set most of it.
- The detector's decision follows the tank's second-harmonic common mode, so in the whole circuit the comparator trips a few millivolts above the detector bench, and at tt the held code is one LSB above the lowest code reaching 0.4 V.
- At one corner crossing (ss MOS, wcs HBTs, bcs resistors and capacitors, 1.08 V, 0 °C) the chosen band reaches only 0.89 % above 10.3 GHz.
- The stretch goals of the phase noise (-100 dBc/Hz) and of the I/Q error under mismatch (1.5 degrees) are missed.

The corner crossings, five runs outside the three corners, are recorded on the page Corner crossings (``make crossings``). The whole-circuit power-up from a supply ramp (``make powerup``) was run with ``en`` 15 µs after the supplies (commit ef44e97), where the trim matched the settled system bench but the lowest tap was still 15 % short. A run with ``en`` at 45 µs (commit 93e02c4) did not finish within the bench's 120-minute limit, so the 45 µs in the port table rests on the bias block's own settling (design notes, Varactor taps slow at the cold corner).
