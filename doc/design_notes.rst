Design notes
============

Each note records a failure met while the design was built, with its cause and the fix. Every figure comes from the schematic, at the typical corner unless a note says otherwise. Each note names its run: a bench of ``signoff/qvco.toml`` run with ``signoff sim``, or a development deck that is not kept in the repository, such as the core with ideal tail currents and its buffers (the core deck below).

Quadrature core
---------------

**Coupling lag too small, both sequences stable.** In 20 ns runs of the core deck, with the coupling bases driven through 135 Ω or less, a kick toward the Q-leading mode locked the cores at -90 degrees, 10.24 GHz, and with 0.3 to 0.65 kΩ the cores settled in a lopsided state (0.47 V and 0.60 V, 78 degrees). The lag of the coupling path was too small to leave only one sequence able to start. Fix: 1.2 kΩ of rppd in series with each coupling base. Runs from 0.9 kΩ to 2.2 kΩ all locked at +90.00 degrees from the same wrong-mode kick, so the value sits in the middle of that window.

**First tank band too high and too wide.** In the core deck, the first varactor (60 µm per node) with 0.15 pF of differential cmim tuned 10.3 to 13.0 GHz once the buffers loaded the tank. Fix: 58 µm of varactor and 0.25 pF of differential cmim. The tune bench gives 9.31 to 10.89 GHz at tt, 9.10 to 10.45 GHz at the slow corner and 9.55 to 11.31 GHz at the fast corner.

**Full-scale swing far above the plan.** In the core deck at full-scale currents, the tank swung 1.1 V differential peak at tt and 1.3 V at 0 °C, 1.32 V with fast MOS, against the 0.8 V that the plan's clamp at 0.4 V single-ended implies. The base-collector junctions conduct later than assumed, because the bases sit only 40 mV below the collectors. The coupling devices then peaked at 1.28 V (tt) and 1.46 V (0 °C, 1.32 V, fast MOS), and the switching devices ran in deep saturation, with the base-collector junction forward biased by 0.8 V. Fix: a diode-connected Nx=1 npn13G2 each way across each tank. They limit the full-scale swing to 0.88 V at tt and 0.90 V at the fast corner. In the system bench at tt the held code stayed at 14 and the trimmed amplitude moved from 0.453 V to 0.447 V when they were added, so they take little from the tank at the operating point. The system bench then gives a peak collector-emitter voltage of 1.21 V at tt, 1.13 V slow and 1.20 V fast, and 1.32 V at 0 °C, 1.32 V, fast MOS, low resistors and slow HBTs, a crossing run once outside CI in which every system figure was met (amplitude 0.48 V, code 12, lag 90.02 degrees).

**Full scale 3.2 times the need.** In the first system bench run the tank's parallel resistance came out near 460 Ω, higher than the plan's 350 Ω, so 0.4 V needed only about 1.4 mA of switching current and code 31 gave 3.2 times that. Fix: the DAC unit was cut to 0.78 of the first cut (113 µA a switching LSB, 57 µA a coupling LSB), which restores the full-scale ratio of 2.5 and moves the typical held code from 11 to 14, where one LSB moves the amplitude by 8 %.

**Detector reads low on the real tank.** On the detector bench, with a pure differential sine, the detector trips at 0.400 V. In a system deck run at the slow corner with the detector nodes saved, the single-ended peaks above the mean are only 0.73 of half the differential amplitude at the slow corner, because the tank's common mode carries a strong second harmonic (0.12 to 0.15 V peak to peak). The followers see the single-ended peak, so the in-circuit trip is near 0.43 V at tt, near 0.48 V at the slow corner and near 0.40 V at the fast corner. The held code is then 1 LSB high at tt and 2 LSB high at the slow corner, which misses the held-code row there. The common mode is largest where the varactor sits on the steep part of its curve (vdd 1.08 V, vtune 0.6 V). This is open: the fix needs a detector that rejects the common mode, or taps set from the real tank waveform at each corner.

**Uncoupled inductor halves.** The first tank model was two uncoupled 0.3 nH halves, whose 0.15 nH of common-mode inductance is four times that of a center-tapped spiral with k = 0.6. The halves are now coupled with k = 0.6 (an assumed value, since no field solver was run), which keeps 0.6 nH and a Q of 12 differential. The tank's second-harmonic common mode then changes size and sign. In the tune bench at vtune 0.6 V it is 2.7 %, 4.1 % and 2.3 % of the differential amplitude at tt, slow and fast, and it raises the single-ended peaks by 2 to 6 % instead of lowering them by up to 26 %. On the detector bench driven with that common mode the trip is 0.396, 0.393 and 0.392 V at tt, slow and fast. The same bench driven with the common mode of the uncoupled model (16 % of the amplitude at the slow corner, 8 % at tt, in phase with the peaks) trips at 0.473 V slow and 0.434 V tt, which matches the held codes of the first landing. The held code at the slow corner moved from +2 LSB to 0 LSB (code bench, schematic core, before the tank was re-centred).

**Common-mode cancellation set aside.** Adding the other tank's common mode at each follower base cancels the second harmonic, because Q's lags I's by 180 degrees. It was reviewed before it was built, on development decks of the whole circuit and of the detector. Each base then sees less than half of the tank swing, so the trip's mismatch spread over 20 seeds grew to 0.367 to 0.446 V against 0.37 to 0.43 V, and the added capacitance of about 95 fF per tank node lowered the frequency by 4.4 % at the slow corner. It was not built. With the coupled inductor the present detector stays within 8 mV of 0.400 V at the three corners, and the open item stands in the pending list.

**Amplitude moves with the control voltage.** In the tune bench, with the code held from the trim at 0.6 V, the amplitude ran from 0.38 V to 0.56 V over vtune 0 to 1.2 V at tt, 0.36 V to 0.50 V at the slow corner and 0.43 V to 0.61 V at the fast corner (extracted core, whole CI run of commit 6134c28). Across the five control points at tt the amplitude divided by the frequency squared stayed within 4 % (0.00447 to 0.00466 V/GHz²). The tank's loss was the inductor's series resistance, whose parallel equivalent grows with frequency squared, while the held code fixes the tail current. The trim point also lay below the required band (9.41 GHz at tt). Four attempts were made, each recorded with the tune bench at the three corners (development runs on the extracted core, trim amplitude and held code from the same runs):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Held code tt, slow, fast
     - Amplitude at tt
     - Slow
     - Fast
   * - 1. 1 kΩ rppd across each tank, trim at 0.6 V (schematic core, before extraction)
     - 
     - 0.37 to 0.50 V
     - 
     - 
   * - 2. 500 Ω rppd (w=2u l=3.6u), trim at 0.6 V
     - 20, 26, 15
     - 0.416 to 0.509 V
     - 0.381 to 0.460 V
     - 0.391 to 0.483 V
   * - 3. 423 Ω rppd (w=2u l=3u), trim at 0.6 V
     - 21, 28, 17
     - 0.400 to 0.481 V
     - 0.381 to 0.452 V
     - 0.416 to 0.502 V
   * - 4. 423 Ω rppd, trim at 0.75 V
     - 20, 27, 16
     - 0.373 to 0.451 V
     - 0.361 to 0.431 V
     - 0.381 to 0.466 V

Attempt 2 missed at the top of the band at tt, and the code bench gave +1 LSB there. Attempt 3 missed at the top of the band at the fast corner by 2 mV. Attempt 4 met the row at every corner and is built: the block tank_load puts one rppd across each tank, and the search runs at vtune 0.75 V, near the middle of the band. The resistor takes about 40 % of the tank's loss at 10 GHz, so the loaded Q falls from 9.6 to 5.7 (model bench at tt), and the phase-noise estimate rises by about 4 dB (from -100.6 to -96.7 dBc/Hz at tt), which still meets the specification's -95 dBc/Hz but misses its stretch goal of -100. The lower Q also lowers the I/Q error that a given tank mismatch causes (the model's three-sigma estimate fell from 4.3 to 2.6 degrees). The held code rose from 11 to 20 at tt, and the slow corner holds 27 of 31.

**Detector re-centred for the new trim point.** At vtune 0.75 V with the tank load, the tank's second-harmonic common mode is 6.0 % of the differential amplitude at tt (3.9 % slow, 4.1 % fast), against 2.7 % at 0.6 V before, fitted to the system bench's tank waveform from 92 to 100 ns. Driven with it, the detector bench tripped at 0.386 V at tt, 2 mV inside detector_trip_typical, and the 20-sample mismatch run would then reach below 0.37 V. The upper divider resistor went from l=52.8u to l=55u, which gives 0.400, 0.412 and 0.405 V at tt, slow and fast, and 0.382 to 0.420 V as mean ± 3 sigma over the 20 seeds (development runs of the detector bench). In the whole circuit the trip sits a few millivolts above the bench's, so the code bench now gives +1 LSB at all three corners (held codes 21, 28 and 17 in the whole CI run of commit ccbf31b). At the fast corner code 17 lifts the amplitude at vtune 1.2 V to 0.502 V, 2 mV over the row, where code 16 gave 0.466 V. The same CI run gives 0.399 to 0.480 V at tt and 0.380 to 0.451 V at the slow corner. A trim at 0.8 V holds the same code 17 and gives the same figures, and an upper resistor of l=54u (0.394 V at tt) holds 17 as well. The row tune_amplitude therefore stays open at the fast corner, with tt and slow met, after four recorded attempts.

Drawn core
----------

**Every finger simulated.** Magic extracts one device for each finger. The extracted tail DAC held 434 MOS devices against 40 in the schematic, and the quad core 232 varactor fingers, so the core bench took 318 s of CPU at tt against 46 s. The drawn cells are now simulated from ``build/merged/``, which layout/merge_fingers.py makes from Magic's netlist by merging fingers that share every terminal and length, summing their widths, junction areas and perimeters, and dropping the shorted dummies. Every extracted capacitor is kept, and signoff checks the merged netlist against the schematic and against Magic's capacitance. The merged core bench takes 46 s again. Each merged device draws one mismatch sample, as the schematic's devices do.

**Self-heating back on.** The extracted HBT lines carry no ``selft`` parameter, so the kit's default turned self-heating on, which the schematic avoids because it stalls the simulation. The merge restores ``selft=0`` on every HBT.

**Band moved down by the wiring.** With both cells drawn, the tune bench gave 9.20 to 10.77 GHz at tt, 8.97 to 10.34 GHz at the slow corner and 9.45 to 11.05 GHz at the fast corner, and the crossing of wcs passives with fast transistors topped out at 10.33 GHz. The varactor went from 58 to 64 fingers per node and the differential cmim from 13 µm to 12.6 µm square, which widens the band and lifts its top end more than its bottom. The tank-node wiring is 52 to 54 fF per node, equal in I and Q within 0.01 fF.

**Tank contact outside its metal.** The wider varactor row pushed the substrate tie's contacts past the end of its Metal1 strap (16 Cnt.h errors). The strap now runs to the end of the tie.

Tuning network
--------------

**Varactor slices in the kit's RF mode.** Every MOS that carries the tank's signal, the 16 varactor slices and the 8 band switches, is simulated with the kit's RF mode (rfmode=1). In that mode the kit's sg13_lv_nmos card sets the PSP parameters RSHG = 3 Ω per square (the gate electrode's sheet resistance), RGO = 40 Ω (a gate resistance added once per instance), RBULKO and RWELLO = 0.002·ng/w (the bulk and well resistances of the substrate network, which grow with the finger count at a fixed width), RJUNSO and RJUNDO = 5000·l/w (from the junctions to the bulk node), and switches on the non-quasi-static channel with five collocation points (SWNQS = 5). These are the values of the kit's ngspice model library; the kit's only prose on the RF mode, in the notes of its Magic set-up, says that RF versions of the MOS devices are the same models with the rfmode parameter, and that Magic's extraction does not pass that parameter on. Because RGO and the bulk network are per instance, one large instance concentrates them, and copies by m on the kit's MOS line divide them by m exactly as separate instances would. Each slice is therefore copies of a four-finger, l = 0.18 µm instance, and in the layout every copy has its own contacted poly strap along its gate ends (``gate_strap`` in layout/quad_core.py), so its gate resistance is that of one four-finger device, which is what the model's per-instance RGO stands for. After extraction the finger merge puts each slice back as the schematic's instance with rfmode=1, since Magic drops the parameter, and leaves the junctions of a device whose source and drain share a net to the kit's model. An AC run of each slice's bare MOS at 10 GHz over its gate-to-channel range (the model bench's slice runs) gives a Q of 18.6 to 19.2 at tt, 17.6 to 18.5 at the slow corner and 19.2 to 19.7 at the fast corner, lowest near the inversion knee (development runs of the model bench on the extracted core of commit 9a7f08d).

**Phase noise over the limit with the RF varactors.** The first tuning network (slices of 20, 15, 15 and 20 copies, 2 kΩ rppd base bias, 120 kΩ tap filters, the tank load at about 1 kΩ) gave an estimate of −93.8 dBc/Hz at tt and −93.1 dBc/Hz at the fast corner (model bench with its transistor sweep left out, schematic core). The Leeson term was −95.0 dBc/Hz at tt with a noise factor of 17.6 and a loaded Q of 5.9, and the tuning network's own term −99.9 dBc/Hz, because a band of 15 % gave a local gain of up to 2.6 GHz/V at the trim. A .noise run of the core at its operating point put 26 % of the tank's noise current in the switching HBTs, 17 % in the coupling HBTs, 16 % in the 1.2 kΩ lag resistors and 19 % in the 2 kΩ base bias resistors, whose noise the pairs' gm amplifies at the balanced point. Each change below was run at tt and the fast corner in the same development bench (tt, fast):

- the tank load taken off: −95.1, −94.6 dBc/Hz; the held code fell from 18 to 14 at tt, and with it the pairs' noise;
- base bias resistors of 5 kΩ: −95.5, −94.9 dBc/Hz;
- slices cut to 0.7 of their size (a band of about 11 %): −96.5, −96.3 dBc/Hz;
- a halved lag resistor (0.84 kΩ): −96.5, −96.2 dBc/Hz, so it was not kept, since it also brings the coupling phase toward the edge of the window where the wanted mode wins;
- base bias resistors of 12 kΩ of rhigh, tap filters of 240 kΩ and slices of 14, 11, 11 and 22 copies: −96.2, −95.8 dBc/Hz.

On the extracted core the estimate is −97.9, −97.7 and −97.5 dBc/Hz at tt, slow and fast (development runs of the model bench on the extracted core of commit 9a7f08d): the drawn coupling path lags by 61 degrees at tt against 49 on the schematic, and the noise factor is 9.8 against 14.2.

**Sizing of the slices.** With taps no higher than vref, a slice inverts only while vtune is below its tap less its threshold, so the span over which the slices move the frequency is about 0 to 0.7 V at the slow corner and 0.1 to 0.9 V at the fast corner, where the thresholds are lowest (tune bench). The bank takes the corner spread, so the slices need only the band's 6.2 % plus 1 % of margin at each end plus the largest bank step, about 9 % in all, and were sized for about 12 % at tt so that the slow and fast corners, whose knees sit about 0.1 V apart, keep that range on both sides of one trim voltage. Their gain at the trim, about 1.7 GHz/V, sets the tuning network's noise: each slice's share of it times the noise voltage of its tap and of its 10 kΩ gate resistor. The gate resistor also loads the tank, by roughly R·((Cc + Cs)/Cc)², about 16 kΩ for each slice behind its coupling capacitor, or about 5 % of the tank's loss for the four slices of a node. 10 kΩ puts the gate pole near 40 MHz, above the loop's bandwidth and well below the carrier. The trim at 0.37 V lies near the middle of the span that all three corners share.

**Tank feeds.** The tank model first joined the core's pins straight to the spiral. About 60 µm of 6 µm TopMetal2 a side must run from the tank pins, about 60 µm apart, to a spiral about 150 µm across. At 0.8 pH/µm that is 48 pH, and its resistance with the skin effect at 10 GHz about 0.2 Ω a side. Both are now in the inductor's model as an estimate, with the feeds' mutual coupling left out, which errs toward a lower band. The 96 pH in series with 0.6 nH lowers the frequency by about 7 % at a fixed capacitance, and the bands are centred with them in place. The wiring block keeps only the feeds' 3 fF a side to the substrate.

**Tank load removed.** The 420 Ω rppd across each tank held the amplitude within the row over the old control range, but halved the loaded Q. With the RF varactors it pushed the phase-noise estimate over its limit, and taking it off gained 1.3 dB at tt and 1.5 dB at the fast corner, partly because the held code fell from 18 to 14 (the first change in the list above). The tank now carries no resistive load. With the band bank the varactor covers only about 11 % of range, so the amplitude moves less over the control range than it did over the old 17 % band, but it still grows with the frequency squared through the inductor's series loss.

**Amplitude held over the band by the tail.** With no tank load, the held code let the amplitude grow with the frequency squared over the control range: 0.430 to 0.513 V at tt and 0.432 to 0.521 V at the fast corner, over the row's 0.5 V (tune bench on the extracted core, commit ef44e97). The block tune_tail now adds tail current that falls as vtune rises. A PMOS pair, degenerated by 10 kΩ so that it steers over about 0.8 V of vtune, compares vtune with vlow, a node at 0.40 times vref added to the tap ladder, and its vtune side feeds a diode whose sinks add twice its current to each switching tail and once to each coupling tail. Its bias is one DAC unit, so the term scales with the DAC over the corners. At vtune 0 it adds 118 µA to a switching tail at tt, 78 µA at the slow corner and 162 µA at the fast corner, and it is zero above about 0.9 V (a development DC deck of the block). The lowest codes, at the fast corner, see the largest share, which is where the swing grew most. The pair's sources sit near vdd at the slow corner, so the term fades about 0.2 V earlier there, where the slices' knees also sit lower. The term reaches the tails through the diode node, a time constant under 0.2 ns, and never through the nbias reservoir. With it the amplitude stays within 0.425 to 0.460 V at tt (held code 11, where it was 12), 0.412 to 0.460 V at the slow corner (code 16) and 0.425 to 0.450 V at the fast corner (code 8, where it was 9), and the band margins and gain ratios stay as they were (development runs of the tune bench on the extracted core, tree of commit 1f147af). The system bench at tt holds code 11 with 0.431 V, 7.70 mA and a lag of 90.07 degrees (same tree). The first cut wrote the pair's width as ``{wpair}u``, which ngspice reads as metres, so the pair's gates leaked microamperes from vtune at the fast corner. Widths are now plain numbers with units.

**I/Q error under mismatch with the tuning network.** The first sign-off run of the tuning network gave 7.75 degrees for the I/Q error over the 20 fixed-seed samples (mean plus three sigmas, against at most 5; development run of the whole sign-off on commit ef44e97). The slices and the bank switches are copies by m on one kit line. The kit scales the threshold and mobility offsets with m, but draws the length and width offsets (2 nm and 4 nm sigma) once for the whole line, while in the layout every copy is its own device with its own offsets. Sample 3 gave 5.83 degrees with the shared offsets and 1.65 degrees with every copy written out as its own instance, which took 310 s of CPU against 51 s (development runs). The iq bench is now a command that, in a mismatch run, puts every MOS line with copies on a wrapper (``mos_copies`` in qvco/decks.py) whose length and width offsets have their sigma divided by the square root of the copy count, the spread of the copies' mean. That is the first-order effect of separate instances at the cost of one. With it the row gives 5.81 degrees (the absolute errors' mean 1.9 degrees, sigma 1.3 degrees, lags from 85.6 to 92.9 degrees; ``signoff sim signoff/qvco.toml iq --corner tt`` on commit ef10920). The row was met at 4.82 degrees with the tank load, whose lower Q hid part of the mismatch.

The same 20 seeds were then run with mismatch on one device class alone (development runs of the iq deck, every other device with mm_ok=0). The lag's sigma was:

.. list-table::
   :header-rows: 1

   * - Class
     - Lag sigma, degrees
   * - HBTs of the core
     - 1.54
   * - CML buffers
     - 0.84
   * - varactor slices
     - 0.34
   * - peak detector and its dummy
     - 0.33
   * - rppd and rhigh of the core
     - 0.24
   * - cap_cmim of the core
     - 0.23
   * - tail DAC
     - 0.21
   * - bias block
     - 0.17
   * - band switches
     - 0.17

About 0.17 degrees of each is the tank noise sources, whose steps change with the seed. Turning one class off in a single sample did not give additive shares, because the kit's remaining draws then change, so only these class-alone runs are used. Three attempts were run on the 20 seeds (development runs, same decks): the coupling tail current raised by 25 % and by 50 % gave 5.36 and 4.99 degrees, two input devices a side in each CML buffer instead of four gave 5.65 degrees, and 1.5 kΩ across each tank gave 7.07 degrees, because the held code then leaves a lower swing and the coupling phase moves. None was kept: the larger coupling current meets the row with no margin, needs the DAC redrawn and costs supply current and phase noise, and the other two made the error larger. The row stays open. The core's HBTs set most of it, through their capacitance on the tanks and through the coupling lag, which their base-emitter capacitance sets with the 1.2 kΩ resistors.

**I/Q error split within the core and the buffers.** The class runs above were split further on the same 20 seeds (development runs of the iq deck at code 12 and band 8, every other device with mm_ok=0; ten seeds where marked). The kit gives each npn13G2 an area offset of 10 % sigma whatever its size, so a side of four devices carries 5 %, and the absolute capacitance offset grows with the square root of the device count while the tank's capacitance is fixed by its frequency. More HBT instances on a tank therefore raise its capacitance mismatch. The lag's sigma was 0.92 degrees for the switching HBTs, 0.62 for the coupling HBTs (ten seeds), 0.62 for the four swing clamps, single devices across the tanks (ten seeds), 0.48 for the CML buffers' resistors and 1.06 for their input HBTs (ten seeds). The buffers act directly on the crossings from which the lag is read: a load mismatch or an input offset of a millivolt moves a crossing of a signal that reaches the buffer's base at about a third of the tank's swing.

Four changes were run on the 20 seeds, on the tree with the tail term and the typical trim, code 11 (development runs of the iq deck). With nothing changed the row gives 5.18 degrees (sigma 2.05). Buffer loads drawn 8 µm wide (80 Ω at l = 2.2 µm) give 5.06 degrees and are built. With those loads and every coupling source of the DAC 1.5 times wider, a coupling ratio of 0.75 where it is 0.5, the row gives 3.57 degrees (sigma 1.42), which meets it with the margin of 1 degree. That needs the DAC redrawn with wider coupling units, and its cost in supply current, phase noise and the amplitude step of one code is not yet known, so it is not built. The swing clamps taken out would remove their share, but the system bench at the fast corner then gives a peak collector-emitter voltage of 1.59 V, over the 1.5 V row, so they stay (development run of the system bench at the fast corner, with the clamps removed from the extracted core and the wider buffer loads).

**Band top short at the slow corner.** With the trim at vtune 0.4 V the slices' knees sit about 0.1 V lower at the slow corner than at the fast one (the tap less the slice's Vth), so at the slow corner only 3.6 % of range lay above the trim, against the 4.4 % that 1 % margin at 10.3 GHz needs once the band step is counted; the chosen band had 0.8 % of margin at the top (model bench on the extracted core). Larger slices added only 0.4 % there, because the lower slices have all passed their knees by 0.4 V at the slow corner. Fix: the trim moves to 0.37 V, and the slices are 16, 13, 13 and 26 copies, the top one largest. The model then gives 5.8 and 6.0 % of range below and above the trim at tt, 6.7 and 4.7 % at the slow corner and 4.6 and 7.5 % at the fast corner (same runs).

**Band position without a fixed capacitor.** The first cut of the smaller slices carried a differential cap_cmim across each tank to hold the band's position. On the extracted core each 19 fF of it moved the band by about 2.8 % (0.15 % a femtofarad), and the final slice sizes with the trim at 0.37 V put the typical corner at band 8 with none, so it was taken out (model bench on the extracted core).

**Detector re-centred for the tuning network.** At the new trim point the tank's second-harmonic common mode is 7.0 % of the differential amplitude at tt, at 14.7 degrees against twice the carrier (7.2 % slow, 6.4 % fast), fitted to the system bench's tank waveform from 92 to 100 ns (development runs of the 100 ns system bench on the extracted core, slices as built, before the divider changed). Its phase now lowers the single-ended peaks where the old one raised them, so the detector bench driven with it tripped at 0.446 V at tt and the whole circuit held code 12 with 0.452 V, one LSB high. The upper divider resistor went from l=55u to l=52.2u: the detector bench then trips at 0.398, 0.402 and 0.386 V at tt, slow and fast with l=52.0u (development runs), and about 3 mV higher with l=52.2u.

**Supply pushing read from a step.** The first pushing bench stepped vdd by ±5 % inside one transient and read the frequency a few nanoseconds later. It gave 0.8 to 1.7 GHz/V, because the step reached the slice gates through the coupling capacitors faster than their 10 kΩ resistors and the taps' filters could hold them (a gate pole near 25 MHz), so it measured a transient, not the static pushing (development runs of the pushing bench on the schematic core). The bench now makes three runs, each starting at its own supply, and reads each after the start-up. The datasheet states the static figure, and that ripple above the gate pole moves the frequency by up to about 1.7 GHz/V.

**Layout script failed silently.** With a slice capacitor too wide for its row, the drawing script raised SystemExit, which KLayout's ``-r`` hides: ``make layout`` returned 0 and wrote no quad_core.gds, and the next sign-off run reported only a missing file. The script now prints its message and exits with code 1.

**Via left on an empty strap row.** With a copy count that is not a multiple of four, the last pair of a slice row has a row with no copy, and its Via1 to the gate bus stood on no Metal1 (8 V1.c1 errors). The via is now drawn only where a copy is.

**Repairs checked with broken decks.** In a copy of the tree with a subcircuit line that ngspice cannot resolve added to benches/powerup.sp, ``make powerup`` stopped with exit 2 after the run's error. With the same line in the bias block and the comparator, ``make crossings`` wrote its page with 25 of 25 runs failed and stopped with exit 2.

Simulation
----------

**Timestep collapse at full scale.** In the system, tune and code benches, with gear integration and the tank noise sources in 10 ps steps, ngspice stopped with "timestep too small" in a switching HBT between 9 and 21 ns, while the core ran at full scale in deep saturation. Trapezoidal integration alone did not cure it. Three changes together did: the swing clamps above, noise held in 50 ps steps (fewer breakpoints, with the rms raised for the hold's loss at 10 GHz), and trapezoidal integration at reltol=1e-3. Trapezoidal integration at 1e-3 gave the same frequency as gear at 1e-4 (9.5297 GHz in the core deck) and adds no numerical damping to the tank, and it halves the run time. The margin is thin. The same failure still appeared at 0 °C, 1.32 V, fast MOS, low resistors and fast HBTs, and in the circuit with the coupling into core Q reversed, so a change in the core must be followed by runs at all three corners.

**Timestep collapse on the extracted core.** With the re-centred tank on the extracted core, the system and tune benches at tt stopped with "timestep too small" at 9.8 ns in a switching HBT, during the full-scale start-up (the CI run before this fix). A 14 ns development run of the same deck finished with any one of four changes: gear integration, xmu=0.4, relaxed chgtol and abstol, or rshunt=1e9. The decks now set rshunt=1e9, 1 GΩ from every node to ground, which loads no node of the circuit measurably and leaves the integration as it was.

**Timestep collapse at ss, 1.08 V, 0 °C.** With rshunt=1e9, the system and tune benches at ss MOS, 1.08 V, 0 °C with typical passives and HBTs (the cold_slow crossing) stopped with "timestep too small" at 18.05 ns in the same switching HBT. In development runs of the failing deck to 19 ns, rshunt=1e8, rshunt=1e7 and gmin=1e-10 each got past 18.05 ns, and rshunt=1e9 with itl4=100 did not. Gear integration and xmu=0.4 finished the whole 100 ns run too, but gave held codes of 13 (gear) and 16 (xmu=0.4) on the same deck. Both damp a resonance numerically, xmu=0.4 by several per cent a cycle at 2 ps steps, so neither was taken, and the decks went to rshunt=1e8 (10 nA at 1 V from each node). The power-up run at the slow corner then stopped at 1013.05 ns, 2.35 ns after ``en``, with rshunt=1e9, 1e8 and 1e7, with gmin=1e-10, with abstol=1e-10 and chgtol=1e-13, and with gear integration, always at the same instant and always with a step of 2.5e-24 s. Cause: both failures sit at the end of a falling clock edge, which is also a multiple of the noise sources' 50 ps steps. The two sources set breakpoints a rounding error apart, and ngspice cut the step to nothing between them; the options above only changed whether a given run happened to meet such a pair during the start-up. With the noise steps started 17 ps late, off the 5 ps grid of every other source's corner, the deck that failed at 18.05 ns with rshunt=1e9 ran past it, and the power-up run finished. The same offset in every deck then stopped the core bench at the fast corner with a step of 2.5e-24 s at its final time, 30 ns, where the 2 ps steps no longer met the end exactly; it finished with the noise on the 50 ps grid or with the run 5 ps longer. Fix: each deck sets the noise's start, ``t_noise``. The power-up deck starts it at 17 ps; every bench of CI keeps it at zero, as in the runs that CI has passed, and keeps rshunt=1e8. The margin stays thin, and a deck that stops with a step of 2.5e-24 s should first be read for coinciding breakpoints.

**Timestep collapse a femtosecond before a breakpoint.** With the tuning network on the extracted core, the tune bench's search at the fast corner (band 9) stopped at 10.3 ns with a step of 2.5e-24 s in a switching HBT during the full-scale start-up (a development run of the whole sign-off). The last accepted time was 10.29999895 ns, 1.05 fs before the noise sources' step at 10.3 ns, and no other source has a corner there. ngspice then cut its step to reach that breakpoint, the HBT's iteration failed at a step of about a femtosecond after steps of about 0.9 ps, and every further cut failed too. A 14 ns run of the same deck failed at the same instant again; with ``minbreak=1e-14``, which drops any breakpoint within 10 fs of the time reached, it ran through in 83 s of CPU (development runs on the failing deck). Fix: every transient deck sets minbreak=1e-14. A noise step or clock corner then lands at most 10 fs off, against steps of about 1 ps.

**CI over its CPU budget.** The whole CI run on the extracted core took 17380 s of user CPU (290 CPU-minutes, 50 minutes of wall time on 8 cores) against the budget of 180 CPU-minutes. The bit drivers, the buffers and the extracted wiring had made every whole-circuit nanosecond dearer, and the iq bench, the code bench's five static runs and the tune bench's sweep all simulated the comparator and the interface cells, which hold about three quarters of the MOS devices but do nothing at a held code. Fix, with no sample or corner cut: the benches at a held code (iq, the code bench's static runs and the tune bench's sweep) now run ``qvco_analog``, the oscillator with its detector and buffers, with the code put straight onto the DAC bits at enable; the code and tune benches stop their search at 73 ns, just after the code is held at 70.5 ns; the static runs last 16 ns and the sweep's points 13 ns, read over their last 5 ns, and the iq bench 20 ns, read from 12 ns. The detector bench moved from gear integration at reltol=1e-4 to trapezoidal at 1e-3, which gave the same trip (0.39616 V against 0.39617 V) in 31 s of CPU against 48 s; the dac bench stays on gear, since its settling figure moved from 19.1 ns to 23.6 ns under the same change. In runs at tt (``signoff sim signoff/qvco.toml BENCH --corner tt --samples 0``, user CPU) the iq bench went from 74 s to 27 s, the code bench from 564 s to 261 s and the tune bench from 464 s to 267 s. Their figures moved by less than 1 mV and 0.3 MHz (held code 11, error 0 LSB, band 9.176 to 10.940 GHz), and the I/Q error from 0.019 to 0.029 degrees.

**First planted fault crashed.** The first fault reversed the coupling into core Q. The cores then start in the other sequence, and ngspice stopped at 17.5 ns with the same timestep failure, which the fault check cannot count as a catch. The planted fault now swaps the Q buffer's outputs, a wiring slip that reverses the sequence at the outputs while the cores run as in the nominal circuit.

Tail DAC and bias
-----------------

**Slow bit edges.** One sg13g2_and2_1 drove each bit, so bit 4 (384 µm of switch gate) rose in 3.6 ns at the slow corner. Each bit now has an and-gate, a pre-driver and kit buffers sized to its gate, at a fanout of about 3 per stage. The system bench gives a bit skew of 0.018 ns and slowest edge of 0.095 ns at tt, and 0.017 ns and 0.046 ns at ff, 1.32 V, 0 °C (schematic core, drawn DAC). The extra cells cost about 12 % of the whole-circuit CPU time.

**Buffer saturation after AC coupling.** The first AC-coupled buffer (47 fF coupling, bases 50 mV below vdd, 150 Ω loads) still forward-biased the input pair's base-collector junction by 0.72 V in the system bench at tt. The 240 µm tail device puts about 0.2 pF on the emitters, which follow the higher base at twice the carrier, so the conducting device carries current peaks of about twice the tail current just when its collector is lowest. A buffer-only development deck reproduced 0.68 V. Fix: coupling of about 0.35 of the swing (3 µm cmim), bases about 80 mV below vdd and 80 Ω loads. The system bench gives 0.30 V at tt and at ff, 1.08 V, 85 °C.


**Trial steps kicked nbias.** In the dac bench, the first DAC sizing (L = 0.5 µm at W/L 24, 15 pF of reservoir) moved nbias by 3.1 % when a trial switched units, because each switched unit moves its drain between ground and the tail and couples that charge onto the shared gates. Fix: L = 0.3 µm at W/L 13 and a 59 pF reservoir, which hold the step to 0.41 % at tt and 0.70 % at the fast corner.

**Settling hidden by the wrong reference.** The first DAC bench took the current 5 ns after a step as its final value and showed 2 ns of settling. The nbias disturbance recovers with C/gm of about 50 ns, so the bench now measures against each code's static current. A step that turns units off is still 1.2 to 2.1 % low after one 5 ns trial, about 0.3 LSB of amplitude.

**Power-up time.** A development deck of the bias block at the slow corner, with vdd and vref ramped together in 10 ns, brings nbias within 1 % of its final value 0.51 µs after the supply is valid (0.41 µs at tt). The 59 pF reservoir sets this, about 60 ns for each of its eight plates. The port table therefore asks for 1 µs between valid supplies and ``en``. The whole circuit was then run from the ramp (``make powerup`` on commit a10cab7: slow corner, extracted core, vdd and vref valid at 10 ns, ``en`` at 1010.7 ns). Just before ``en``, nbias is 0.56682 V, against 0.56683 V in a development operating-point run of the same deck with the supplies held. The search that follows holds code 15 and settles in 37.03 ns, with an amplitude of 0.407 V, a lag of 89.97 degrees, 6.31 mA and a peak collector-emitter voltage of 1.365 V, the figures of the slow system bench, which starts from the operating point. Before ``en`` the circuit draws 2.42 mA. That run predates the tank load and the tuning network.

**Varactor taps slow at the cold corner.** The tap filters (240 kΩ of rhigh and 10 pF a tap, 2.4 µs at 27 °C) first set the wait before ``en`` at 15 µs. In the power-up run with ``en`` 15 µs after the supplies (``make powerup`` on commit ef44e97, slow corner), tap 1 was 0.467 V and tap 4 0.910 V at ``en``, against 0.548 V and 1.000 V in an operating-point run of the same circuit. At wcs and 0 °C the rhigh filters are about twice their 27 °C value: a development deck of the bias block alone, with 2 pF on each tap for its gates, reaches 92 % of tap 1 at 15 µs, a time constant of about 6 µs, and in the whole circuit it is about 8 µs. The trim in that run was still that of the settled system bench (code 16 and 0.407 V against code 16 and 0.405 V, settled in 45.6 ns), but the frequency was 9.955 GHz against 9.917 GHz and would drift down by 0.4 % as the taps settle. The port table now asks for 45 µs between valid supplies and ``en``, and the power-up deck raises ``en`` there. That run (``make powerup`` on commit 93e02c4) did not finish within the bench's 120-minute limit, so the 45 µs rests on the bias block's settling above and is not yet checked on the whole circuit.

**Amplitude follows the supply after the trim.** The drift bench trims at 0 °C and 1.08 V, holds code and band, and reads both tanks at 85 °C and 1.32 V, and the reverse. Before the tail term it gave 0.480 V at tt, 0.497 V at the slow corner and 0.508 V at the fast corner after the rising move (drift bench on the extracted core, branch commit 4a38190). Held runs at the fast corner (band 10, code 10) gave 0.444 V at the trim's own conditions, 0.437 V with only the temperature moved and 0.523 V with only vdd moved, so the supply is the cause, about +20 % of amplitude for the +22 % step (development runs). vbase sits at vdd less 40 mV, so the tail node follows vdd one to one, and the l = 0.3 µm DAC sources have an Id/gds of only 1.1 to 1.5 V, so their current rises with the tail. A cascode does not fit, because at the slow corner, 0 °C and 1.08 V the tail has only about 45 mV above the source's knee. With the tail term the rising move gives 0.512, 0.521 and 0.487 V (development runs of the drift bench, tree of commit 1f147af with the later benches): the pair's sources run close to vdd at 1.08 V, so the term is weak at the trim and adds current after the move, while the lower held code at the fast corner helps there. The falling move gives 0.336 to 0.364 V. The row is open. The fix is a unit current that does not follow the tail voltage (vbase referred to vref, or nbias set by a replica at the tail's own drain voltage) and a tail term that keeps its headroom at 1.08 V.

**Overrides of temperature and supply read from the log.** The drift bench gives each run a copy of the sign-off header that ends in ``.temp`` and ``.param vdd=``, since ngspice keeps the last definition of each. A first version also put a ``.meas`` of the supply node in that copy. In a batch run with a control block the deck then ran its transient twice, and the ``.meas`` printed "Error: no such vector" when ``.save`` left the node out, which the decks' log check reads as a failed run. The bench now reads the temperature from ngspice's "Doing analysis at TEMP" line and vdd from the supply node in the initial transient solution.

**Held runs read about 1 % high.** Enable lifts nbias by about 1.2 mV at the fast corner, and the reservoir brings it back with a time constant of the order of 100 ns. In a 60 ns development run of the fast rising move the amplitude fell from 0.5087 V near 10 ns to 0.5057 V at 58 ns. Every 16 ns held run, those of the code bench included, therefore reads slightly above its settled value. The drift bench asks the two halves of its reading window to agree within 0.5 %, and they agree within 0.08 % in every run.

**Mirror length mismatch.** A bias mirror left at L = 0.5 µm, after the DAC moved to L = 0.3 µm, tripled the detector bias current and pulled vbase down by more than 100 mV. Fix: the mirror takes the DAC's channel length.

Logic and cosimulation
----------------------

**Unknown outputs before the first clock.** In a development deck that ran amp_cal through d_cosim against a stand-in comparator, Icarus raises no falling edge for an ``en`` that is low from time zero, so the registers stayed unknown until the first clock edge and the DAC read code 0 for 5 ns. Fix: the outputs are also forced from ``en`` directly, so they are known whenever ``en`` is low.

**Double clock edges.** An adc_bridge with separate low and high thresholds passes an unknown state between them, and Verilog counts 0, x, 1 on the clock as two rising edges. Fix: both thresholds at vdd/2.

**One nanosecond of output delay.** d_cosim delays its outputs by 1 ns unless told otherwise, on top of the bridges. Fix: ``delay=10p`` on the model.

**Trial timing 0.1 ns late.** The clock buffer, the bridges, the cosimulation and the and-gates add 0.21 ns at tt and 0.29 ns at the slow corner, more than the 0.2 ns from a clock edge to ``en`` in the benches. The MSB trial therefore reaches the DAC 15.01 ns after ``en`` (15.09 ns slow) and the held code 65.01 to 65.03 ns after it, against 15 ns and 65 ns in the architecture's table. The 80 ns settling limit keeps its margin.

**Flow report with repeated keys.** A test of the flow bench's reader asked that a repeated key in a JSON report fail, and the reader was changed to reject any repeat. The flow's own final report repeats its power and area keys, once for each corner and fill state, so the whole CI run of commit ccbf31b stopped the flow bench after a clean flow. Fix: the reader rejects a repeat only of the keys that it reads (the two worst slacks and the router's violation count), and the test case of the final report now carries the repeated power and area keys. The whole CI run of commit 53ae2cc, with the corrected reader, printed the same slacks (0.331 and 0.955 ns of setup, 0.246 and 0.075 ns of hold) and gave every other figure of the datasheet of that time unchanged.

Detector and comparator
-----------------------

**Drains pulled negative.** In development decks of the comparator, with a 1 µm-long input pair, the charge split of the kit's MOS model pulled the floating drains to -0.6 V at evaluation and cost about 0.3 ns. A wider, shorter pair halved the channel charge.

**Comparator memory.** A NOR SR latch loaded the latch nodes differently with the held state, so decisions near the threshold alternated every cycle. Inverters now buffer the latch nodes into a NAND latch.

**Kickback onto the hold node.** The input pair's channel charge, about 50 fC a cycle, lifted the undriven hold node by 0.2 V. Sampling switches and 150 fF capacitors now isolate the pair, with half-size dummy switches against their own charge, and the switches close only after the reset has discharged the tail and drains.

**Offset set by length mismatch.** The kit draws one length offset for a whole instance, so a single 16-finger input device gave 1.5 mV of offset on its own. The input devices are now four instances a side. A development deck of the comparator alone gives an offset sigma of 1.66 mV over 20 seeds, against the 1 mV that the plan assumed. Referred to the tank it is 1.1 %, and the detector's mismatch row is met.

**Slew lost to the sampling capacitor.** On the detector bench, connecting the comparator's sampling capacitor to vpk cut the discharge slew to 0.037 V/ns. The detector's own hold capacitor was cut to 31 fF, which restores 0.056 V/ns.

**Mean-responding detector.** A peak detector follows the tank's second-harmonic common mode: on the detector bench at tt the present detector trips between 0.353 and 0.427 V as the common mode goes from 0 to 14 % of the amplitude at two phases 90 degrees apart (development runs). A mean-responding full-wave detector was built in development: two followers a side on one emitter node, loaded by an rppd of about 250 µA and averaged through 2.6 kΩ into 96 fF, against a replica of four followers at the conducting side's current density. Because the emitter follows the larger of the two tank nodes, the second harmonic averages out of its mean, and the same sweep gave 0.395 to 0.403 V. It loads each tank node with 11.3 fF against 15.5 fF. An MOS sink for that current put 30 to 40 fF on the emitter, and its lag moved the trip more than the resistor does. The detector was not built into the circuit, for three reasons found in development runs of the detector and code benches on the extracted core. Its gain is only 0.26 V per volt of amplitude against 0.33 for the peak detector, and its output sits at 0.19 V, where the comparator's offset sigma is 2.07 mV against 1.70 mV at 0.27 V, so the trip over 20 seeds at tt spans 0.367 to 0.432 V and misses detector_trip_mismatch. The pair of detectors draws about 1.5 mA at tt and 2.1 mA at the fast corner, against 0.14 mA. In the whole circuit, before the tail term, the held code stayed one LSB high at tt, where the tank's mean-to-peak ratio during the trial (0.631 against 0.637 for a sine) put the trial for code 11 just under the trip, and at the fast corner the held code came out one LSB low after the large step from code 16, for a reason not yet found. A load of constant current at 0.2 V, or higher follower bases, would recover the gain and the comparator's input level, and is the next attempt.

Crossings
---------

``make crossings`` runs the dac, detector, iq, system and tune benches once at each of five crossings with ``signoff sim benches/offline.toml BENCH --corner CROSSING --samples 0``, with the drawn cells extracted, and writes the page Corner crossings from its logs. Its first whole run stopped in the system and tune benches at ss, 1.08 V, 0 °C with typical passives (the timestep note under Simulation). After that fix all 25 runs finished. That run, on commit 632791b, had every system row met at every crossing, and only the amplitude over the control range missed, up to 0.64 V at ff, 1.32 V, 0 °C. The run after the tank load and the trim at 0.75 V (``make crossings`` on commit 962eb21, whose circuits and benches are those of the CI run of commit ccbf31b) finished all 25 runs as well. Every system row is met at every crossing, and the amplitude over the control range now stays within 0.367 to 0.489 V at all five. The band keeps 2.5 % of margin above 10.3 GHz where it is lowest (ff MOS, fast HBTs, wcs passives, 1.32 V, 85 °C: 8.98 to 10.56 GHz) and 2.0 % below 9.7 GHz where it is highest (ss MOS, slow HBTs, bcs passives, 1.08 V, 0 °C: 9.51 to 11.34 GHz). The detector misses at that last crossing. Its bench trips at 0.436 V, 6 mV above the one-LSB window of 0.37 to 0.43 V, because the divider was raised for the new trim point and the bcs resistors move the trip up. The whole circuit there still holds code 26 with 0.446 V after trim. The other crossings trip from 0.386 V to 0.410 V. The peak collector-emitter voltage is highest at ff, 1.32 V, 0 °C with fast HBTs, 1.37 V, and the buffer's base-collector voltage 0.31 V there.

With the tuning network (``make crossings`` on commit ef44e97, with the dac bench run again at every crossing after its bias block was given the tap ports, on commit ef10920), all 25 runs finished. Every system row is met at every crossing: settling 35.8 to 55.7 ns, amplitude 0.400 to 0.469 V, held codes 9 to 14, lags 90.05 to 90.08 degrees and a peak collector-emitter voltage of at most 1.354 V. The detector bench trips from 0.373 V (ff MOS, HBTs bcs, wcs passives, 1.32 V, 85 °C) to 0.426 V (ss MOS, HBTs wcs, bcs passives, 1.08 V, 0 °C), inside 0.37 to 0.43 V at all five, where the last of these tripped at 0.436 V before. The chosen bands and their margins below 9.7 GHz and above 10.3 GHz are in the datasheet's band table. At ss MOS, HBTs wcs, bcs passives, 1.08 V, 0 °C the band reaches only 0.89 % above 10.3 GHz, because the slow MOS put the slices' knees high and the bcs capacitors push the whole band up, so the search takes band 13, whose trim frequency lies nearest 10 GHz but leaves little range above it. It is open in the pending list. With no tank load the amplitude over the control range reaches 0.526 V at ff, 1.32 V, 0 °C.

The table below keeps the single runs made before ``make crossings`` ran whole, with their failures.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Crossing
     - Bench
     - Figures
   * - ff, 1.32 V, 0 °C, bcs
     - system
     - Finished (it stopped at 12.5 ns in the first landing). Settle 45.8 ns, 0.431 V, code 9, lag 90.00 degrees, peak Vce 1.40 V, buffer base-collector 0.46 V. This run used the first AC-coupled buffer values (3.5 µm coupling, 100 Ω loads), which is why the buffer values were cut again, and the tank before re-centring.
   * - ff, 1.08 V, 85 °C, bcs
     - system
     - Settle 46.1 ns, 0.413 V, code 9, lag 89.97 degrees, peak Vce 1.31 V, buffer base-collector 0.30 V, bit skew 0.029 ns, slowest bit edge 0.095 ns (re-centred tank).
   * - ff, 1.08 V, 85 °C, bcs
     - tune
     - Before re-centring: stopped with a timestep failure at 10.8 ns in a switching HBT. After: 9.41 to 11.39 GHz, amplitude 0.37 to 0.58 V.
   * - ff MOS, HBTs bcs, res and cap wcs, 1.32 V, 85 °C
     - tune
     - Before re-centring 8.95 to 10.33 GHz, after 8.93 to 10.48 GHz (1.8 % above 10.3 GHz), amplitude 0.37 to 0.53 V.
   * - ss MOS, HBTs wcs, res and cap bcs, 1.08 V, 0 °C
     - tune
     - Before re-centring 9.48 to 11.13 GHz, after 9.45 to 11.29 GHz (2.6 % below 9.7 GHz), amplitude 0.36 to 0.53 V.
   * - ss, 1.08 V, 0 °C, typical passives
     - tune
     - Before re-centring 9.26 to 10.78 GHz, amplitude 0.33 to 0.47 V.
   * - ff, 1.32 V, 0 °C, bcs
     - tune
     - Before re-centring 9.45 to 11.16 GHz, amplitude 0.45 to 0.63 V.

Model
-----

**Tanh fit against an inversion-mode varactor.** The varactor's curve has a sharp knee where the channel forms and a slow saturation above it, which C = Cm0 + Cm1·tanh((V − Vm0)/Vm1) cannot follow. The worst residual of the fit over 16, 32 and 64 fingers is 8 % (model bench at tt), the model gives the same frequency at vtune 0 and 0.3 V, and it runs 0.2 % to 1.3 % below the transistors at tt. The fit is kept as the specification asks, and model.freq_error_pct is judged on it.

**Series loop with a resistive tank load.** L and C come from the tank's loop impedance in series with the inductor, with the tails off. With the tank load in place, the low parallel resistance bends imag(Z), so the extracted L fell from 0.595 nH to 0.577 nH and C rose from 293 fF to 309 fF at tt, although neither element changed. Their product, and with it the frequency, moved by 0.1 %. The model's frequency error at tt went from 1.26 % to 0.97 % (whole CI run of commit ccbf31b).

**Noise factor at the balanced point.** The noise factor comes from .noise with every tank node held at vdd through 10 mΩ, so the pairs sit at their balanced operating point with the tails on. It is 11.6 to 13.5 before the tank load and 12.5 to 12.8 after it at tt. Cyclostationary noise, the tail noise that switching folds onto the carrier, and flicker noise were not in it. The figure is still printed as ``pn_balanced_1mhz_dbc``, beside the estimate along the cycle below.

**Planted model fault moved under its row.** The first planted fault for a model figure was a slipped decimal point in the detector's upper divider resistor, which leaves the search at code 31. Before the tank load it moved model.freq_error_pct at tt to 3.41 %. With the load the full-scale swing at tt is 0.71 V instead of 0.96 V, and the same slip gave 1.97 %, inside the row's 2 %, so it no longer failed. It was replaced by the tank load's resistor typed with l=1u, which gives -94.3, -93.7 and -94.6 dBc/Hz at tt, slow and fast against -95 (model bench on a patched copy).

**Phase noise along the cycle.** The model now runs .noise of the core at 24 evenly spaced points of one steady-state period of the trim, with the tank nodes held at their levels through 10 mΩ and every AC-coupled net (slice gates, switching bases, lag nodes, coupling bases, band nodes, detector and buffer bases) fed its level through 1 H, which holds DC and is open at the carrier and the offsets. Each device group's noise current at each point is weighted by the tank's impulse sensitivity, 2·sin²θ for a swing A·cos θ, so that a source constant over the cycle gives back its stationary density. The balanced point put every pair at full gain for the whole cycle, yet the estimate along the cycle is only 0.3 to 0.6 dB better (model bench on the extracted core, branch commit d960f8d, before the tail term): the switching pairs are linear for only about 20 degrees around each crossing, but their conducting device still passes noise into the tank at the peaks, because the tail node's capacitance grounds its emitter at 10 GHz. The 1.2 kΩ lag resistors, nearly as large a term, are barely cyclostationary. The tail's noise, common mode at balance, falls to almost nothing at the crossings. The first cut held only the nets that a capacitor couples to a tank and left the coupling bases, behind the lag resistors, at their DC level, which read a noise factor of 9.79 against 8.69 at tt. The nets that a resistor feeds from a held net are now held too. The first tail steps were read 3.5 ns into 6 ns segments, before the slice gates and AC-coupled bases had settled, and the coupling tail's sensitivity read 42 against 81 MHz/mA at tt. The steps now start at 20 ns, last 10 % of the tail, and are read 5.5 ns in. At 32 against 16 points the total moved by 0.025 dB, and at 24 against 12 by 0.04 to 0.08 dB (development runs, tt).
