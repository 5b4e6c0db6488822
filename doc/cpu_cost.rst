CPU cost
========

Every bench runs one ngspice thread a simulation. The table gives the CPU time of one run of each bench at the typical corner, measured with ``/usr/bin/time`` around ``signoff sim signoff/qvco.toml BENCH --corner tt --samples 0`` on the 8-core development machine. The times include the tool's own work and the measurement scripts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time of one run
     - Runs in CI
     - CPU time in CI
   * - system
     - 100 ns, whole circuit with the logic in Icarus
     - 232 s
     - 3 corners, and once more for the planted fault
     - 15.5 min
   * - code
     - the system run, then five static runs of 25 ns
     - 481 s
     - 3 corners
     - 24.1 min
   * - tune
     - 175 ns, the trim and five control points
     - 404 s
     - 3 corners
     - 20.2 min
   * - iq
     - 30 ns at a fixed code, no logic
     - 70 s
     - 3 corners and 20 mismatch samples at tt
     - 26.8 min
   * - detector
     - 62 ns, detector and comparator with a searched amplitude
     - 34 s
     - 3 corners and 20 mismatch samples at tt
     - 13.1 min
   * - dac
     - two step transients of the tail DAC and bias
     - 23 s
     - 3 corners
     - 1.2 min

The sum is about 101 CPU-minutes, against the budget of 180 CPU-minutes for the whole CI. The longest single run is the code bench, so on 8 cores the simulations take about as long as one code run at the slowest corner. The wall time of the whole CI is recorded below once it has run.

The whole-circuit transient costs about 2.3 s of CPU for each simulated nanosecond, with 2 ps steps and trapezoidal integration. Most of it is spent evaluating the PSP MOS models of the tail DAC, the interface cells and the comparator, which together outnumber the HBTs.
