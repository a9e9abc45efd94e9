Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand from the kit's model cards and ran no simulation. A second reading of the plan and the specification, also without simulation, found six more cases (S1 to S6). Each finding that held is listed below with its failing case, its severity, the fix and the test or run that covers it. A finding whose cover is not built yet says so, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Without a resistive stabilizer the array's base-collector capacitance (about 0.12 pF) against the coil losses gives K near 0.05 at 5 GHz at every corner, and no lossless match can raise it.
     - serious
     - Shunt feedback (rppd with a MIM block) from collector to base, ballasts bypassed at 5 GHz, sized for K above 1.2 with about 12 dB of gain.
     - Rows rollett_k, rollett_delta and gain at every corner (sparam bench).
   * - R2
     - A PTAT pair of 1 against 8 instances has 5 to 7% sigma in the untrimmed scale s, because the kit draws each HBT's area with 10% sigma, so most 8-sample sets fail the DAC range, LSB or trim rows at slow_cold and fast_hot.
     - serious
     - PTAT pair of many unit instances, DAC re-centred on s from 0.80 to 1.25 with an LSB of at most 1.81% and a carry DNL of at most 0.1 LSB.
     - Rows dac_range, dac_lsb and pretrim_spread at five corners with eight samples each (dac bench).
   * - R3
     - Search and two tones in one transient would run 3 to 5 million timepoints at the 2 ps step, and a 10 ns window does not hold whole periods of 4.95 and 5.05 GHz.
     - serious
     - Two transients, the search at a step of at most 1 ns and the tones at 2 ps, with windows of whole multiples of 20 ns.
     - The driver bench (rows imd3_typical, imd3 and driver_trim) and its CPU time in doc/design_notes.rst.
   * - R4
     - Peak Vce at P1dB reaches 1.56 to 1.63 V before harmonics at fast_cold into a 20 ohm load, because the array self-biases upward under drive.
     - serious
     - Collector load near 17 ohm in the plan, 12 to 14 ohm as built (V2), a 10 GHz short at the collector, and the headroom line taken with the smallest choke drop and the bcs ballast.
     - Row vce_peak at every corner (compression bench). The peak at P1dB + 3 dB at fast_cold, which the row does not cover, is printed by the long run of ``make long-window`` (vce_peak_3db_v in runs/long_window_fast_cold.txt).
   * - R5
     - With 16 cells against 4 replica instances the ratio's 3 sigma is 3.4 to 3.6%, so the trim error sum reaches 5.3 to 6.0% at fast_hot.
     - moderate
     - 8 replica instances of Nx = 1 at the current density of the Nx = 8 cells, and a comparator and sense budget of 0.5%.
     - Row trim at five corners with eight samples each, and row driver_trim.
   * - R6
     - The envelope short at the bases does not act on IMD3 (the ballasts dominate the envelope impedance), and its 80 pF or more puts a pole near 10 MHz inside the bias loop.
     - moderate
     - The claim is withdrawn. The coil's cold end is decoupled for 5 GHz only, and the replica node's compensation is sized for 60 degrees at slow_cold.
     - Row loop_stability at every corner (loops bench). Row model_imd3 compares the memoryless model, whose envelope sees no baseband impedance, with a two-tone transistor run at tt (0.15 dB apart in the model-sweep records), and rows imd3 and imd3_typical hold the transistors at every corner.
   * - R7
     - A fixed half-LSB threshold does not scale with s, so the error window reaches -1.1% at fast_hot.
     - minor
     - The half-LSB cell is derived from the reference and scales with s.
     - Row trim, and the threshold offset that the dac bench prints.
   * - R8
     - With iref open every decision clears its bit, the search ends at code 0 with done high, and a die at s = 1.25 would pass a check of the final current alone.
     - minor
     - A search that went the same way at every decision makes one more comparison at code 0 or 31, and out_of_range rises when it fails. The trim procedure reports out_of_range and judges the final core current against 400 x iref (D6), so a part searched with the pin open fails unless its code-0 current meets the target, in which case it is trimmed right.
     - The transistor-level search with the iref pin open, judged against the 50 uA meant for it, ends at code 0 with out_of_range high and fails at -20% (tests/test_trim.py), and the logic bench's cases with iref missing and 30% high (row logic_bench).
   * - S1
     - The half-LSB cell was added to the sense copy, on the same side as the truncation of the search, so the result lands 0.5 to 1.5 LSB low (code 1 in place of 2 at fast_hot with s = 1.198).
     - serious
     - The half-LSB cell subtracts from the sense copy during comparisons, so the search rounds.
     - Rows trim, driver_trim and trim_rounding, the last of which holds the trimmed replica current within half an LSB plus the comparator's 0.5% of target. The dac bench prints the threshold offset (0.59 to 0.78% of target at tt over eight samples). A cascode holds the sense sources at the rep node's voltage and the sense shares are sized for the kit's finger widening, so the sense copy is within 0.09% of a 25th of the replica current (design notes). trim_rounding holds at every sample at tt, slow_cold and fast_hot, with at least 0.19 LSB left.
   * - S2
     - Rows that the specification asks on the extracted layout (gain, K, Delta, P1dB) are judged on the schematic, so wiring parasitics of the array could take K below 1 unseen.
     - serious
     - The drawn hbt_core gets a configuration of kind analog, and every bench of the driver takes its extracted netlist.
     - signoff/hbt_core.toml (DRC, LVS, extraction, row array_ccb), and the layout key of hbt_core in signoff/motlane.toml, so rows gain, rollett_k, rollett_delta and p1db are judged on the extracted core.
   * - S3
     - The two-tone run starts from reset code 14 and leaves 10 ns of settling, while the bias loop needs up to 0.8 us, so IMD3 could be measured near 24 mA in place of the trimmed 20 mA.
     - serious
     - The stored code is loaded and settled in a coarse-step transient, and the two-tone run starts from its final node voltages. The bench fails if the settled vcc current differs from the searched one, or the choke current before the tones from the settled one, by more than 1% of target.
     - The driver bench, and rows driver_trim and driver_settled at every corner (clean-clone CI run of 2d97034: +1.06% at slow_cold, 0.021% of drift at fast_cold).
   * - S4
     - A user stops clk outside test mode, and a synchronous load would then ignore the stored code.
     - moderate
     - load is sampled on the rising clk edge (one edge with load high stores code_in, and clk may then stop), and while load is high code_in also passes straight to the DAC.
     - The driver bench's settle and two-tone runs apply the code with clk stopped and load high. The logic bench stores four codes on one rising edge with load high, stops clk and checks that each code holds after load falls, and checks that a load pulse without an edge keeps the stored code (row logic_bench).
   * - S5
     - A part at s above 1.239 whose correct code is 0 has every decision cleared, so out_of_range rises and a good part is rejected.
     - moderate
     - When the search ends at code 0 one more comparison is made there, and out_of_range rises only if the current still exceeds iref.
     - trim_sar, and the iref-missing test of the trim procedure (tests/test_trim.py).
   * - S6
     - A PTAT reference stuck at zero current after power-up settles at once to its leakage, so a start-up bench that measures against the final value passes.
     - moderate
     - The start-up bench measures against the normal operating current of the same circuit, code and corner, from an operating point.
     - Row startup at every corner (startup bench).

The first cut of the whole driver was then run outside CI at the crossings, with other seeds, tone levels and rail ramps, and the changed plan was read against the landed netlists. Those findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The match was centred low: \|S21\| peaked at 4.35 GHz at tt and 4.08 GHz at slow_hot, S11 and S22 were -6 to -11 dB at 5.0 GHz, and slow_hot kept 0.9 dB of gain margin before the drawn core's wiring.
     - serious
     - Both networks refitted on 5.0 GHz from the core's admittances, with the gain found in the input match and the feedback while the collector load stays near 14 ohm.
     - Rows gain, rollett_k and rollett_delta at every corner on the extracted core (10.10 dB at slow_hot, K at least 1.47), and the project row gain_peak (4.93 GHz at tt), in the sign-off runs of clean clones of e9f93d4, b92fdef and 2d97034. The sparam bench prints s11_db and s22_db (-8.4 dB and -10.8 dB at tt).
   * - V2
     - Peak Vce at P1dB was 1.567 V at fast_cold before extraction, and a larger collector load for gain would have given 1.598 V.
     - serious
     - The refitted output match presents 12 to 14 ohm at the collector, with the second-harmonic trap kept.
     - Row vce_peak at every corner: 1.41 V at fast_cold with P1dB of +3.5 dBm at slow_hot, extracted core, in the sign-off runs of clean clones of e9f93d4, b92fdef and 2d97034.
   * - V3
     - With vbias up and vcc at 0 V the follower drove the bases to 1.18 V, the vcc pin sank 6.4 mA, and the core overshot to 26.6 mA (1 us ramp) and 71 mA (10 ns ramp) when vcc returned at slow_cold.
     - serious
     - The follower's gate, the base feed and the cascode gate are clamped to ground until vcc is present (C2).
     - Project rows startup_vcc_off (within 10 uA either way, signed, D8) and startup_overshoot (at most 5% of the array's collector current) at every corner, from the startup bench's vcc-off runs and its three rail orders. The slow_cold runs with 10 ns and 1 us ramps are recorded in runs/seq_startup_slow_cold.txt.
   * - C1
     - At code 31 the half-LSB cell, which could only sink from the sense node, left no comparison but a repeat of the fifth decision, so a good part whose right code is 31 was rejected, or a tester iref 30% high would have passed.
     - serious
     - trim_sar raises iref_side from a register at the fifth edge, a second switch steers the half-LSB sink onto the matched iref diode, and the comparator is sampled at the sixth edge.
     - Transistor-level searches at tt (tests/test_trim.py): iref 62.0 uA ends at code 31 with out_of_range low, 63.5 and 65 uA end at code 31 with out_of_range high, and 70 uA and an open iref pin fail the part. At 62.5 uA out_of_range rises although the core is 0.5% from 400 x iref, because the replica reads 0.3% below a 16th of the array, so that check stays in as a strict expected failure and a listed miss (trim_code31_edge in signoff/pending). The dac bench prints the steered sink (steered_offset_pct). The logic bench runs good parts at codes 0 and 31 and parts just beyond each edge around a model of the analog (row logic_bench).
   * - C2
     - Turning off the follower's tail and source did not stop it, because its gate sits on the 60 pF compensation and its drain on vbias, and the cascode gate's bias of about 12.5 uA flowed into a vcc pin at 0 V.
     - serious
     - sg13_hv NMOS clamps held on from vbias by a detector on vcc, and a clamp on the cascode gate. The follower's gate is released through a mirrored clamp that lets go over about 1 us, because an abrupt release overshot by 4 to 11%.
     - As V3. With vcc at 0 V the vcc pin carries under 1 nA, out of the pin, and the array's collector current does not overshoot in any rail order, with 10 ns vcc edges too (startup bench, D8).
   * - C3
     - Capacitance-only extraction hides the ground and emitter wiring, so a one-sided ground strap could move the array against the replica by 0.46% and a long shared emitter return could cost 1.9 dB of gain unseen.
     - serious
     - The replica's ballasts return at the array's current centroid through two TopMetal2 straps over TopMetal1, and the ground plane is fed from the core's edges.
     - The calculations in doc/design_notes.rst on the drawn core: 0.12 mV at most between array and replica (0.08 mV typical), solved on the drawn ground metals by ``make ground-drop`` (runs/ground_drop.txt), and 6.1 pH of shared emitter return (motlane/return_inductance.py), which the RF path carries as .param lreturn=6.1p in every RF bench (D3). The extraction itself carries no resistance or inductance.
   * - C4
     - A settled state cannot be shown inside CI at a 2 ps step, and self-heating and the bias loop might still move during the measuring windows.
     - serious
     - Each large-signal bench compares its two last windows, and one long run compares the short window with the settled state.
     - Project rows compression_settled and driver_settled (at most 0.1% change of the core current and the slow bias nodes between the two last windows). ``make long-window`` records a 300 ns run at P1dB drive at fast_cold in runs/long_window_fast_cold.txt. The first record (1 us) showed the core current of a 20 to 22 ns window 0.18% above its settled value, which the two-window check did not see, so the rerun at P1dB drive now runs 50 ns and reads its last 4 ns, which lie 0.0058% from the settled state (row long_window_settled of signoff/records/long_window.toml).
   * - C5
     - The extraction might not carry Nx, so an array cell could come out as one Nx = 1 device or as eight devices with their own mismatch, and an Nx slip would pass LVS.
     - serious
     - One array cell was drawn and extracted alone before the array.
     - runs/hbt_cell_nx.txt: the single cell extracts as one npn13g2 with nx=8, and the whole core as 16 devices of nx=8 and 8 of nx=1 besides the shorted dummies. LVS compares the emitter count per device.

The signed-off driver was then run outside CI on checks that it had not seen, and the extended plan was read by hand. The findings on the landed design and the fixes made for them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 128 array emitters' centroid lay 76.7 um from the 8 replica emitters' (dx -35.5, dy -68.0 um), because every HBT sat in one corner of a tile repeated by translation, so a linear gradient did not cancel in the trim ratio.
     - serious
     - The quadrants are mirrored about the replica group's centre lines, with the trunks moved into the channel.
     - ``make layout`` reads both centroids from the written GDS (motlane/centroid.py, tests/test_centroid.py): 264.000, 312.000 um for both, 0.000 um apart. It fails on a count other than 128 and 8 or a distance above 1 um.
   * - D2
     - The replica ballast was one rsil of 275.7 um against cells of 33.2 um, whose end resistance does not follow the sheet, so the ratio was 8.03 (tt), 8.06 (slow_hot) and 7.99 (fast_cold).
     - moderate
     - Each replica ballast is eight array-ballast units and each replica base resistor eight cell base resistors in series, in the schematic and the layout, with the ballast-end vias scaled with the current.
     - The trim bench prints replica_ratio, 16 times the replica current over the array's collector current: 0.9937 before and 0.9967 after at tt (extracted core). The mutual heating of the replica group against the mean cell is 0.013 K at 27 C and 0.018 K at 125 C from the drawn positions (design notes).
   * - D3
     - The shared emitter return was in no bench, and could not be, because ngspice joins every node named gnd to ground. 20 pH of it costs 0.64 dB at tt.
     - serious
     - The core's ground port is vee in the schematic, symbol, layout and netlists, the core has ground pins on all four edges, and the return estimated from the drawn plane (6.1 pH, motlane/return_inductance.py) sits between vee and ground in the RF path, so sparam, compression, the driver and the model bench all see it.
     - Rows gain, p1db, rollett_k, imd3 and their design-margin rows with the inductor in place. ``make return-inductance`` records the gain without it, at 6.1 pH and at 12.2 pH (runs/return_inductance.txt: 10.45, 10.31 and 10.17 dB at slow_hot).
   * - D4
     - Stability rested on the coils' loss away from 5 GHz: with the loss set for Q = 15 at 2.3 GHz, fast_cold fell to K 0.80 and \|Delta\| 0.97. The first refit for gain margin fell to K 0.98 at 2.3 GHz at fast_cold with coils of Q = 15 at every frequency, held up only by the return inductance.
     - serious
     - Heavier feedback (about 340 ohm) and a 2.8 ohm cold-end resistor. The sparam bench also drives each port and a probe in series with each coil, and motlane.post puts the coils' loss at Q = 15 at every frequency by compensation.
     - Project rows rollett_k_constant_q and rollett_delta_constant_q at every corner (sparam bench): K at least 1.44 and \|Delta\| at most 0.86 at fast_cold, and K 1.06 there without the return inductance (runs/return_inductance.txt).
   * - D5
     - The drawn core's only row, the collector-base capacitance, sees 0.8 fF of wiring, while the extraction adds 0.65 pF from col and 0.44 pF from base to ground, which cost gain.
     - moderate
     - signoff/hbt_core.toml bounds the extracted capacitance from col and from base to ground, 700 fF and 450 fF from the 0.65 dB that the gain budget allows the wiring at slow_hot.
     - Rows col_ground and base_ground (wiring bench, motlane/extracted_cap.py): 592.0 fF and 301.4 fF on the mirrored core.
   * - D6
     - The edge checks rejected parts that meet 5%: at tt iref 62.5, 63.5 and 65 uA ended at code 31 with the core -0.2%, -1.8% and -4.0% from 400 x iref, and 39 uA at code 0 at +2.6%, all with out_of_range high.
     - moderate
     - The trim procedure judges the final core current against 400 x iref within 5% and reports out_of_range beside it.
     - Transistor-level searches at tt (tests/test_trim.py): 62.5, 63.5, 65 and 39 uA pass the part, and an open iref pin, 70 uA and 35 uA fail it.
   * - D7
     - The trim procedure measured against a fixed 20 mA, so at 60 uA it printed +20.45% for a part at +0.38%.
     - moderate
     - The target is 400 x iref.
     - Unit tests in tests/test_trim.py (24.09 mA at 60 uA reads +0.375%) and the searches of D6.
   * - D8
     - icc_off_ua's window reached onto the vcc ramp and its absolute value hid a current out of the pin, and overshoot_pct took the vcc pin's current, which carries current from vbias.
     - moderate
     - Windows end before the ramp and are signed, the overshoot is taken from the array's collector current through an ammeter at the core's col port, and vcc returns with 10 ns edges.
     - Rows startup_vcc_off (now within 10 uA either way) and startup_overshoot (startup bench), with tests of the measurement in tests/test_measure.py.
   * - D9
     - The listed miss at 62.5 uA was a loose expected failure naming no exception, so any other failure of that test would also have passed.
     - minor
     - Expected failures are strict and name their exception.
     - tests/test_trim.py: the flags of the 62.5 uA search were a strict expected failure (AssertionError) and a listed miss while out_of_range rose there with the replica 0.3% low. Since the single channel has its own gate lines the search ends there with out_of_range low and the test passes (README, Trim), so the mark and the pending row are gone.
   * - D10
     - The schematic said the cells run at the fT plateau, and the design notes' schematic gain table predated the removal of the wire loads.
     - minor
     - The schematic's comment is corrected, the cells' current density is weighed for gain margin, and the table is rerun.
     - Reading. fT is 135 GHz at the cells' 1.25 mA against 348 GHz at 20 mA, and Nx = 6 cells would give 1.9 dB more but break the replica's density match (design notes, Levers for gain). The extracted and schematic gains at the five corners are in the design notes.
   * - P1
     - A ground common to both channels of the pair, 20 pH carrying both channels' port returns, leaves A's input only 28.2 dB (tt) and 27.5 dB (fast_cold) below A's own output at B's output.
     - serious
     - Each channel returns its core, RF path and RF ports on its own ground (gnd_a, gnd_b: 20 pH and 10 milliohm each, joined on chip through 0.1 ohm and 0.3 nH), and the benches reach the rails through 1 nH and 0.2 ohm with the macro's own decoupling.
     - Rows isolation_input and isolation_output of signoff/pair.toml at every corner (isolation bench): the other channel's output at least 53.26 dB below the driven channel's own (fast_hot), and 56.82 dB from output to output (slow_hot), against 30 dB, in the clean-clone CI run of b41de47.
   * - P2
     - A pg line shared by both channels' 1600 um sources takes about 11 mV when one channel wakes and moves the running channel's current by 5 to 8% in mid-chirp.
     - serious
     - The reference hands each channel a current: a sink beside the reference feeds the channel's own pmos diode and a copy of the nmos diode (spice/gate_feed.spice), so no gate line is shared.
     - The netlist (spice/pair_channel.spice, one gate_feed a channel), and the row channel_balance (untrimmed scales of A and B alike within 0.5% without mismatch, isolation bench at every corner), which the planted fault pair_code_bus_reversed.patch fails. Row pair_running_channel of signoff/pair.toml at every corner (pair_wake bench): channel A's core current while B sleeps, wakes and sleeps again stays within 0.38% of its normal value (slow_cold), against 1%, in the clean-clone CI run of commit 6a452c2. Its first build moved A by up to 8.4% through the supply's ringing and a switch on the shared line, both mended (design notes, Power-down).
   * - P3
     - The tracking budget's linear sum was 0.19 dB against 0.2 dB, with the sense term under-counted and the gain slope measured at tt only.
     - serious
     - Slope measured at every corner and the budget restated from it, design target 0.15 dB.
     - ``make pair-slope`` (runs/pair_slope.txt): 0.0255 dB and 0.0333 degree per percent at slow_hot, the worst corner, which restates the gain difference from the current as 0.15 dB and the linear sum as 0.20 dB (design notes, Pair). The tracking bench at every corner with eight samples misses: rows track_gain and track_gain_target stand in signoff/pending at 0.333 dB (slow_cold sample 7, 14 of 40 samples over 0.2 dB, clean-clone CI run of b41de47), because the array's area draws at equal current, which the budget put at 0.05 dB, give 0.16 dB rms. Three attempts are in runs/attempts/pair_tracking.txt. track_phase is met (1.07 degree at most, against 2).
   * - P4
     - Pair, tracking, isolation, power-down and four drawn blocks add 70 to 140 CPU-minutes to about 130, over the CI budget.
     - serious
     - The pair bench in CI at three corners without RF, the rest recorded by a make target, tracking at one ac point, a per-bench budget from measured costs, locked corners and samples never cut.
     - The CPU table in the design notes and the clean-clone CI run of b41de47: 21.7 minutes and 127.6 CPU-minutes for the whole .ci/run with signoff/pair.toml in it, against 30 minutes and 180 CPU-minutes. With power-down, the clean-clone run of c039313 took 35.1 minutes and 186.8 CPU-minutes, over both, and stands in signoff/pending (ci_budget). ``make pair-corners`` records the pair bench at all five corners with two tones (runs/pair_corners.txt).
   * - P5
     - On wake the soft clamp had no current, since it is fed from the reference's pmos line, so the release was the hard one that overshot 4 to 11%. The start-up resistor alone took 5.5 uA in power-down at 3.6 V.
     - minor
     - vcc_ok is a nor of the vcc detector, sleep and a wake timer (0.86 pF held at vbias while asleep and discharged by 1.25 uA from the channel's nmos line), so the clamps are held for 1 to 3 us after pd falls while the soft clamp's diode charges, and the release is the soft one. The start-up resistor is opened in power-down and its gate held low.
     - Rows sleep_current, wake and wake_overshoot at every corner (powerdown bench, each wake from a sleep reached by the same transient, S6), and the pair's rows pair_sleep_current, pair_wake and pair_wake_overshoot: In the clean-clone CI run of commit 6a452c2 one channel takes at most 0.74 uA asleep (fast_hot), wakes within 1% in 2.87 us (slow_hot) and overshoots by 0.053% (slow_cold), and the pair takes 1.52 uA with both asleep (fast_hot), wakes in 2.92 us (slow_hot) and overshoots by 0.099% (slow_cold). Without the timer the wake overshot by 4.1% at slow_cold (design notes, Power-down).
   * - P6
     - A search started within the wake time decides on an unsettled bias (a core at 18 mA at the first decision ended 3.1% off).
     - minor
     - pd acts in mission mode only: the logic passes it on as sleep = pd and not test_en (sleep_a, sleep_b and sleep_ref in trim_pair), and the test sequence keeps pd low for at least 5 us before test_en rises.
     - Cases of the logic benches (rows logic_bench and logic_pair): sleep stays low through a search with pd high, the search ends with the same code, done and out_of_range as with pd low, test_en rising with pd high lowers sleep at once, pd toggling in mission mode never changes the code, and sleep_ref rises only while both channels sleep. The benches make 2495 and 12628 checks with no failure (rows logic_bench and logic_pair, same run). The datasheet's trim sequence keeps pd low 5 us before test_en rises.
   * - P7
     - With the return inductance in the benches the gain margin at slow_hot fell to about 0.5 dB.
     - minor
     - The match and the feedback were refitted together, and the base trunk moved away from the ground plane.
     - Project rows gain_margin (at least 10.0 dB, 10.31 dB at slow_hot), vce_peak_margin (at most 1.5 V, 1.419 V at fast_cold), p1db_margin (at least +3 dBm, +3.58 dBm at slow_hot), imd3_margin (at most -42 dBc, -47.1 dBc at slow_cold) and power_margin (at most 33 mW at tt, 30.9 mW), in the clean-clone CI run of 89457b3. The three single changes that missed are in runs/attempts/.
