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
     - 20 mismatch samples at tt
     - 23.3 min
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

The sum is about 97 CPU-minutes, against the budget of 180 CPU-minutes for the whole CI. The longest single run is the code bench, which runs its six simulations one after another.

One whole run of ``.ci/run`` on a clean clone, on the same 8-core machine, took 964 s of wall time: the sign-off's spec check took 729 s and its fault check 227 s, and the installs and the measurement tests took the rest. On a 2-core machine the same CPU time would take about 50 minutes.

The whole-circuit transient costs about 2.3 s of CPU for each simulated nanosecond, with 2 ps steps and trapezoidal integration. ngspice's own accounting of a 10 ns run puts over 80 % of the time in loading the matrix, that is in evaluating the device models. The core with ideal tails and its buffers runs about 14 times faster, so most of the cost lies in the PSP MOS devices of the tail DAC, the bias, the interface cells and the comparator.
