Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. The findings below were checked against the kit's models, and the architecture carries every fix. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The amplitude was taken as (4/π)·I·R, twice the true (2/π)·I·R of a tail current that switches between the two collectors. Built so, code 31 gives 0.37 to 0.40 V at the slow corner and no code reaches 0.4 V.
     - serious
     - Tail currents of 1.8 mA (switching) and 0.9 mA (coupling) at the target, full scale 2.5 times that, LSB of 145 µA and 73 µA.
     - ``system.amp_v``, ``code.error_lsb``, ``code.amp_full_v``
   * - R2
     - Crossed coupling alone allows both the Q-lagging and the Q-leading mode, so a seed, a corner or a mismatch sample could come up at -90 degrees.
     - serious
     - The coupling bases are driven through an RC low-pass (1.2 kΩ rppd into the coupling bases) whose lag favours only the Q-lagging mode, and every deck kicks the cores toward the Q-leading mode first.
     - ``spec:quadrature_typical``, ``spec:quadrature``, ``iq`` over 20 mismatch samples, the planted fault that reverses the sequence
   * - R3
     - The tank band ignored the offset of the oscillation from the tank resonance, which costs about 2.7 % at either end of the band.
     - serious
     - The varactor and fixed capacitance were set from core transients that include the offset, for 9.3 to 11.0 GHz at tt.
     - ``tune.f_min_ghz``, ``tune.f_max_ghz``
   * - R4
     - A gate-switched DAC on a weak nbias recharges several picofarads of gate at each trial, so the tails collapse and the search drifts to 31.
     - serious
     - Unit gates stay on nbias and series switches connect each unit's drain to its tail. The bias runs while ``en`` is low, with a cap_cmim reservoir on nbias.
     - ``dac`` bench (trials 16 to 24 and 16 to 8), ``system.settle_ns``
   * - R5
     - The detector threshold left out the rectification deficit of a follower with a hold capacitor (28 to 57 mV), so the trip was about 18 % high.
     - serious
     - Taps set for the nominal deficit from the detector bench at 27 °C, replica at a higher current density for the drift, four instances a follower.
     - ``detector`` bench, ``code.error_lsb``
   * - R6
     - The I/Q mismatch budget counted a quarter of the HBT capacitance on each tank node, so single instances give 5 to 7 degrees at 3 sigma.
     - serious
     - Every core, coupling and buffer-input device is four separate Nx=1 instances.
     - ``spec:iq_error_mismatch`` (20 samples)
   * - R7
     - At full scale the start-up swing clamps later than planned, so the coupling devices come near 1.5 V.
     - serious
     - Full scale held at 2.5 times the typical need, and the peak recorded from enable on.
     - ``system.vce_peak_v``
   * - R8
     - At the plan's upper cost per run, CI overruns its 180 CPU-minute budget.
     - minor
     - One run of each bench is timed and recorded, and decks are kept short without cutting samples or corners.
     - the CPU table in the design notes
   * - R9
     - The tail DAC's ports could not turn a gate off.
     - minor
     - Drain switches driven by true bits, gated with ``en`` by kit and-gates.
     - LVS of the drawn tail DAC (not drawn yet, listed as pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - SECOND_REVIEW_1
     - serious
     - SECOND_REVIEW_1_FIX
     - SECOND_REVIEW_1_COVER
