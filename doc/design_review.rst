Design review
=============

The plan was reviewed before any circuit was drawn, on the specification, the limits and the architecture alone. Each finding below came with a failing case worked by hand, and the plan was changed before design began. A second reading of the plan added findings 13 and 14, which we checked against the first-cut circuit. No limit was eased for any of them.

Severity is high where the failing case breaks a binding row outright, and medium where it eats the margin or misleads a figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A model that drives M1a from a clean source voltage nulls at c1^3 g3B = g3A. M1a's cubic current returns through the input loop, whose loop gain gm1a Zs is near 1, so only about half of it reaches X. The transistors would then keep a residue as large as at code 0, with pd_gain near 0 dB and a model error of several dB.
     - high
     - M1a's polynomial sits between s and X in the composition and in the model, with both controlling voltages, and M1b's at X. The null then falls near c1^3 g3B = g3A/(1 + gm1a Zs). The match is budgeted on gm1a alone.
     - trim bench at every corner (pd_gain_db at tt); model_agreement once the model exists
   * - 2
     - The noise budget left out the output node and took M1b's channel noise at a quarter. With gm1b of 5 mS, NF reads about 6 dB at tt and 5.3 dB at ss_hot even with M1b off.
     - high
     - gm1a Rs = 1.5, M1b near 1 mS, an itemised F budget, and an output stage change if gain and NF don't close together.
     - noise bench, worst over all codes, at every corner; noise contributions by device in the notes "M2's noise and the pi-network" and "Noise of M1b at the IIP3 peak"
   * - 3
     - DC sweeps of the whole LNA could not reach M1b's gate, which sits behind Cc and its own feed, nor move M1a along its RF path, where v(X) is 2 to 3 times v(s). The fitted g1 and g3 were off by 20 to 30%.
     - high
     - vpd is a DC-only port of the core. One trim deck holds the inductors with their rail ends on 0 V bench sources and a switched forcing source on vpd. M1a is fitted over a grid of source and drain voltages.
     - trim bench logs; fit tests on known device curves
   * - 4
     - At -20 dBm, X swings about 190 mV, so fifth-order terms reach 4 to 11% of M1b's cubic and a local derivative misleads.
     - medium
     - Coefficients come from least-squares fits over the test's swing.
     - fit tests; model_agreement once the model exists
   * - 5
     - M1b's gate follows X only through the Cc and Cg divider, and the Cc-Rg feed is a high-pass at the 100 MHz difference tone.
     - high
     - Cc at least 20 Cg and Rg (Cc + Cg) at least 8 ns. The AC runs give the gate transfer at each code and frequency.
     - pd_aux sizing comments; trim bench AC log
   * - 6
     - A wide mixer pair at low overdrive switched fully on the two-tone peak at out, and its gate C(V) capped IIP3 near 0 dBm.
     - high
     - A source-degenerated 8 um pair at 0.75 V gate bias, as the mixer load of every bench.
     - benches/mixer_load.sp in every bench that drives out
   * - 7
     - Small-signal rows judged at one code miss a trimmed part at the top of the window, which loses about 1.1 dB of gain and 0.3 dB of NF.
     - medium
     - The sparam and noise benches run every code and print the worst.
     - sparam and noise benches
   * - 8
     - A DAC step of a third of the 1-dB peak width was three times tighter than needed and shrank the window.
     - medium
     - The step is at most the full 1-dB width, and the window is sized from the corner and mismatch spread.
     - IIP3 against code at every corner (make target, recorded in the runs folder)
   * - 9
     - An inductor model whose series loss also carried DC dropped 0.11 V across Ld and halved M2's current.
     - high
     - Inductors carry 0.5 ohm per nH at DC with a parallel loss for Q = 10 at 7.25 GHz. A bias replica carries any drop above 10 mV.
     - circuits/inductor.sp; power and sparam benches
   * - 10
     - The gain formula left out 2/(Rs + Zin), the drain-load term of Zin, the coupling divider and Lo's loss, leaving 11.8 dB at 6 GHz at ss_hot.
     - medium
     - Gain is budgeted as 2 share Zout/(Rs + Zin) with the divider.
     - sparam bench at every corner
   * - 11
     - The 1.5 dB model agreement had no margin, with M2, gds and the load's nonlinear charge left out.
     - medium
     - M2's polynomial and the load's q(v) go into the composition and the model, and the model error is budgeted to 1 dB.
     - model_agreement once the model exists
   * - 12
     - The CPU budget undercounted the faults, each of which reruns its row at every corner.
     - medium
     - The code-0 two-tone runs at tt only, and each fault aims at the shortest bench that catches it.
     - CI time of each landing
   * - 13
     - Wire loads deleted from the core once it is drawn would leave the schematic IIP3 rows, which the specification binds on schematic transistors with wire loads, on ideal wires. X's wiring sets the size and phase of c1, so the trim code would suit the wrong circuit.
     - high
     - The wire-load estimates sat in their own subcircuit outside the core until the core was drawn. Since then every deck, the two-tone, trim and mismatch decks included, simulates the extraction, which carries the wiring, and the estimates are gone (row 23).
     - the trim and mismatch benches on the extraction; the c1 run in the runs behind the second review's cases, recorded before the core was drawn (leaving the estimates out moved c1's phase from 7.5 to 13.3 degrees at tt)
   * - 14
     - The noise budget assumed R_out share^2 of 700 ohm while the gain budget implied 268 ohm. With 700 ohm the gain is 24 dB and the two-tone peak at out reaches 1.04 V, which takes M2 out of saturation at 1.08 V. With 268 ohm the output noise term grows to 0.52 and NF to 4.8 dB before any corner loss.
     - high
     - One output load for gain, noise and swing, with M2's headroom and the mixer load checked at the resulting peak. Ro of 350 ohm gives 16.9 to 17.5 dB of gain, NF of 4.9 dB at ss_hot and a two-tone peak of 0.54 V at out.
     - sparam, noise and trim benches; the peak run in the runs behind the second review's cases (M2 keeps 0.34 V over Vdsat at ss_hot)

Findings from the first cut
---------------------------

Three assumptions of the plan failed in simulation of the first cut. Each changed the design, and the design notes named in the last column hold the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - M1b in weak inversion adds to the third-order product instead of cancelling it. In the common-gate stage the second-order interaction through the input loop and the output stage make the net product compressive, so the only IIP3 peak lies past M1b's own g3 zero. A 16 um M1b reaches it at 6 mS, which took the NF to 7.4 dB at tt.
     - high
     - M1b is 3.5 um and works past its g3 zero at about 2 mS. The trim window sits above 0.7 V on a replica of one M1b finger with an offset segment.
     - noise bench at every code and corner; trim bench (notes "M1b in weak inversion adds to the third-order product" and "Post-distortion, attempt 2")
   * - 16
     - The gm/ID tables give the intrinsic capacitance only. The plan's 400 um M1a really puts 300 fF at s and 209 fF at x, and the pi-network could not hold the NF at ss_hot.
     - medium
     - M1a is 300 um at 3 mA, sized from node admittances of the device alone.
     - noise bench at ss_hot (note "Capacitance of the common-gate device")
   * - 17
     - A composition without the output node's distortion picked code 7 at tt, where the transistors favour code 15, and read 3.75 dB of improvement instead of 6.5 dB. M2's current over its drain voltage and the charge at out make the output stage's product.
     - high
     - M2 is fitted over its source and drain, and the charge at out (M2's drain and the mixer's input) enters the composition.
     - trim bench at every corner (note "Post-distortion, attempt 3")

Findings of the review of the first cut
---------------------------------------

The first cut met every row on the schematic. Its review worked seven cases through the design as it would be drawn. Each changed the design or the benches before the core was signed off extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - NF had no room for the layout. Described as the extraction simulates them (one device a finger, pre_layout=0, the drawn diffusion areas), M1a, M1b and M2 took the noise bench to 5.18 dB at ss_hot, and the first drawn core read 5.15 dB there. M1b alone cost about 0.6 dB at its lowest useful bias.
     - high
     - M1b is two 1.25 um fingers, M2 carries 5.1 mA instead of 3.5 mA, and Ro is 280 ohm so that M1b peaks lower. The schematic describes every RF device finger by finger with the kit's m.
     - noise bench at every corner on the extraction (notes "Noise figure of the finger-by-finger description" and "Trim window on the extracted core")
   * - 19
     - The trim did not trim. The transistors' best code was 15, the window's top, at every corner, and the idac source could not lift the top to M1b's peak at 1.08 V.
     - high
     - Less swing at out (Ro 280 ohm) moves the peak down by 55 to 60 mV. M1b's twin is the replica, and the step is 12.9 mV at tt, so the peak lies at codes 6 to 11 at the four corners.
     - make target for IIP3 against code at every corner (doc/runs), trim bench at every corner, mismatch bench (picked code of each sample)
   * - 20
     - The beta multiplier starts by itself (loop gain about 4 near zero current), so the start-up fault leaves every row unchanged.
     - medium
     - The fault stays planted and is listed as a miss. A second circuit fault, M2's gate decoupling returned to y, is caught by the gain row.
     - faults check of noolin.toml
   * - 21
     - rfmode=1 on one instance with many fingers multiplies the kit's 40-ohm gate term by the finger count, which put about 3 kOhm on M1a's gate and read NF 9.7 dB.
     - medium
     - rfmode=1 is set only on single-finger devices (ng=1 with the kit's m), as the extraction writes them.
     - circuits/cg_stage.sp, pd_aux.sp and folded_cascode.sp; noise bench on the extraction
   * - 22
     - Once the layout key is set, a fault that edits circuits/ alone no longer reaches the simulation, and cc_to_vdd read pd_gain near 6.5 dB.
     - high
     - Every circuit fault patches layout/noolin_core.py as well and remakes the GDS in its build step.
     - faults check of noolin.toml
   * - 23
     - The trim search found M1a, M1b and M2 by instance name and probed their currents, which the flat extraction renumbers, and it required the wire-load instance.
     - high
     - The search reads nets by name in either spelling (xcore.xpd.gate or xcore.xpd_gate) and device currents at its own return sources. The wire-load estimates left the macro when the layout key was set.
     - trim and mismatch benches on the extraction; tests of the net names and the current tables
   * - 24
     - The kit's LU.b flags an N+ area only when no part of it comes within 20 um of a tie, so a tie dropped beside M1a could pass the kit's DRC.
     - high
     - layout/rules.py holds every part of an N+ area to 20 um, and the layout fault is caught by it.
     - make check (layout/rules.py on the drawn core); the layout fault of noolin_core.toml
   * - 25
     - The transistor two-tone ran the corner's gear integration at 2 ps steps, which leaves a spurious third-order product on the extraction. Code 0 read 7.90 dBm at tt against 11.35 dBm under the trapezoidal rule and 11.40 dBm under gear at 1 ps, so pd_gain read 6.8 dB where the circuit gives 3.4 dB.
     - high
     - The trim bench's two-tones, of the transistors and of the model, run the trapezoidal rule at 2 ps. The recorded IIP3 against code was run again.
     - trim bench at every corner (note "Integration method of the two-tone on the extraction")
   * - 26
     - With the integration fixed, the post-distortion improvement at tt was 3.4 dB against 5 dB. M1b's product cancels M2's, while M1a's lies nearly at right angles to both and stays.
     - high
     - L2 goes from 1.0 to 1.1 nH, which turns x so that the improvement reads 4.63 dB and the model's error at tt falls to 0.56 dB. Row pd_improvement stays open with three recorded attempts and its best figure.
     - trim bench at tt (note "Post-distortion improvement after the integration fix"); signoff/pending
   * - 27
     - The model's polynomials hold only over the swing that they were fitted on. At code 1 at tt its operating point settled with s at -0.75 V, and the two-tone then stopped.
     - medium
     - Each model card sets .nodeset at the characterised operating point, each polynomial's controlling voltages stay inside their fit window, and the two-tone holds the model's operating point at s and x to 1 mV of the search's.
     - trim and mismatch benches; test of the operating-point check
   * - 28
     - The model first moved the gates by ddt() of the port voltages as well. Raised to powers in the devices, those terms stalled the trapezoidal rule at ss_cold, code 1, with "timestep too small".
     - medium
     - The gates follow the ports by real ratios. At 7.25 GHz their phase against the ports is under half a degree, and the network takes the rest, so the model stays exact at 7.25 GHz.
     - trim bench at ss_cold; test that the network and the devices add up to the measured admittance

Findings of the review of the drawn core
----------------------------------------

The core signed off extracted with row pd_improvement open at 4.63 dB. A reading of the records and notes found four faults, which changed the RF path, the model and the trim search. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - M1b's product lay 31 degrees off the opposite of the total product at code 0 (M1a 114 uV at 4 degrees and M2 193 uV at 109 degrees make about 197 uV at 75 degrees, M1b gave 89 uV at -74 degrees). That bounds the improvement near 2.9 dB at -35 dBm, and pd_improvement read 4.63 dB at tt.
     - high
     - Lo sets the phase of the swing at out, which M2's product follows, so it turns the total at code 0 without moving M1b's share. Lo is 6 nH with the narrower M1b of finding 30, and the search keeps the best of its code and the codes beside it. A phase section in M1b's gate feed cannot help, because the two sides of the total lie 31 degrees apart while M1b's share is the same on both.
     - trim bench at tt (pd_gain_db); power sweep at -35 dBm; notes "Post-distortion and the output tank" and "Phase section in M1b's gate feed"
   * - 30
     - NF read 4.89 dB at ss_hot against 5.0 dB, over the 4.7 dB that the plan budgets, and every lever on the post-distortion costs NF. M1b at the window's top costs 0.42 of F - 1 at 8.5 GHz, half of it through the load that it puts on x.
     - high
     - M1b's share paid. M1b is two 1.0 um fingers instead of 1.25 um, MN3 raises M2's current from 5.1 to 6.1 mA, and Ls is 2.1 nH. Inductors, Ro or MN3 alone did not reach 4.7 dB.
     - noise bench at every corner; note "Noise figure against the plan's budget"
   * - 31
     - The trim window ends at the slow, cold corner. The transistors' best code was 13 there and the search picked 14, and with about 1.4 codes of sigma a 3-sigma part needs a code above 15. The mismatch bench runs at tt only, so nothing showed it.
     - medium
     - A mismatch run at ss_cold with 30 fixed seeds is a recorded make target. A wider DAC step places the corners' peaks within codes 2 to 12 but not ss_cold's mismatch spread within MP4's headroom at 1.08 V, and its search deck hung under KLU at ss_cold, so the window was not moved. The slow corners' peaks are flat within 0.4 dB over codes 12 to 15. Open in signoff/pending.
     - make iip3-sweep, make crossings and make mismatch-ss-cold (recorded); notes "Trim window at the slow, cold corner" and "Trim search hang under KLU at ss_cold"
   * - 32
     - The model read high where the cancellation is deep (2.03 dB at L2 of 1.15 nH), over model_agreement, so a deeper design on that model fails CI. The search also gave away up to 0.43 dB by ranking codes on the model alone.
     - high
     - The current that the model missed at 14.5 GHz lay at x, from charges that it held fixed (M1a's drain charge falls about 340 fF/V over the level of s). The model carries the charges at s, x, y and out from AC networks at levels of each port. M2's transadmittance is real to within 7 fF at 14.4 GHz, so no internal delay node was added. The search confirms its code's neighbours on the transistors and keeps the best.
     - trim bench at every corner (model_error_db at the kept code); make crossings; tests of the charge fit and of the kept code; note "Charges of the core missing from the model"

Findings of the review of the power-down plan
---------------------------------------------

The plan gained a power-down pin for a receiver that listens in frames. A reading of the plan against the landed run times and the kit's leakage found two faults, which shaped the wake bench. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 33
     - A wake bench that resolves the 7.25 GHz tone over the whole microsecond costs 50 to 110 CPU minutes on the extraction (a 12 ns two-tone takes about 65 s). Four corners and the reruns of the faults would take 7 to 14 CPU hours.
     - high
     - The edge runs without a tone at 2 ns steps. The wake time is read from vb1, vb2, the idac gate and vpd against bands that each move the gain by a quarter dB, found at each corner from a probe current and two .ac runs. A 40-period tone window at 1 us, at 4 ps steps, confirms the gain against the settled .ac gain. The whole envelope of a tone through the wake-up is a recorded make target.
     - wake bench at every corner (wake_time, wake_gain); CI's wall time; note "Power-down and wake-up"
   * - 34
     - Leakage peaks at fast transistors, 85 C and 1.32 V, which no signed-off corner holds (4 to 7 uA estimated there against about 1 uA at ss_hot). With the string unpowered, MP4's leakage runs into the diode replica and holds vpd near 0.3 V, where M1b mirrors about 1 uA.
     - medium
     - The off-current row also runs at fast, 85 C and 1.32 V, and vpd is clamped to VSS while en is low. Without the clamp the schematic held vpd at 0.13 V there and drew 72 nA more, less than estimated, and the case reads 5.99 uA with it.
     - rows off_current and off_current_fast_hot of the wake bench

Findings of the review of the single-ended macro and of the differential plan
-----------------------------------------------------------------------------

A review of the single-ended macro as landed found four faults in what it shows, and a review of the plan of the differential version with a gain step found six in the plan. The differential was built on the plan as changed by them. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 35
     - The datasheet gives IIP3 at 7.25 GHz only, while a UWB pulse fills 6.0 to 8.5 GHz, and the post-distortion is narrow.
     - medium
     - A recorded run gives IIP3 with tones at 6.0, 7.2 and 8.4 GHz (each with its neighbour 100 MHz up), at the default code and at code 0, for both macros at tt and for the single-ended macro at every corner, against the plan's aims of 3 dB at the band's edges.
     - make iip3-band (recorded run "IIP3 across the band")
   * - 36
     - With -35 dBm tones the products lie near 97 dB below the tones, and the extraction's two-tone at 2 ps steps read the improvement at code 7 as 4.2 dB where 0.5 ps steps read 3.3 dB.
     - medium
     - The -35 dBm two-tones run at 2, 1, 0.5 and 0.25 ps until halving the step moves the figure by less than 0.1 dB, and the recorded small-tone figures are replaced by the converged ones. The differential's two-tone bench runs at 1 ps, since 2 ps read its code 0 1.4 dB low.
     - make iip3-band; note "The differential two-tone's time step"
   * - 37
     - The trim window runs out at the slow corners (best code 15 at ss_hot and 13 at ss_cold), and the differential shares the DAC.
     - medium
     - The DAC's window is the next work, for both macros. The differential's M1b is sized so that its picks at tt lie at codes 6 and 3, low in the window, where the slow corners' upward shift has room.
     - pending row trim_window; the differential's pick rows at tt
   * - 38
     - CI took 25.6 minutes of 30 on a clean clone and about 150 CPU minutes before the differential's benches, the function bench about 360 s a corner on the extraction.
     - medium
     - The configurations run side by side, and every new bench is timed on its schematic at tt and projected to its extraction.
     - CI's wall time in the README; note "Bench times of the differential"
   * - 39
     - At the same density each side's cubic current is (1 + A)^2 times the single-ended one, so an unchanged M1b can neither reach it inside the shared window nor lie opposite it.
     - high
     - M1b was sized for the pair on its own by transistor two-tones over width, L2 and code. The plan's twice-the-single-ended M1b read worse than code 0 at every code, and 0.85 um with L2 at 3.0 nH a side meets the improvement in both modes.
     - rows iip3_high, iip3_low, pd_improvement_high and pd_improvement_low of the differential; notes "The differential's M1b against the plan's size" and "The differential's product split by device"
   * - 40
     - Uncoupled inductors give the second harmonic and the difference tone each side's single-ended impedance at x and y, so each half keeps its single-ended narrowness.
     - high
     - Ls, Ld and Lo are centre-tapped pairs of the lumped Q = 10 model with k = 0.6, and vb2's decoupling is 5 pF for both halves. The pair's two-tone has not yet been compared with its half circuit's.
     - the differential's two-tone bench; make iip3-band
   * - 41
     - Low gain removes the output stage's product, which M1b cancels, so a cancellation tuned against it leaves M1b adding to M1a's product in low gain.
     - high
     - Each mode has its own code. The split by device shows M1b opposite the output stage in high gain and opposite M1a in low gain, and the low mode's IIP3 lies above the high mode's.
     - rows pd_improvement_low and iip3_low_against_high; pick rows of both modes
   * - 42
     - With the steering switches in the slices' gate return, behind a 2 kOhm pass device, the step is about 1.7 dB instead of 12.
     - medium
     - Each switched line is decoupled at its slices by 1.2 pF, 25 times its gate, with the decoder's drivers behind it. The lines' charges do not cancel on vb2 as the plan expected, and the gain still settles well within 100 ns.
     - rows gain_step_low, gain_step_high and gain_switch; fault gain_lines_swapped; note "Charge of the gain lines on vb2"
   * - 43
     - At the single-ended run times the differential alone would need 131 to 148 CPU minutes before its device count doubles, and CI would pass 120 minutes on a 2-core machine.
     - high
     - Function, gain switch and wake share one cold-start transient, the tone runs only in the windows that are read, and the configurations run side by side. Each bench's CPU time on the schematic is projected to its extraction.
     - note "Bench times of the differential"; CI's wall and CPU time in the README
   * - 44
     - The single-ended model holds M1a's gate at AC ground, so it cannot represent the cross-coupled gate.
     - medium
     - Until the differential model exists, each mode's code comes from transistor two-tones at codes 1 to 10 at tt, and the bench confirms the pick against both neighbours.
     - rows pick_high and pick_low; pending row differential_model

Findings after the sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 45
     - Fast transistors at 85 C and 1.32 V raise M1a's gm, and S11 reads -6.91 dB at 6.0 GHz.
     - high
     - Ls is 2.35 nH, which trims the input's susceptance at 6.0 GHz.
     - rows named fast_hot; note "S11 at fast, hot and high supply"
