# thuja-qvco

thuja-qvco is a 10 GHz quadrature LC oscillator for the clock-recovery loop of a 10 Gb/s optical receiver, designed on the IHP SG13G2 PDK. Two identical cross-coupled npn13G2 cores are locked 90 degrees apart by coupling pairs placed in parallel with their switching pairs. At enable the tail DAC runs at full scale so that the cores start, and a successive-approximation search then trims the tail current so that each tank swings 0.4 V differential peak. The supply is 1.2 V ±10 % from 0 to 85 °C.

```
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
        |    tail_dac <-- bits <-- and2 <-- code[4:0] -- amp_cal (SystemVerilog)
        |        ^                                          ^    ^
        |      nbias <-- bias <-- vref                      |    clk (200 MHz)
        +--> peak_detector -- vpk, vrep --> strongarm -- cmp
        |    (a dummy detector loads Q the same way)
   cml_buffer I, cml_buffer Q --> next-stage models (testbench)
```

## Results

The quadrature core and the tail DAC are drawn (layout/), clean in DRC and matched in LVS. Every bench of `signoff/qvco.toml` simulates their extracted netlists (capacitance only, with Magic's fingers merged back into the schematic's devices by layout/merge_fingers.py), and the other blocks as schematics with junction areas and estimated wire loads. The figures below come from the whole CI run of commit ccbf31b (`.ci/run` on a clean clone), at the typical corner (tt, 1.2 V, 27 °C), the slow corner (ss, 1.08 V, 0 °C, resistors, capacitors and HBTs wcs) and the fast corner (ff, 1.32 V, 85 °C, bcs). The source column says whether a figure comes from the extracted core, the schematic (blocks with nothing drawn, or the tune run with `--schematic` that `make plots` makes), the Python model (qvco/model.py, whose phase noise is a Leeson estimate from .noise), the OpenROAD flow or the Icarus testbench. In that run the flow bench stopped on a key that the flow's final report repeats, so the slacks come from the run's own flow reports. The whole CI run of commit 53ae2cc, with the corrected reader, printed the same slacks and gave every other figure unchanged, ending SIGNOFF PASS for `core.toml` and SIGNOFF OPEN for `qvco.toml` with only the amplitude over the control range at the fast corner open. `signoff sim signoff/qvco.toml BENCH --corner tt` repeats any row. The datasheet (doc/datasheet.rst) holds the same table, with the curves and the operation.

| figure | value (tt; slow; fast) | limit | source | bench |
| --- | --- | --- | --- | --- |
| Phase by which Q lags I at the outputs | 89.97; 89.97; 89.99 deg | 80 to 100 deg | extracted | system |
| I/Q phase error, nominal | 0.031; 0.025; 0.013 deg | at most 3 deg | extracted | system |
| I/Q phase error over 20 mismatch seeds, mean plus 3 sigma, tt | 4.82 deg | at most 5 deg | extracted | iq |
| I/Q phase error from HBT mismatch, 3 sigma | 2.61; 3.31; 2.06 deg |  | model | model |
| Frequency over vtune 0 to 1.2 V, code held | 9.22 to 10.98; 8.99 to 10.52; 9.48 to 11.35 GHz | covers 9.7 to 10.3 GHz | extracted | tune |
| Frequency over vtune 0 to 1.2 V, tt | 9.57 to 11.63 GHz |  | schematic | tune |
| Largest difference of the model from the transistors over the control range, tt | 0.97 % | at most 2 % | model | model |
| Settling time from en, swing within 0.3 to 0.5 V | 35.4; 25.8; 45.6 ns | at most 80 ns | extracted | system |
| Differential peak amplitude after trim, I and Q | 0.429; 0.430; 0.431 V | 0.3 to 0.5 V | extracted | system |
| Held code | 21; 28; 17 |  | extracted | system |
| Held code less the lowest code reaching 0.4 V | +1; +1; +1 LSB | -1 to +1 LSB | extracted | code |
| Amplitude at code 31 | 0.71; 0.49; 0.84 V |  | extracted | code |
| Amplitude over vtune 0 to 1.2 V, code held | 0.399 to 0.480; 0.380 to 0.451; 0.415 to 0.502 V | 0.3 to 0.5 V | extracted | tune |
| Supply current after calibration | 10.80; 9.50; 12.73 mA | at most 16 mA at tt | extracted | system |
| Peak collector-emitter voltage from en on | 1.26; 1.16; 1.28 V | at most 1.5 V | extracted | system |
| Peak forward base-collector voltage of the buffer inputs | 0.22; 0.13; 0.27 V | at most 0.4 V | extracted | system |
| DAC bit skew, slowest bit edge | 0.026, 0.098; 0.040, 0.140; 0.020, 0.071 ns | at most 0.2 ns, 0.3 ns | extracted | system |
| DAC LSB of a switching tail, full scale | 114 µA, 3.45 mA (tt) |  | extracted | dac |
| nbias disturbance when a trial switches DAC units | 0.30; 0.21; 0.50 % | at most 1 % | extracted | dac |
| Detector trip amplitude | 0.400; 0.412; 0.405 V | 0.384 to 0.416 V at tt, 0.37 to 0.43 V | schematic | detector |
| Detector trip over 20 mismatch seeds, mean ± 3 sigma, tt | 0.382 to 0.420 V | 0.37 to 0.43 V | schematic | detector |
| Phase noise at 1 MHz offset, estimate | -96.7; -97.2; -96.3 dBc/Hz | at most -95 dBc/Hz | model | model |
| Loaded Q, noise factor | 5.68, 12.8; 5.77, 12.5; 5.59, 11.7 |  | model | model |
| Tank L and C at the trim, tank-node wiring | 0.577 nH, 309 fF, 34.3 fF (tt) |  | model | model |
| Worst residual of the varactor's tanh fit | 8.0; 7.7; 8.2 % |  | model | model |
| Phase by which Q lags I, drawn core alone | 89.97; 89.99; 89.98 deg | 80 to 100 deg | extracted | core (signoff/core.toml) |
| Setup slack, slow and fast Liberty corners, 5 % derate | 0.331; 0.955 ns | at least 0 | flow | flow |
| Hold slack, slow and fast Liberty corners, 5 % derate | 0.246; 0.075 ns | at least 0 | flow | flow |
| Violations after detailed routing | 0 | 0 | flow | flow |
| Failed checks of the logic testbench, unknown outputs after reset | 0 of 20533, 0 of 828 | 0, 0 | Icarus | rtl |

Everything that is not met is listed in `signoff/pending`: the amplitude over the control range at the fast corner (0.502 V against 0.5 V at vtune 1.2 V, after four recorded attempts in the design notes), the stretch goals of the phase noise and of the I/Q error under mismatch, the detector's dependence on the tank's common mode, which holds the code one LSB high, and the detector's trip of 0.436 V at one corner crossing (ss MOS, wcs HBTs, bcs passives, 1.08 V, 0 °C). The page Corner crossings records `make crossings` on commit 962eb21, one run of the dac, detector, iq, system and tune benches at five crossings of the specification's ranges, in which every system row and the amplitude over the control range are met.

![Frequency against control, model and transistors](doc/frequency.png)

![Frequency and amplitude over the control range at three corners](doc/tuning.png)

![Calibration transient](doc/calibration.png)

![Phase-noise estimate](doc/phase_noise.png)

The plots are made by `make plots` from the sign-off run's logs and a schematic tune run, which also draws the layout pictures below.

![Drawn quadrature core](doc/quad_core.png)

![Drawn tail DAC](doc/tail_dac.png)

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 1.00 V reference, at most 150 µA drawn |
| en | input | asynchronous enable (CMOS). Raise it at least 1 µs after vdd and vref are valid, so that nbias has settled (design notes, Power-up time) |
| clk | input | 200 MHz search clock (CMOS) |
| vtune | input | varactor control, 0 to 1.2 V, frequency rises with it. Hold it at 0.75 V from enable until `done` rises, because the trim is made there, near the middle of the band (9.89 GHz at tt, 10.24 GHz slow, 9.74 GHz fast) |
| i_outp, i_outn, q_outp, q_outn | output | CML outputs, Q lagging I by 90 degrees |
| code[4:0], done | output | held code and search done (CMOS) |

The search takes 13 clock edges after `en` rises (65 ns at 200 MHz). While `en` is low the DAC is off and the search register holds code 31.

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
| benches/ | testbench decks, the next-stage model, the logic's cosimulation fragment, the held-code, tuning, model, logic and flow commands, and the runs outside CI (crossings and power-up, `make crossings` and `make powerup`) |
| rtl/ | amp_cal.sv, the calibration search, its self-checking testbench and its reset test |
| flow/ | the script, configuration and constraints that run the kit's stock OpenROAD flow on amp_cal |
| qvco/ | measurements, the decks of the command benches and the oscillator model (Python) |
| tests/ | pytest cases, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | qvco.toml (whole circuit), core.toml (drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the crossings' record, CPU cost, and the plots with their generators |

The design follows the parallel-coupled quadrature oscillator of T. H. Teo, Y.-Z. Xiong, J. S. Fu and E. L. Tan, "LC oscillator design at 10-GHz using substrate capacitance with scalable varactor parameters extraction technique" (Section II).
