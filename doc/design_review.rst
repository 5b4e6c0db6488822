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
     - ``spec:quadrature_typical``, ``spec:quadrature``, ``iq`` over 20 mismatch samples, the planted fault that reverses the sequence at the outputs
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
     - CPU cost, measured on the whole CI run
   * - R9
     - The tail DAC's ports could not turn a gate off.
     - minor
     - Drain switches driven by true bits, gated with ``en`` by kit and-gates.
     - LVS of the drawn tail DAC (signoff/core.toml and signoff/qvco.toml)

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
     - The trim is made with vtune at 0.6 V, but the inductor's parallel resistance grows with frequency squared, so the held amplitude moves when the loop later changes vtune. No bench measured amplitude away from 0.6 V.
     - serious
     - The port table asks that vtune be held at 0.6 V until ``done`` rises. The tune bench now reports both tanks' amplitudes at every control point, under a row of 0.3 to 0.5 V at every corner. At tt the amplitude runs from 0.43 V to 0.54 V over 0 to 1.2 V, so the row is not met and stands in the pending list.
     - ``spec:tune_amplitude``
   * - S2
     - Peak collector-emitter voltage was never checked cold with a high tail current (0 °C, 1.32 V, fast MOS, low resistors), where full scale is largest and the swing clamps latest.
     - serious
     - Diode-connected HBTs across each tank now clamp the full-scale swing to about 0.9 V differential. The crossing was run once outside CI. With slow HBTs the peak was 1.32 V and every system figure met. With fast HBTs ngspice first stopped at 12.5 ns with a timestep failure; on the extracted core the run finishes, with a peak of 1.42 V and every system row met.
     - ``system.vce_peak_v`` at every corner, the crossing ff, 1.32 V, 0 °C with bcs passives and HBTs in Corner crossings
   * - S3
     - An enable raised before nbias has settled runs the search on collapsed tails, so every trial reads low and code 31 is held for good.
     - serious
     - The port table asks for 1 µs from valid vdd and vref to ``en``. A power-up run of the bias block at the slow corner settles nbias within 1 % in 0.51 µs. The whole circuit, run from a supply ramp at the slow corner with ``en`` 1 µs after the supplies, has nbias within 0.01 mV of its operating point at ``en`` and holds code 15 in 37.03 ns, as the slow system bench does.
     - ``make powerup``, recorded in the design notes (Power-up time)
   * - S4
     - No mismatch run covered the detector, replica and comparator that set the held code, so a comparator with a large offset would pass every row.
     - serious
     - The detector bench finds the trip amplitude, and a row holds its mean plus and minus three sigma over 20 fixed-seed samples within one LSB of 0.4 V.
     - ``spec:detector_trip_mismatch``

Review of the first landing
---------------------------

The first landing was read as netlists and as waveforms of its system and tune benches at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The detector follows the single-ended peak, which the tank's second-harmonic common mode moved, so the held code was 2 LSB high at the slow corner.
     - serious
     - Partly fixed. With the coupled inductor of T4 the common mode raises the peaks by 2 to 6 % instead of lowering them by up to 26 %, and the detector bench, now driven with each corner's common mode, trips at 0.392 to 0.396 V. A detector that cancels the common mode by design was reviewed and set aside (D1, D2 below), and the item stays open.
     - ``spec:held_code`` at every corner, the detector bench with the common mode applied, the pending item detector-common-mode
   * - T2
     - One and2_1 drove each DAC bit, so the MSB edge took 3.6 ns and code steps passed through wrong codes.
     - serious
     - An and-gate, a pre-driver and kit buffers sized to each bit's switch gate.
     - ``spec:bit_skew`` (0.2 ns) and ``spec:bit_edge`` (0.3 ns) at every corner
   * - T3
     - The CML buffer's input pair saturated on every peak at the fast corner and in the start-up.
     - serious
     - AC coupling of about 0.35 of the swing, bases about 80 mV below vdd and 80 Ω loads.
     - ``spec:buffer_saturation`` (0.4 V) at every corner
   * - T4
     - The tank inductor's halves were uncoupled, so its common-mode inductance was four times too large.
     - serious
     - Halves coupled with an assumed k of 0.6, 0.6 nH and a Q of 12 kept. The trip moves from 0.473 V (k = 0) to 0.393 V (k = 0.6) at the slow corner on the detector bench.
     - ``spec:held_code``, the design notes
   * - T5
     - The band had 1.4 % and 1.6 % of margin before extraction.
     - serious
     - The tank was re-centred on the extracted core (64 varactor fingers, 12.6 µm differential cmim).
     - ``spec:tune_low`` and ``spec:tune_high`` on the extracted core, the tune runs at the crossings
   * - T6
     - The system run at 0 °C, 1.32 V, fast MOS, low resistors and fast HBTs stopped with a timestep failure.
     - serious
     - The run now finishes with every system row met (settle 55.6 ns, 0.457 V, peak Vce 1.42 V on the extracted core). It was not isolated which change cured it (the buffer's saturation, the coupled inductor or the drawn DAC). ``make crossings`` runs the dac, detector, iq, system and tune benches at five crossings; in its first whole run the system and tune benches stopped at ss, 1.08 V, 0 °C with typical passives, until every node got 100 MΩ to ground, and all 25 runs now finish.
     - Corner crossings, written by ``make crossings``
   * - T7
     - The amplitude moves 0.49 to 0.63 V over the control range at the slow corner with the code held.
     - minor
     - Four recorded attempts (design notes, Amplitude moves with the control voltage). The fourth, a 420 Ω rppd across each tank and the trim at vtune 0.75 V, is built. It meets the row at tt and the slow corner, and misses it at the fast corner by 2 mV at vtune 1.2 V, where the held code sits one LSB high. The row stays open.
     - ``spec:tune_amplitude``
   * - T8
     - The 59 pF nbias reservoir is about 39,000 µm² of cap_cmim and sets a 0.5 µs power-up.
     - minor
     - None yet, because the bias block is not drawn. The whole-circuit power-up run shows the 1 µs of the port table is enough at the slow corner, so the reservoir stays as it is until the bias block is drawn.
     - ``make powerup``, recorded in the design notes (Power-up time)

Review of the detector change
-----------------------------

Adding the other tank's common mode at each follower base was proposed for T1 and read by a reviewer who had no part in it, with development decks of the detector and of the whole circuit at a fixed code. It was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Each base then sees less than half of the tank swing, so the trip's mean ± 3 sigma over 20 seeds at tt is 0.367 to 0.446 V against 0.37 to 0.43 V.
     - serious
     - Change not built.
     - ``spec:detector_trip_mismatch``
   * - D2
     - The added capacitance, about 95 fF per tank node, lowers the frequency at the slow corner by 4.4 %.
     - serious
     - Change not built.
     - ``spec:tune_high``
   * - D3
     - The trip over the corners spreads to 28 mV against 10 mV.
     - minor
     - Change not built.
     - ``spec:detector_trip``
   * - D4
     - The bench's slew figure reads low when the base sees a smaller share of the step.
     - minor
     - Change not built.
     - the detector bench
   * - D5
     - A bench in which Q carries exactly minus I's common mode cancels by construction, and with k = 0.6 the common mode raises the peaks instead of lowering them.
     - minor
     - The detector bench is driven with each corner's fitted common mode.
     - the detector bench
   * - D6
     - The residual for a phase error ε is 2 sin(ε)·c2, not 2 sin(ε/2)·c2.
     - minor
     - Noted.
     - none

Review of the tank load and the trim point
------------------------------------------

The tank load and the move of the trim from vtune 0.6 V to 0.75 V (design notes, Amplitude moves with the control voltage) were read by a reviewer who had no part in them, with development runs of the model, system and detector benches on a copy of the changed tree and hand calculation. The change was first built with the detector bench's common mode still fitted at 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The detector bench was still driven with the second harmonic fitted at 0.6 V without the load. Driven with the common mode of the new trim point, it trips at 0.386 V at tt, and over the 20 seeds the mean less three sigmas is 0.369 V against 0.37 V.
     - serious
     - The common mode was fitted again at 0.75 V at each corner, and the detector's upper divider resistor went from l=52.8u to l=55u, so the bench trips at 0.400, 0.412 and 0.405 V at tt, slow and fast.
     - ``spec:detector_trip_mismatch``, ``spec:detector_trip_typical``, ``spec:held_code``
   * - L2
     - The lower loaded Q (9.6 to 5.7 at tt) moves the phase-noise estimate from -100.6 to -96.7 dBc/Hz at tt and to -96.3 dBc/Hz at the fast corner, so the stretch goal of -100 is lost and the row keeps 1.3 dB of margin.
     - minor
     - Accepted and listed in the open items. Keeping the stretch goal would need a cure for the amplitude spread that does not lower Q.
     - ``spec:phase_noise``, ``spec:phase_noise_stretch``
   * - L3
     - The drawn core's own bench still ran without the tank load, at vtune 0.6 V and code 12, so the drawn core was judged on the old tank.
     - minor
     - The core bench now includes the tank load and runs at vtune 0.75 V and code 20.
     - ``spec:core_quadrature`` in signoff/core.toml
   * - L4
     - The trim point is in mid-band only at tt. At vtune 0.75 V the frequency is 9.88 GHz at tt, 10.26 GHz at the slow corner and 9.73 GHz at the fast corner, so a loop that locks at 10 GHz gets a trim made up to 2.6 % away from its frequency.
     - minor
     - None needed, because every amplitude row is met. The port table gives the frequency at the trim at each corner.
     - ``spec:amplitude``, ``spec:tune_amplitude``

Review of the second landing
----------------------------

The landing of the drawn core, the model, the logic and the datasheet was read by a reviewer who had no part in it, as netlists, as the figures of one run of ``.ci/run`` on a clean clone of commit ad95b41, and with short development runs. The tuning network (band bank, varactor slices on taps from vref, tank feeds) answers U1, U2, U6, U12 and U14; the rest are answered by the work named in each row, the plan's next stages.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Each varactor saw vdd − vtune, so a ±5 % supply step moved the frequency by about −3.8 GHz/V, as hard as vtune.
     - serious
     - Varactor slices AC-coupled to the tank through cap_cmim, gates on taps of a ladder on vref, source and drain on vtune. No varactor bias comes from vdd or the tank.
     - ``spec:pushing`` at every corner (pushing bench, three runs at 1.2, 1.26 and 1.14 V scaled by corner), and the planted fault taps_from_vdd, which that row catches.
   * - U2
     - The local gain ran from 0.17 to 3.6 GHz/V at tt, with the whole required band in about 0.15 V of control at the varactor's knee.
     - serious
     - Four slices with staggered gate taps and a 4-bit band bank that takes the corner spread, so each band needs only about 11 % of range.
     - ``spec:tune_gain`` at every corner from the tune bench's 13 points 0.1 V apart, and the datasheet's gain curve.
   * - U3
     - The 420 Ω tank load halved the loaded Q.
     - serious
     - The load is removed, and the block tune_tail adds tail current that falls as vtune raises the frequency, so that the held code keeps the swing within about 5 % over a band with no tank load (design notes, Amplitude held over the band by the tail).
     - ``spec:phase_noise``, ``spec:tune_amplitude`` at every corner
   * - U4
     - The noise factor came from the balanced DC point, and upconverted low-frequency noise was left out.
     - serious
     - The estimate runs .noise of the core at 24 points of one steady-state period, with the tank and every AC-coupled net held at its level there, weights each device group by the tank's impulse sensitivity, and combines it with the loaded Q, signal power and carrier of the trim. The tuning network's frequency noise and the tail's upconverted noise (from .noise at 1 MHz times the measured sensitivity to each tail current) are added as their own terms, and the balanced-point figure is printed beside it.
     - ``spec:phase_noise``; the model prints ``pn_balanced_1mhz_dbc``, ``pn_tail_1mhz_dbc`` and a term for each device group, and tests/test_model_cycle.py checks the weighting against a source constant over the cycle and one on only near the zero crossings
   * - U5
     - Nothing shows which mismatch sets the I/Q error.
     - serious
     - The class table and its split within the core and the buffers are in the design notes (I/Q error under mismatch with the tuning network, I/Q error split within the core and the buffers). The buffers' loads are made wider. A coupling ratio of 0.75 meets the row with 1 degree of margin in a development run and needs the DAC redrawn; it is open. The model's I/Q error now steps every device class by one sigma with the tails on.
     - ``spec:iq_error_mismatch`` (open in signoff/pending); the model's ``iq_error_3sigma_deg`` and its classes, tested in tests/test_model_mismatch.py
   * - U6
     - The tank feeds carried no inductance.
     - serious
     - Each feed is 48 pH and 0.2 Ω in the inductor's model, an estimate for 60 µm of 6 µm TopMetal2 stated beside it, and the bands are centred with it.
     - ``spec:tune_low``, ``spec:tune_high``, and the band margins that the tune bench prints at every corner and crossing
   * - U7
     - The held code sat one LSB high at every corner.
     - serious
     - The detector's divider is re-centred for the tank's common mode at the new trim point (design notes, Detector re-centred for the tuning network). A mean-responding detector that ignores the common mode was built in development and missed the trip's mismatch row (design notes, Mean-responding detector), so it is not in the circuit and the item is open.
     - ``spec:held_code``, ``spec:detector_trip``; detector-common-mode in signoff/pending
   * - U8
     - Nothing checks the amplitude when supply or temperature move after the trim.
     - serious
     - The drift bench trims at 0 °C and 1.08 V, holds code and band, and runs at 85 °C and 1.32 V, and the reverse, at each process corner.
     - ``spec:drift_amplitude`` at every corner, and tests/test_drift.py and tests/test_drift_bench.py on made-up runs
   * - U9
     - ``make powerup`` exited 0 when its run failed.
     - serious
     - pipefail in every recipe that pipes, and the powerup and crossings targets fail when a run prints no figures.
     - running each target once with a broken deck (design notes, Repairs)
   * - U10
     - The tail straps carried 4.5 mA on 1 µm of Metal4.
     - minor
     - The straps are 4.5 µm of Metal4 with Metal5 above, at the 1 mA/µm of the DAC's own straps.
     - DRC and LVS of the drawn core
   * - U11
     - The datasheet gave no tuning gain, output level, cell area or list of views.
     - minor
     - The datasheet gives the gain curve, the band table, the cell areas and the views that the Makefile builds. The CML buffers' output level and load come with the drawn buffers (next stage).
     - the datasheet
   * - U12
     - The tanh law and the loop slopes left errors that cancel in the model's frequency.
     - minor
     - The model fits the tanh law to each slice, prints ``tanh_freq_error_pct`` beside ``freq_error_pct``, and takes the loop's real admittance out before the slope fits.
     - ``spec:model_frequency``; the model's own figures
   * - U13
     - The large-signal conductance was weighted by cos² instead of sin².
     - minor
     - The conductance is weighted by sin².
     - tests/test_model_cycle.py, on a parabolic conductance against its hand result
   * - U14
     - Every MOS was simulated with the kit's quasi-static default, and with its RF mode the band and the calibration collapsed.
     - serious
     - Every slice and bank switch runs rfmode=1, each slice is copies of a four-finger l = 0.18 µm instance, and the finger merge keeps each copy with rfmode=1 after extraction (design notes, Varactor slices in the kit's RF mode).
     - every transistor row; the model checks that every MOS on the tank's signal has rfmode=1

Review of the revised plan
--------------------------

The plan's tuning network was read by a reviewer who had no part in it, by hand calculation from the plan and the built files.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No slice knee can reach the top of the control range, so the gain is at least 1.1 GHz/V and the usable span moves with Vth.
     - serious
     - The slices, their resistors and the trim's control voltage (0.37 V) are sized from the usable span at the slow and fast corners (design notes, Sizing of the slices), and the port table states the sign and the span.
     - ``spec:tune_gain``, ``spec:tune_margin_low`` and ``spec:tune_margin_high``, ``spec:phase_noise``
   * - P2
     - A 10 % band cannot keep 1 % margin at the slow corner with a 3-bit bank.
     - serious
     - A 4-bit bank of steps of 0.6 to 0.9 % and a band of about 12 % at tt; the tune bench prints the chosen band's margins.
     - ``spec:tune_margin_low`` and ``spec:tune_margin_high`` at every corner; the crossings in the datasheet's band table, where one misses with 0.89 % (signoff/pending)
   * - P3
     - At the fast corner the amplitude leaves 0.3 to 0.5 V at the top of a band.
     - serious
     - The block tune_tail, a PMOS pair that compares vtune with 0.40 times vref and adds tail current as vtune falls, sized at the fast corner, where the held code is lowest.
     - ``spec:tune_amplitude`` at every corner
   * - P4
     - A tap's noise reaches every slice on it at once and was left out.
     - serious
     - Each tap is low-passed by 240 kΩ of rhigh and 10 pF; the model adds a shared source's effects as amplitudes; vref's current is budgeted and the port table gives the wait from vref to en.
     - ``spec:phase_noise`` and the model's ``pn_tuning_taps_1mhz_dbc``; the planted fault unfiltered_taps, which ``spec:phase_noise`` catches
   * - P5
     - A vtune term through the nbias reservoir settles in about 65 ns a point.
     - minor
     - The term reaches the tails through its own diode node, a time constant under 0.2 ns, and never through nbias.
     - ``spec:tune_amplitude``, whose 6 ns points read the settled swing
   * - P6
     - The Leeson budget used a Q of 12 where the plan's loaded Q is 9.3.
     - minor
     - The model takes the noise factor and the loaded Q from its own runs.
     - ``spec:phase_noise``
