CPU cost
========

Every bench runs one ngspice thread a simulation. The table gives the user CPU time of one run of each bench at the typical corner, measured with ``/usr/bin/time`` around ``signoff sim signoff/qvco.toml BENCH --corner tt --samples 0`` (``signoff/core.toml`` for the core bench) on the 8-core development machine, with other runs sharing it. The times include the tool's own work and the measurement scripts. The quadrature core and the tail DAC are simulated from their extracted netlists with the fingers merged. The times of the system, code, tune, iq, detector, dac and core benches were measured on commit 92fe4c9, before the tank load, and those of the model, rtl and flow benches in development runs on the present circuit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time of one run
     - Runs in CI
     - CPU time in CI, estimated from the run at tt
   * - system
     - 100 ns, whole circuit with the logic in Icarus
     - 265 s
     - 3 corners, and once more for the planted fault
     - 17.7 min
   * - code
     - the search to 73 ns on the whole circuit, then five runs of 16 ns at fixed codes on the oscillator, detector and buffers alone
     - 261 s
     - 3 corners
     - 13.1 min
   * - tune
     - the search to 73 ns on the whole circuit, then a 71 ns sweep of five control points at the held code on the oscillator, detector and buffers alone
     - 267 s
     - 3 corners
     - 13.4 min
   * - iq
     - 20 ns at code 12 on the oscillator, detector and buffers alone
     - 27 s
     - 20 mismatch samples at tt
     - 9.0 min
   * - detector
     - 62 ns, detector and comparator with a searched amplitude
     - 31 s
     - 3 corners and 20 mismatch samples at tt
     - 11.9 min
   * - dac
     - two step transients of the tail DAC and bias, gear integration
     - 44 s
     - 3 corners
     - 2.2 min
   * - core
     - 30 ns of both drawn cores, their tanks and the drawn DAC at a fixed code
     - 30 s
     - 3 corners (signoff/core.toml)
     - 1.5 min
   * - model
     - varactor, tank, operating-point and noise runs, and at tt the search to 73 ns on the whole circuit and a 71 ns sweep at the held code
     - 295 s at tt, 6 s slow, 10 s fast
     - 3 corners, and three more for the planted tank-load fault
     - 10.4 min
   * - rtl
     - the logic testbench and reset test in Icarus
     - 0.5 s
     - once
     - 0.0 min
   * - flow
     - the OpenROAD flow of amp_cal and two single-corner timing runs, two threads
     - 67 s user and 17 s system
     - once
     - 1.4 min

The estimates add up to about 82 CPU-minutes. The whole run of ``.ci/run`` on a clean clone of commit ccbf31b, with an empty HOME, on the same 8-core machine, took 5155 s of user CPU and 52 s of system CPU (87 CPU-minutes against the budget of 180), and 1011 s of wall time. ``signoff run signoff/qvco.toml`` took 5031 s of user CPU and 958 s of wall time, of which its spec check took 645 s and its fault check 312 s; ``signoff run signoff/core.toml`` took 103 s of user CPU and 34 s of wall time, with DRC, LVS and extraction of both drawn cells. The installs and the measurement tests took the rest. In that run the flow bench ran the whole flow and then stopped on a key that the flow's final report repeats. The whole run on commit 53ae2cc, with the corrected reader, took 5306 s of user CPU and 53 s of system CPU (89 CPU-minutes) and 1017 s of wall time. The Makefile prints the CPU time of each sign-off run. On a 2-core machine the same CPU time would take about 45 minutes.

The run on commit 92fe4c9, before the model, the logic's benches and the tank load, took 4101 s of user CPU (69 CPU-minutes) and 881 s of wall time. An earlier run, on the first drawn core, took 17380 s of user CPU (290 CPU-minutes) and 50 minutes of wall time. The design notes (Simulation, CI over its CPU budget) give the cause and the fix, with no sample count or corner cut.

The whole-circuit transient costs about 2.6 s of CPU for each simulated nanosecond, with 2 ps steps and trapezoidal integration, and the oscillator with its detector and buffers alone about 1.2 s, because the comparator and the interface cells hold about three quarters of the MOS devices. ngspice's own accounting of a 10 ns run puts over 80 % of the time in loading the matrix, that is in evaluating the device models.
