CPU cost
========

Every bench runs one ngspice thread a simulation. The Makefile prints the user CPU time of each sign-off run, and the budget of 180 CPU-minutes counts the simulation, that is both sign-off runs.

The whole run of ``.ci/run`` on a clean clone of commit af305e0, with an empty HOME, on the 8-core development machine, took 18486 s of user CPU and 4083 s of wall time. ``signoff run signoff/qvco.toml`` took 18277 s of user CPU (304.6 CPU-minutes) and 3999 s of wall time, and ``signoff run signoff/core.toml`` 187 s of user CPU and 63 s of wall time. Together that is 308 CPU-minutes of simulation, over the budget of 180, and the item is open in signoff/pending. The drift bench, new in that run, makes two trims on the whole circuit at each corner, about 70 CPU-minutes in all, and the model bench's estimate along the cycle costs about a quarter more than the balanced-point estimate did. Development runs shared the machine during part of that run. Before it, the CI run of commit 93e02c4 took 12225 s of user CPU, 203 CPU-minutes of simulation.

The table gives each bench's share of the whole circuit's spec check, from the elapsed time of each run folder in a development run of the whole sign-off on commit ef44e97, in which every run was single-threaded and shared the same full machine. Its spec check took 1698 s of wall time and its fault check, which runs the rows that the four planted faults break (the system bench at tt, the model bench and the pushing bench at three corners, and the logic bench), 833 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs in CI
     - Share of the spec check
   * - code
     - band search (six bands, 40 ns on the oscillator, detector and buffers alone), the search to 73 ns on the whole circuit, then five runs of 16 ns at fixed codes on the oscillator alone
     - 3 corners
     - 28 %
   * - tune
     - band search, the search to 73 ns, then a sweep of 13 control points 6 ns apart at the held code and band
     - 3 corners
     - 25 %
   * - system
     - 86 ns, whole circuit with the logic in Icarus
     - 3 corners, and once more for a planted fault
     - 22 %
   * - model
     - slice, tank, operating-point and noise runs, and at tt the band search, the search and a sweep of five points
     - 3 corners, and three more for a planted fault
     - 13 %
   * - detector
     - 62 ns, detector and comparator with a searched amplitude
     - 3 corners and 20 mismatch samples at tt
     - 5 %
   * - iq
     - 20 ns at code 12 on the oscillator, detector and buffers alone
     - 20 mismatch samples at tt
     - 4 %
   * - pushing
     - three runs of 20 ns at the supply and 5 % either side
     - 3 corners, and three more for a planted fault
     - 3 %
   * - drift (not in that run)
     - at each end of the temperature and supply range, the band search and the search on the whole circuit, then 16 ns at the other end with code and band held
     - 3 corners
     - about 70 CPU-minutes in the run of commit af305e0
   * - dac, flow, rtl
     - the tail DAC's step transients, the OpenROAD flow of amp_cal, the logic testbench
     - 3 corners, once, once
     - under 1 %

The whole circuit costs about 6 s of CPU a simulated nanosecond with the tuning network, against 2.6 s before it, and the oscillator with its detector and buffers alone about 2.3 s, against 1.2 s. The slices and band switches in the PDK's RF mode account for about a quarter of the latter: the iq deck took 45 s with them, 37 s with the slices in the quasi-static mode and 33 s with every MOS in it (development runs). Written out as separate instances, the slices and switches would make the iq deck 6 times slower (310 s), which is why each slice is copies by m and the iq bench gives the copies their own offsets instead (design notes, I/Q error under mismatch with the tuning network). Most of the rest is the searches on the whole circuit, whose comparator and interface cells hold more than half of the MOS devices.
