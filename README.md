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

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire loads) at the typical corner (tt, 1.2 V, 27 °C). The run column names the bench in `signoff/qvco.toml` that made it, run with `signoff sim signoff/qvco.toml BENCH --corner tt`. Nothing is extracted or drawn yet, and the model is not built yet.

| figure | value | limit | run | source |
| --- | --- | --- | --- | --- |
| I/Q lag at the buffer outputs | 90.04 deg | 80 to 100 deg | system | schematic |
| I/Q phase error, nominal | 0.04 deg | at most 3 deg | system | schematic |
| I/Q phase error, mean plus 3 sigma of 20 mismatch samples | 3.57 deg | at most 5 deg | iq | schematic |
| settling time from enable, 0.3 to 0.5 V | 35.8 ns | at most 80 ns | system | schematic |
| differential peak amplitude after trim, I and Q | 0.447 V | 0.3 to 0.5 V | system | schematic |
| held code | 14 | | system | schematic |
| held code less the lowest code reaching 0.4 V | +1 LSB | -1 to +1 LSB | code | schematic |
| amplitude at code 31 | 0.88 V | | code | schematic |
| supply current after calibration | 8.43 mA | at most 16 mA | system | schematic |
| peak collector-emitter voltage from enable on | 1.21 V | at most 1.5 V | system | schematic |
| frequency at vtune 0.6 V | 9.56 GHz | | system | schematic |
| tuning range, vtune 0 to 1.2 V | 9.31 to 10.89 GHz | covers 9.7 to 10.3 GHz | tune | schematic |
| amplitude over vtune 0 to 1.2 V, code held | 0.43 to 0.53 V | 0.3 to 0.5 V (not met) | tune | schematic |
| detector trip amplitude | 0.400 V | 0.384 to 0.416 V | detector | schematic |
| detector trip, mean ± 3 sigma of 20 mismatch samples | 0.382 to 0.421 V | 0.37 to 0.43 V | detector | schematic |

![Frequency and amplitude over the control range at three corners](doc/tuning.png)

The plot shows the tune bench at the three corners (schematic), with the code held from the trim at 0.6 V. It is made by `make plots` from the sign-off run's logs.

The slow corner (ss, 1.08 V, 0 °C, resistors, capacitors and HBTs wcs) and the fast corner (ff, 1.32 V, 85 °C, bcs) run in CI too. There, from the same benches, the system holds 90.15 and 90.01 degrees, 0.493 V and 0.419 V of amplitude and 1.13 V and 1.20 V of peak collector-emitter voltage, and the tune bench covers 9.10 to 10.45 GHz and 9.55 to 11.31 GHz. At the slow corner the held code is 2 LSB above the lowest code reaching 0.4 V, because the detector follows single-ended peaks that the tank's second-harmonic common mode lowers. That row, the amplitude over the control range, and every part of the specification that is not built yet (layout and extraction, the Python model and phase-noise estimate, the logic testbench, the OpenROAD flow and the datasheet) stand in `signoff/pending` with their reasons.

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 1.00 V reference, at most 150 µA drawn |
| en | input | asynchronous enable (CMOS). Raise it at least 1 µs after vdd and vref are valid, so that nbias has settled (0.51 µs at the slow corner, from a development run of the bias block schematic) |
| clk | input | 200 MHz search clock (CMOS) |
| vtune | input | varactor control, 0 to 1.2 V, frequency rises with it. Hold it at 0.6 V from enable until `done` rises, because the trim is made there |
| i_outp, i_outn, q_outp, q_outn | output | CML outputs, Q lagging I by 90 degrees |
| code[4:0], done | output | held code and search done (CMOS) |

The search takes 13 clock edges after `en` rises (65 ns at 200 MHz). While `en` is low the DAC is off and the search register holds code 31.

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every bench against the locked limits), ngspice 45 with the kit's OSDI models, Icarus Verilog, GNU make and Python 3 with numpy, scipy, pytest and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows are pending the run ends with SIGNOFF OPEN.

To install the Python packages, build the logic and run the whole oscillator at the typical corner, printing its figures:

```
make setup system
```

To run the measurement tests and the whole sign-off of every configuration in `signoff/`, as CI does:

```
make test
```

## Repository

| folder | holds |
| --- | --- |
| circuits/ | one subcircuit a file, and qvco.sp, which joins them with the kit's interface cells |
| benches/ | testbench decks, the next-stage model, the logic's cosimulation fragment and the held-code command |
| rtl/ | amp_cal.sv, the calibration search |
| qvco/ | measurements (Python) |
| tests/ | pytest cases and planted faults |
| signoff/ | qvco.toml, the locked limits and the pending list |
| doc/ | design review, design notes, CPU cost, and the tuning plot with its generator |

The design follows the parallel-coupled quadrature oscillator of T. H. Teo, Y.-Z. Xiong, J. S. Fu and E. L. Tan, "LC oscillator design at 10-GHz using substrate capacitance with scalable varactor parameters extraction technique" (Section II).
