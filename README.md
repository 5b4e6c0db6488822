# thuja-qvco

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. Two identical cross-coupled npn13G2 cores are locked 90 degrees apart by coupling pairs placed in parallel with their switching pairs. Each tank is tuned by a 4-bit bank of switched cap_cmim, which takes the corner spread, and by four AC-coupled MOS varactor slices biased from vref and vtune only, so the supply barely moves the frequency. At enable the tail DAC runs at full scale so that the cores start, and a successive-approximation search then trims the tail current so that each tank swings 0.4 V differential peak. The supply is 1.2 V ±10 % from 0 to 85 °C.

```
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
        |    tail_dac <-- bits <-- and2 <-- code[4:0] -- amp_cal (SystemVerilog)
        |    tune_tail <-- vtune, vlow from bias (adds to the four tails)
        |        ^               |                          ^    ^
        |      nbias <------- bias <-- vref                 |    clk (200 MHz)
        +--> peak_detector -- vpk, vrep --> strongarm -- cmp
        |    (a dummy detector loads Q the same way)
   cml_buffer I, cml_buffer Q --> next-stage models (testbench)
```

## Results

The quadrature core and the tail DAC are drawn (layout/), clean in DRC and matched in LVS, and every bench simulates their extracted netlists, with the varactor slices and band switches in the PDK's RF model. The datasheet (doc/datasheet.rst) gives every figure with its source, the band table at the corners and crossings, the curves and the operation. The main figures, from the whole CI run of commit af305e0 (`.ci/run` on a clean clone), at tt; slow; fast:

| figure | value | limit |
| --- | --- | --- |
| Phase by which Q lags I | 90.06; 90.06; 90.06 deg | 80 to 100 deg |
| Frequency over vtune 0 to 1.2 V, chosen band | 9.41 to 10.55; 9.35 to 10.43; 9.53 to 10.72 GHz | covers 9.7 to 10.3 GHz |
| Supply pushing | 0.071; 0.099; 0.075 GHz/V | at most 0.3 GHz/V |
| Largest over smallest local gain within 9.7 to 10.3 GHz | 1.06; 1.10; 1.09 | at most 3 |
| Amplitude after trim | 0.431; 0.416; 0.434 V | 0.3 to 0.5 V |
| Amplitude over vtune 0 to 1.2 V, code held | 0.425 to 0.460; 0.412 to 0.459; 0.425 to 0.450 V | 0.3 to 0.5 V |
| Settling time from en | 35.2; 45.6; 47.0 ns | at most 80 ns |
| Supply current | 7.70 mA at tt | at most 16 mA |
| Phase noise at 1 MHz, estimate along the cycle (model) | -98.1; -98.1; -98.0 dBc/Hz | at most -95 dBc/Hz |

`signoff run signoff/qvco.toml` ends SIGNOFF OPEN, because the rows listed in `signoff/pending` are not met: the I/Q error under mismatch (5.06 against 5 degrees) and the amplitude after a supply and temperature move with the code held (up to 0.521 V at the slow corner, drift bench). The pending list also holds the band margin at one corner crossing, the detector's dependence on the tank's common mode, the CPU budget, the stretch goals and the calibration configuration that comes with the drawn detector. `signoff run signoff/core.toml` ends SIGNOFF PASS.

![Frequency, local gain and amplitude over the control range at three corners](doc/tuning.png)

![Drawn quadrature core](doc/quad_core.png)

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 1.00 V reference, at most 150 µA drawn |
| en | input | asynchronous enable (CMOS); raise it at least 45 µs after vdd and vref are valid |
| clk | input | 200 MHz search clock (CMOS) |
| band[3:0] | input | coarse band (CMOS, static), set before `en` rises; a higher band gives a lower frequency |
| vtune | input | varactor control; frequency rises with it, about 1.7 GHz/V near the trim, usable from 0.1 to 0.7 V. Hold it at 0.37 V from `en` until `done` |
| i_outp, i_outn, q_outp, q_outn | output | CML outputs, Q lagging I by 90 degrees |
| code[4:0], done | output | held code and search done (CMOS) |

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every bench against the locked limits), ngspice 45 with the kit's OSDI models, Icarus Verilog, KLayout with the kit's PCells, Magic and netgen (for the drawn cells), OpenROAD and Yosys with the OpenROAD flow scripts in $FLOW_HOME (for the logic's place and route), GNU make and Python 3 with numpy, scipy, pytest and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows are pending the run ends with SIGNOFF OPEN.

To install the Python packages, build the logic and run the whole oscillator at the typical corner, printing its figures:

```
make setup system
```

To run the measurement tests and the whole sign-off of every configuration in `signoff/` (the whole circuit in `qvco.toml`, and the drawn core's DRC, LVS and core bench in `core.toml`), as CI does:

```
make test
```

`make logic` runs the logic testbench and reset test alone, and `make flow` the OpenROAD flow of amp_cal. `make plots` draws the datasheet's curves from the last sign-off run.

## Repository

| folder | holds |
| --- | --- |
| circuits/ | one subcircuit a file, and qvco.sp, which joins them: qvco_analog is the oscillator with its detector and buffers, and qvco adds the comparator and the kit's interface cells |
| layout/ | klayout.db scripts of the quad core and tail DAC, their extraction configuration and the finger merge |
| benches/ | testbench decks, the next-stage model, the logic's cosimulation fragment, the held-code, I/Q, tuning, model, logic and flow commands, and the runs outside CI (crossings and power-up, `make crossings` and `make powerup`) |
| rtl/ | amp_cal.sv, the calibration search, its self-checking testbench and its reset test |
| flow/ | the script, configuration and constraints that run the kit's stock OpenROAD flow on amp_cal |
| qvco/ | measurements, the decks of the command benches and the oscillator model (Python) |
| tests/ | pytest cases, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | qvco.toml (whole circuit), core.toml (drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the crossings' record, CPU cost, and the plots with their generators |

The design follows the parallel-coupled quadrature oscillator of T. H. Teo, Y.-Z. Xiong, J. S. Fu and E. L. Tan, "LC oscillator design at 10-GHz using substrate capacitance with scalable varactor parameters extraction technique" (Section II).
