# thuja-qvco

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. Two identical cross-coupled npn13G2 cores are locked 90 degrees apart by coupling pairs placed in parallel with their switching pairs. At enable the tail DAC runs at full scale so that the cores start, and a successive-approximation search then trims the tail current so that each tank swings 0.4 V differential peak. The supply is 1.2 V ±10 % from 0 to 85 °C.

```
          vdd                 vdd
           |                   |
     tank_inductor I     tank_inductor Q          vtune
           |                   |                    |
     +-----+-------------------+--------------------+-----+
     | quad_core: core I  <-- coupling (RC lag) -->  core Q|
     | varactors, cap_cmim, base coupling and bias         |
     +--+------+-----------------------------+------+-----+
    i_p/i_n  tails (4)                     q_p/q_n
        |        |                             |
        |    tail_dac <-- bits <-- and2 <-- code[4:0] -- amp_cal (SystemVerilog)
        |        ^                                          ^    ^
        |      nbias <-- bias <-- vref                      |    clk (200 MHz)
        +--> peak_detector -- vpk, vrep --> strongarm -- cmp
        |    (a dummy detector loads Q the same way)
   cml_buffer I, cml_buffer Q --> next-stage models (testbench)
```

## Results

The quadrature core and the tail DAC are drawn (layout/), clean in DRC and matched in LVS, and every bench of `signoff/qvco.toml` simulates their extracted netlists (capacitance only, with Magic's fingers merged back into the schematic's devices by layout/merge_fingers.py). The other blocks are simulated as schematics with junction areas and estimated wire loads. The extracted column comes from the whole CI run of this session (`.ci/run` on a clean clone of commit 92fe4c9, whose circuits and benches this tree keeps), at the typical corner (tt, 1.2 V, 27 °C), and the run column names its bench, which `signoff sim signoff/qvco.toml BENCH --corner tt` repeats. The schematic column is the first landing's, from the same benches on the undrawn core. The model is not built yet.

| figure | schematic, first landing | extracted core | limit | run |
| --- | --- | --- | --- | --- |
| I/Q lag at the buffer outputs | 90.04 deg | 89.99 deg | 80 to 100 deg | system |
| I/Q phase error, nominal | 0.04 deg | 0.01 deg | at most 3 deg | system |
| settling time from enable, 0.3 to 0.5 V | 35.8 ns | 35.4 ns | at most 80 ns | system |
| differential peak amplitude after trim, I and Q | 0.447 V | 0.407 V | 0.3 to 0.5 V | system |
| held code | 14 | 11 | | system |
| held code less the lowest code reaching 0.4 V | +1 LSB | 0 LSB | -1 to +1 LSB | code |
| amplitude at code 31 | 0.88 V | 0.96 V | | code |
| supply current after calibration | 8.43 mA | 7.39 mA | at most 16 mA | system |
| peak collector-emitter voltage from enable on | 1.21 V | 1.38 V | at most 1.5 V | system |
| DAC bit skew, slowest bit edge | | 0.018 ns, 0.094 ns | at most 0.2 ns, 0.3 ns | system |
| buffer input forward base-collector voltage | | 0.30 V | at most 0.4 V | system |
| frequency at vtune 0.6 V | 9.56 GHz | 9.41 GHz | | system |
| tuning range, vtune 0 to 1.2 V | 9.31 to 10.89 GHz | 9.18 to 10.94 GHz | covers 9.7 to 10.3 GHz | tune |
| I/Q lag of the drawn core alone | | 89.98 deg | 80 to 100 deg | core (signoff/core.toml) |

At the slow corner (ss, 1.08 V, 0 °C, resistors, capacitors and HBTs wcs) and the fast corner (ff, 1.32 V, 85 °C, bcs), the same run gives lags of 89.98 and 89.99 degrees, amplitudes of 0.407 V and 0.445 V, settling in 37.0 ns and 55.6 ns, peak collector-emitter voltages of 1.37 V and 1.33 V, and bands of 8.97 to 10.51 GHz and 9.40 to 11.17 GHz (extracted core). The held code is 0 LSB from the lowest code reaching 0.4 V at all three corners. Over 20 fixed-seed mismatch samples at tt the I/Q error's mean plus three sigmas is 4.96 degrees against the limit of 5 (the stretch goal of 1.5 is missed), and one sample alone reaches 5.04 degrees. The page Corner crossings records `make crossings`, one run of the dac, detector, iq, system and tune benches at five crossings of the specification's ranges, and the design notes give its summary. The amplitude over the control range, the detector's dependence on the tank's common mode, and every part of the specification that is not built yet (the Python model and phase-noise estimate, the logic testbench, the OpenROAD flow and the datasheet) stand in `signoff/pending` with their reasons.

![Frequency and amplitude over the control range at three corners](doc/tuning.png)

The plot shows the tune bench at the three corners on the extracted core, from the same CI run. It is made by `make plots` from the sign-off run's logs, which also draws the layout pictures below.

![Drawn quadrature core](doc/quad_core.png)

![Drawn tail DAC](doc/tail_dac.png)

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 1.00 V reference, at most 150 µA drawn |
| en | input | asynchronous enable (CMOS). Raise it at least 1 µs after vdd and vref are valid, so that nbias has settled (0.51 µs at the slow corner, from a development run of the bias block schematic; `make powerup` on commit a10cab7 ran the whole circuit from a supply ramp at the slow corner on the extracted core: at `en`, nbias was within 0.01 mV of the value that a development operating-point run of the same deck gives, and the search held the code of the slow system bench in the same time) |
| clk | input | 200 MHz search clock (CMOS) |
| vtune | input | varactor control, 0 to 1.2 V, frequency rises with it. Hold it at 0.75 V from enable until `done` rises, because the trim is made there, near the middle of the band |
| i_outp, i_outn, q_outp, q_outn | output | CML outputs, Q lagging I by 90 degrees |
| code[4:0], done | output | held code and search done (CMOS) |

The search takes 13 clock edges after `en` rises (65 ns at 200 MHz). While `en` is low the DAC is off and the search register holds code 31.

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every bench against the locked limits), ngspice 45 with the kit's OSDI models, Icarus Verilog, KLayout with the kit's PCells, Magic and netgen (for the drawn cells), GNU make and Python 3 with numpy, scipy, pytest and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows are pending the run ends with SIGNOFF OPEN.

To install the Python packages, build the logic and run the whole oscillator at the typical corner, printing its figures:

```
make setup system
```

To run the measurement tests and the whole sign-off of every configuration in `signoff/` (the whole circuit in `qvco.toml`, and the drawn core's DRC, LVS and core bench in `core.toml`), as CI does:

```
make test
```

## Repository

| folder | holds |
| --- | --- |
| circuits/ | one subcircuit a file, and qvco.sp, which joins them: qvco_analog is the oscillator with its detector and buffers, and qvco adds the comparator and the kit's interface cells |
| layout/ | klayout.db scripts of the quad core and tail DAC, their extraction configuration and the finger merge |
| benches/ | testbench decks, the next-stage model, the logic's cosimulation fragment, the held-code and tuning commands, and the runs outside CI (crossings and power-up, `make crossings` and `make powerup`) |
| rtl/ | amp_cal.sv, the calibration search |
| qvco/ | measurements, and the decks of the command benches (Python) |
| tests/ | pytest cases and planted faults |
| signoff/ | qvco.toml (whole circuit), core.toml (drawn core), the locked limits and the pending list |
| doc/ | design review, design notes, the crossings' record, CPU cost, and the plots with their generators |

The design follows the parallel-coupled quadrature oscillator of T. H. Teo, Y.-Z. Xiong, J. S. Fu and E. L. Tan, "LC oscillator design at 10-GHz using substrate capacitance with scalable varactor parameters extraction technique" (Section II).
