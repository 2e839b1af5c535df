Design review
=============

The plan was read against the specification, and concrete cases were worked through it by calculation from the kit's model cards. Nothing was simulated in that reading. A second reading of the plan added two cases (R2-1 and R2-2). Each case below held for the plan as it was read. The last column gives what the covering run prints now, in the whole ``signoff run signoff/nelda_ref.toml`` of the CI run of commit acb6c17 at tt, ss_cold and ff_hot, unless it says otherwise. In that run the core is simulated from its extracted layout, and the buffer, divider and decoupling from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR-1
     - The output PMOS driven from a node tied to VSS gives a DC PSRR of only beta times the first-stage gain, 31 to 36 dB at VREF, and a systematic offset that drifts with temperature.
     - high
     - Current-mirror amplifier. The output gate is a PMOS diode node at VDD, so the DC supply rejection equals the loop gain, and OUT is the only high-impedance node.
     - rows psrr_dc (bench psrr, both ranges printed) and vref; main prints offset_hi_mv
     - psrr_dc 46.9 to 54.1 dB on the 0.9 V range and 50.8 to 57.2 dB on the 0.6 V range; offset -0.27 to +0.45 mV
   * - DR-2
     - The buffer's phase margin is worst on the 0.6 V range at ss_cold, where the decap's nfet part is near threshold and the divider's tap resistance into the input gates adds a pole.
     - high
     - Margin budgeted on both ranges with the decap at 0.6 V. The divider has an equal MIM across each unit, so its capacitive ratio equals its resistive one and the tap adds no pole.
     - row pm_buf (bench stab_buf, both ranges); bench decap prints the capacitance at 0.54, 0.6 and 0.9 V
     - pm_buf 65.7 to 68.8 deg, worst on the 0.6 V range at ff_hot; decap 823 to 1027 pF, 884 pF or more at 0.6 V
   * - DR-3
     - A start-up that compares a PMOS copy with a VDD-gated NMOS load loses its margin at ss, -40 C and 1.98 V, so the kick never releases.
     - high
     - Ratio sensing: a PMOS copy of twice the current against an NMOS copy, a leaker and a gate capacitor on the sense node, two inverters, a PMOS kick from VDD into VBN, and EN low forcing the kick off.
     - rows ramp_1us, ramp_10us, startup_en, startup_slow at 1.62 and 1.98 V at every corner; row kick (bench startup)
     - settling at most 40.4 us (ramp_10us, ss_cold, 1.62 V); kick current 40 us after the enable edge at most 5.1e-8 % of the core current (bench kick, schematics)
   * - DR-4
     - A settling time passes a dead part (final 0 V gives 0 us) and a slow ramp can print a negative figure.
     - medium
     - The settle measurement fails when the final lies outside the range's window or still moves by more than 0.1 % over the last 20 us, gives 0 when already in band and never goes negative. ripple and dac check that the reference mean is inside the window and print the VDD pin's peak-to-peak and the DAC charge.
     - tests of nelda/measure.py; rows ramp, startup, ripple, dac
     - the 47 tests of nelda/measure.py pass (139 in the whole suite); vdd_pp_mv 50.28 to 50.29 mV, dac_charge_pc 0.74 to 0.92 pC
   * - DR-5
     - The model's block runs have no start-up, so the bare PTAT loop can converge to its zero-current state.
     - medium
     - Block decks carry node sets from the whole circuit at the same corner and temperature, and the model command checks V(R1) after every operating point and exits non-zero when it lies outside 42 to 108 mV.
     - row model_ptat_slope (bench model); tests/cases/model_blocks_off.patch, which ties the PTAT block's EN low in a copy (recorded run outside CI)
     - the block runs' PTAT slope matches the whole circuit's within 0.0042 to 0.0078 %. With EN of the PTAT block tied low, ``signoff sim signoff/nelda_ref.toml model --corner tt`` exits 1 with V(R1) at 0.0 mV. Scratch runs of the block decks without node sets landed on the running state at every corner and block temperature, and so did one from node sets at zero current (ss_cold, 27 C), so in this design the node sets guard a case that did not arise
   * - DR-6
     - With VG joined to VX inside the drawn core, stab_ctat could only probe the stripped schematic.
     - medium
     - nelda_core keeps VG and VX as pins, joined in nelda_ref, and stab_ctat puts its probe between them on nelda_core itself.
     - row pm_ctat (bench stab_ctat); the planted fault ctat_no_compensation
     - pm_ctat 63.7 to 67.1 deg on the extracted core; with the compensation left out of schematic and layout the margin is -77.2, -79.7 and -76.2 deg at tt, ss_cold and ff_hot, and the fault is caught
   * - DR-7
     - No locked limits existed for the core's kind-analog configuration.
     - medium
     - signoff/nelda_core.limits.toml is locked and copied. signoff/nelda_core.toml (kind analog) includes it, lists nelda_core with its layout, and has bench core (the core alone, VG joined to VX, with the amplifier as its load).
     - ``signoff run signoff/nelda_core.toml`` in CI
     - SIGNOFF PASS: Magic and KLayout DRC clean, LVS matched, vcore 447.5 to 452.5 mV on the extraction, the layout fault caught
   * - DR-8
     - V(R1) is close to VT ln 8 with the bodies on VSS, not n VT ln 8, so a textbook R1 leaves IPTAT 24 % low.
     - low
     - R1 sized from the PTAT block run.
     - row iptat (bench ptat, which prints V(R1) against VT ln 8)
     - V(R1) is 1.26 VT ln 8 at every corner (67.7 mV at tt) and IPTAT 1.65 to 3.08 uA, so R1 = 6 x 4.8 kohm
   * - DR-9
     - At ss_cold the amplifier's tail keeps only 40 to 110 mV of VSD with VCORE at 0.45 to 0.48 V.
     - medium
     - Input pair in deep weak inversion (W/L of 400 a side), n-well on its common source.
     - row tail_headroom (bench headroom, INP forced to 0.48 V, IBP from the real core)
     - VSD 142.6 mV against VDSAT 66.6 mV, a margin of 76 mV at ss_cold
   * - DR-10
     - The bench DAC's switches cannot drive a plate to VREF at ss_cold, so dac_err_mv would understate the load.
     - medium
     - The VREF switch is a PMOS with its n-well on VREF, driven between VREF - vdd and vdd; the dac measurement fails when a plate is more than 1 mV from its target at a decision.
     - row dac
     - every plate within 1 mV at every decision; dac_err_mv 0.71 to 1.20 mV
   * - R2-1
     - The DAC's average current (1.1 to 1.4 uA) sags VREF through the buffer's closed-loop output resistance, which the plan did not count, and a short run stops before the sag is complete.
     - high
     - The dac bench runs 96 conversions and fails unless the mean error of the last conversion is within 0.05 mV of the one four conversions before. The buffer's Gm was raised about tenfold by a cross-coupled pair across the diode loads and 36 uA of output current.
     - rows dac and load_sag (bench load, a 1.4 uA step on VREF)
     - load_sag 0.46 to 0.77 mV (first-cut buffer 6.1 mV at tt); dac_err_mv 0.71 to 1.20 mV (first-cut buffer 4.9 to 10.7 mV)
   * - R2-2
     - The kick flows into VBN, so an NMOS pull-down mirrored from VBN carries the kick too, and at fast process, -40 C and 1.98 V the kick may never release.
     - medium
     - The pull-down of the sense node mirrors a local NMOS diode fed by a VBP copy, so the kick is on neither side of the comparison.
     - row startup_fast_cold (bench startup at ff, -40 C, 1.98 V)
     - 20.6 us from the enable edge on the extracted core, V(R1) 53.9 mV; the kick's share at the three corners is at most 5.1e-8 % (bench kick)

Review of the drawn core
------------------------

A review of the plan for the drawn core and the model, read before either was built, added the cases below. Nothing was simulated in that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR3-1
     - A circuit fault planted only in a schematic of the core stops reaching the simulation once the core is simulated from its layout, so ctat_no_compensation would leave pm_ctat met.
     - high
     - The fault removes the 55 pF at NA (the MIM and the fifteen MOS gates) from cells/nelda_ctat.spice and from layout/nelda_core.py alike, and its ``build`` line redraws the core, so LVS still matches and the slip is simulated.
     - faults ctat_no_compensation (fails = "spec:pm_ctat") and kick_never_releases (fails = "spec:model") in the whole run
     - ctat_no_compensation caught on the extracted core at every corner, pm_deg -77.2, -79.7 and -76.2 deg at tt, ss_cold and ff_hot. kick_never_releases (the kick's gate on ENB in place of Q2, in the schematic and the layout, LVS matched) caught by row model at every corner, err_mv 168.4, 127.2 and 201.2 mV at tt, ss_cold and ff_hot
   * - DR3-2
     - Taking the model's mirror ratios and offset from the whole circuit at 27 C fits the model to the transistors there, so any slip that scales the core current at 27 C is fitted away.
     - high
     - Every parameter of nelda/model.py comes from block runs of the listed schematics: V(R1), VGS6 and the mirror ratios from operating points of nelda_ptat, nelda_ctat and nelda_sum at -40, 27 and 85 C, the divider gain and the buffer's offset from nelda_amp, nelda_fbdiv and nelda_decap with INP forced, and the resistor coefficients from runs of each resistor string inside the model command. The whole circuit only gives node sets and the curve that the model is compared with.
     - row model at every corner; fault kick_never_releases
     - err_mv 0.42, 0.83 and 0.76 mV at tt, ss_cold and ff_hot; the fault moves the transistors and not the model, and is caught
   * - DR3-3
     - R1 among R2 and R3 gains no tracking and a generic unit under the high-po implant and rpm extracts as high-po. R2 and R3 had units of 32.14 and 33.9 um and could not be interdigitated.
     - medium
     - R2 (31 units) and R3 (9 units) on one 30 um unit of res_high_po_1p41, counts fitted from a resistor run with the contact heads, R3 spread through the array with end dummies. R1 is its own column of six generic-poly units with bare-poly dummies, clear of psdm, npc and rpm.
     - LVS of nelda_core; rows tc and mismatch on the extracted core
     - LVS matched (``signoff run signoff/nelda_core.toml``); tc 16.3 to 53.4 ppm/C and mismatch sigma 6.46 mV at tt on the extracted core
   * - DR3-4
     - Device probes inside the drawn core stop resolving on the extraction, which voids every start-up row.
     - high
     - The startup bench takes the core current from V(R1). The kick's share moved to bench kick, a block bench of the nelda_startup and nelda_ptat schematics, labelled as schematic in its row.
     - rows startup_en, startup_slow, startup_fast_cold on the extracted core; row kick from its block bench
     - startup_en at most 32.0 us, startup_slow 0 us, startup_fast_cold 20.6 us on the extracted core; kick at most 5.1e-8 % (block bench)
   * - DR3-5
     - Dropping one contact of a row of contacts in a wide mirror device opens nothing, so LVS still matches and the layout fault is not caught.
     - medium
     - The fault leaves out the only via joining the drain stripe of mirror unit XM3 to its track, with a ``build`` line that redraws the core, fails = "lvs".
     - fault layout_open_mirror_contact in ``signoff run signoff/nelda_core.toml``
     - caught by LVS

Cases found in the runs
-----------------------

These cases failed in runs made while the core was finished and drawn, and each is now held by the run named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R3-1
     - PSRR at 100 kHz was 22.4 dB at ss_cold against the 25 dB of the stretch row psrr_100k (37.2 dB at tt, 40.1 dB at ff_hot), because M7 of the CTAT loop had 69 mV of VDS at ss_cold and passed the supply into the CTAT current.
     - medium
     - M8 made a half unit, which halves the current in M7 and R7 and lifts M7 into saturation, and the capacitor at NA raised from 25 to 55 pF to hold the loop's crossover. Three versions are recorded in doc/failures.rst.
     - row psrr_100k (bench psrr) with rows pm_ctat and pm_buf
     - psrr_100k 31.0 dB at ss_cold, 35.1 dB at tt and 38.4 dB at ff_hot on the extracted core, with pm_ctat 63.7 deg and pm_buf 65.7 deg or more
   * - R3-2
     - The core has a second zero-current state with every mirror cascode off, held by the leakage of the disable switch on VBPC, which the start-up did not see because it sensed VBP through uncascoded copies. Placed there, 2 of 30 mismatch samples at tt and 9 of 30 at ff_hot never left it, although every power-up and enable edge started them.
     - high
     - The start-up's sense pull-up XMP2 has a cascode XMC2 on VBPC, so a core whose cascodes are off reads as idle and gets the kick.
     - row zero_state_release (bench false_state, 30 mismatch samples at each corner)
     - every sample leaves the state within 0.12 to 1.29 us at the three corners
   * - R3-3
     - Once the core was simulated from its extraction, decks that reach it through nelda_ref or a bench subcircuit lost their core check (V(R1) no longer resolved) and every run was void, pm_buf included.
     - high
     - These decks probe the extraction's flat net names, and their node sets use the same names.
     - every row on the extracted core in the whole run
     - every row has its figure at every corner

Review of the built IP
----------------------

Once every row of the specification was met, the landed IP was read again: the circuits, benches and waveforms, the drawn core and its extraction, the model, the noise estimate and the datasheet. The cases below came out of that reading, and DR5-3 out of a reading of the work that followed it. The last column gives what the covering run prints now, in the whole ``signoff run`` of both configurations in ``.ci/run`` on a clean clone of commit 578253c, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR4-1
     - The supply rejection at VREF fell to 19.8 dB near 500 kHz at ss_cold, between the frequencies that the rows sample. VCORE and VX, resistor-loaded nodes fed by PMOS cascodes, follow the supply there, and the buffer passed VCORE with its gain of 2 up to its crossover.
     - high
     - An RC low-pass between R3 and VCORE (RF, 3.0 Mohm of 0.35 um poly, into CF, 22 pF of MOS gate under a MIM), with no DC current through RF. VX needs no filter of its own, because it reaches VREF only through R3. The psrr bench sweeps to 100 MHz and writes the rejection of VREF, VCORE and VX.
     - rows psrr_worst and psrr_worst_lo (bench psrr), ripple_500k (bench ripple_500k)
     - least rejection 44.8 dB on the 0.9 V range and 49.5 dB on the 0.6 V range, both at ss_cold and at DC; VCORE at 54 dB or more over the band; 500 kHz ripple at most 0.24 mV
   * - DR4-2
     - NA (55 pF) sat at VSS while EN was low and charged from M5's 1.2 uA once the PTAT core ran, so VREF waited on a 0.24 V plateau for about 20 us, which set startup_en and ramp_10us.
     - medium
     - A second sense node in nelda_startup switches a PTAT start current of about 10 uA into NA while VX lies more than about 100 mV under M6's VGS. The start-up also bypasses RF until 17 to 36 us after the start current stops, and EN low closes the bypass again. Four attempts that fell short are in doc/failures.rst.
     - rows quick_startup_en, quick_ramp_1us, quick_ramp_10us and quick_reenable at both supply ends (benches startup, ramp and modes); the ramp bench in ``make crossings``
     - at most 16.9, 17.0, 24.8 and 16.8 us, all at ss_cold and 1.62 V; idd_off at most 53.5 nA; kick at most 5.0e-8 %
   * - DR4-3
     - The CTAT mirror units M8, M9 and M11 kept 40 mV over VDSAT at ss_cold, because they share VBPC with the PTAT mirror while carrying less current per unit at -40 C, and the cascodes' body effect leaves them only about 0.1 V under the unit's VSG.
     - medium
     - RB grown from 16 to 24 units (225 mV below the half-unit diode), and the netlist's comment corrected.
     - row core_headroom (bench core_headroom, the core's four schematics with the buffer as load); the same bench in ``make crossings``
     - 79.3 mV at ss_cold (M9), 112 mV for the PTAT units; every cascode 0.58 V or more over its VDSAT
   * - DR4-4
     - stab_buf held four copies of the circuit, which drew four mismatch samples, so pm_buf had never run under mismatch.
     - low
     - stab_buf is one copy, switching range and injection by alterparam and reset, with the core checked after every operating point.
     - row pm_buf_mismatch (30 samples at ss_cold and ff_hot); stab_buf under 30 samples at slow MOS with low passives, -40 C and 1.62 V in ``make crossings``
     - every one of 60 samples at 67.7 deg or more (ff_hot); crossing in doc/crossings.rst
   * - DR4-5
     - signoff runs no antenna check, and Magic's found one violation in the core: the gate of xoffa on xctat.ENB under a 139 um met3 spine.
     - high
     - The xctat.ENB spine reaches xoffa's gate through met4, and the track of the SK gates reaches its spine through met3. ``make antenna`` runs Magic's check on every drawn GDS in CI and fails on any violation, a run that does not finish, or output it cannot read; the pending row antenna says that it stands in.
     - ``make antenna`` in ``.ci/run``; tests of nelda/antenna.py
     - no violation on nelda_core
   * - DR4-6
     - The core's matching is weaker than its netlist's reasons (mirror units in sequence, no dummies round the M1/M2 array, the mirror's sources on one met2 line, spines over matched units, single vias), and 39 % of its area carries devices.
     - medium
     - The redraw for the new devices keeps the core under its old area (row core_area), moves the met3 spine lane off the matched arrays, labels VCORE beside the filter, and prints the source-line drop (0.73 mV at 21.6 uA over 164 um of met2). The matching floorplan comes with the trim.
     - row core_area in signoff/nelda_core.toml; LVS and every row on the extraction
     - 43,861 um²; the mirror, the M1/M2 array and the R2/R3 array are still drawn as before
   * - DR4-7
     - The model's buffer operating points ran at the header's temperature, because ``reset`` drops an ``option temp`` set before it, so at tt every buffer run was at 27 C.
     - high
     - The temperature is set again after every reset and alterparam in the model and noise benches, and every block run's temperature is read back from its log; the command fails when one differs or is missing. The datasheet's model table and zero-slope sentence are taken from the new run.
     - row model (bench model); tests of the temperature check
     - err_mv 0.41, 0.55 and 0.76 mV at tt, ss_cold and ff_hot; zero-slope point 75.8 C at ss_cold
   * - DR4-8
     - The whole-circuit temperature sweeps ran at default tolerance and were not smooth (a 0.30 mV step at 40 C at ss_cold), and the worst err_mv fell on it.
     - medium
     - Both sweeps (model and tc) run at a relative tolerance of 1e-5, where a tighter setting moves no point by more than 0.0044 mV and costs no time (recorded in doc/failures.rst).
     - rows model and tc
     - tc 20.3 to 46.8 ppm/C
   * - DR4-9
     - Three mutations of the model (gain inverted, a_P taken from i11, VGS6 replaced by V_R1) passed every test, and the node-set test checked only the line's format.
     - medium
     - Tests that call the parameter code on known block runs, and a node-set test that reads the block deck as written.
     - tests/test_model.py, each mutation applied by hand and removed
     - each mutation fails two tests; an empty node set fails the node-set test
   * - DR4-10
     - The documents put most of the core's wiring capacitance on VDD, called the mirror interdigitated, gave R3's noise share as 3 % and M8 as the largest source, labelled one noise curve only, and put the supply-rejection dip on the buffer.
     - low
     - Corrected from the runs: VSS holds the most wiring capacitance, the mirror's order is given as drawn, the noise shares are printed by the noise bench and copied from it, both curves are labelled .noise estimates, and the datasheet says what the node data show.
     - README and datasheet against run A
     - —
   * - DR5-3
     - A capacitor at VCORE alone does not halve the noise: the buffer's own 121 uV rms stays, and a capacitor against R3's 65 kohm would need about 100 pF.
     - medium
     - Noise budgeted by block. RF and CF leave the core and filter at 56 uV rms at tt. The buffer's loads are three series units of w = 1, l = 2 um, and its divider is four 25.8 kohm units, which leave the buffer at 54 uV rms. The noise bench prints each group's share in uV.
     - rows noise_hf and noise_lf (bench noise, .noise estimates), row noise_estimate
     - 73.4 to 80.8 uV rms from 10 Hz to 1 MHz and 35.3 to 35.8 uV rms from 0.1 to 10 Hz

Review of the filtered core and the orders that follow it
---------------------------------------------------------

The landed core with its filter (commit c223c87) was read again with the orders for the trim, the buffer and the macro, and the cases below came out of that reading. The last column gives what the covering run prints now, in the whole ``signoff run`` of both configurations in ``.ci/run`` on a clean clone of commit 597dc08, unless it says otherwise. In that run the core is simulated from its extracted layout, and the buffer, divider and decoupling from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR4-6
     - The core's matching was weaker than its netlist's reasons: the mirror drawn as units in sequence, no dummies round the M1/M2 array, the mirror's sources on one 0.3 um met2 line fed from one end, spines over matched units, single vias, and 39 % of the area covered by devices.
     - medium
     - The core is redrawn from the shared unit devices of layout/kit.py. The mirror is one interdigitated, common-centroid row of finger pairs with a dummy at each end, its sources on a 3 um met4 strap, and a dummy finger closes each row of the M1/M2 array. No dummy rows lie above or below that array, and connections keep one via where a neighbour leaves no room for two. The area target of 36,000 um² was not reached in four floorplans (doc/failures.rst).
     - row core_area in signoff/nelda_core.toml (pending, with the floorplans recorded); LVS and every row on the extraction; the strap drop printed by the layout script
     - 48,377 um² against 36,000 um²; sources 0.006 to 0.024 mV below the feed at 3.08 uA a unit
   * - DR5-1
     - A post-trim accuracy of 4.5 mV cannot hold at ss_cold, because the trim leaves the zero-slope temperature near 85 C there and the -40 C end sits about 4.7 mV above the 27 C value.
     - high
     - The trim scales R3 alone, so the post-trim rows follow each corner's box TC: 4.5 mV at tt and 9 mV at ss_cold and ff_hot, each trimmed at 27 C and 1.8 V and swept from -40 to 85 C at 1.62 and 1.98 V.
     - rows trim_accuracy (30 samples at tt) and trim_accuracy_corners (10 samples at ss_cold and ff_hot), bench trim
     - at most 4.14 mV at tt and 6.75 mV at ss_cold
   * - DR5-4
     - The trim rows could not enforce the circuit: the step row allowed 0.05 %, no row checked the ±4 % range, and one row cannot hold two sample counts.
     - medium
     - Rows trim_step and trim_step_min hold every step between adjacent codes within 0.1 to 0.2 % of VREF, rows trim_range and trim_range_hi hold the range ends at 4 % or more, and each sampled row has a tt row and a _corners row. The planted fault trim_swapped_levels (two tree levels' controls swapped, in the schematic and the drawn core) is caught by trim_step.
     - bench trim_codes at every corner; fault trim_swapped_levels
     - steps 0.148 to 0.164 %, range -4.97 to +4.82 % or wider; the fault gives steps of -0.163 to 0.327 %
   * - DR6-1
     - When the filter's bypass opened, 22 to 50 us after EN, VREF on the extracted core stepped by -0.38 to -0.54 mV and recovered with RF x CF = 66 us, so it stayed more than a quarter LSB from its final value until about 70 us after EN.
     - high
     - A dummy switch of half the bypass switch's width on the VCORE side, driven by BYPB one gate delay after BYP falls; BYP and BYPB drawn as a pair clear of VCORE and VT (0.25 and 0.28 fF onto VCORE, 0.09 and 0.06 fF onto VT); the release timed by a replica of R3's current, 25 to 30 us after EN. Three attempts at the timer and two couplings met in the drawing are in doc/failures.rst.
     - rows adc_ready, bypass_release and bypass_step at both supply ends of every corner (bench startup, 310 us past the edge)
     - ready 18.7 to 22.5 us; release 24.7 to 29.8 us; step 0.025 to 0.080 mV
   * - DR6-2
     - The mirror's sources hung on one 0.3 um met2 track of 164 um, so the far unit sat 0.73 mV below the near one at the ff_hot PTAT current, about a 1 % copy error between the ends that the extraction cannot show.
     - medium
     - The sources rise through a via stack each to a 3 um met4 strap over the row, fed from the VDD spine, and the units are interdigitated so that the residual gradient cancels.
     - the drop by calculation, printed by layout/nelda_core.py
     - 0.006 to 0.024 mV below the feed, 0.018 mV apart
   * - DR6-3
     - layout/nelda_core.py had grown to 759 lines with its own primitives, and three more layout scripts are planned.
     - low
     - layout/kit.py holds the kit's layers, sheet and via resistances and the unit devices (finger pairs, resistor units, the gate-capacitor unit used by both the CTAT and the filter capacitors, MIM, tap strips, guard rings, via stacks). The core's script keeps its floorplan and wiring.
     - ``make layout``; LVS and DRC in signoff/nelda_core.toml
     - clean
   * - DR6-4
     - The kit's MOS models leave out gate leakage (igcmod = igbmod = 0), while CF's 3,200 um² of thin gate sits at VCORE behind 3 Mohm and Cc's 6,000 um² at NA.
     - low
     - Bounded by calculation in the datasheet's list of what is not verified.
     - —
     - 0.2 fA through RF (0.5 nV at VCORE) with BSIM4's own tunnelling coefficients
   * - DR6-6
     - With the trim, a bypass across VR3 and VCORE would charge CF to the untrimmed top of R3, and VREF would move by up to the whole trim range when it opens.
     - high
     - The bypass spans RF alone, from the tree's output VT to VCORE, so CF charges to the trimmed tap.
     - row adc_ready_codes at codes 000000 and 111111 (bench ready_codes)
     - 18.5 to 22.3 us
   * - DR7-4
     - The trim as first ordered would have broken the 30-minute budget, with a search, two sweeps and a whole-range code step in every one of about 50 samples.
     - medium
     - A sample holds the search (eight operating points by successive approximation) and two temperature sweeps. The sweep of all 64 codes runs once per corner in trim_codes, and the code-change settling once per corner in trim_settle. Benches that average a settled output use a 100 ns step.
     - the README's budget table; ``.ci/run`` time
     - see the README's CI time
   * - DR7-5
     - The bypass opened 47 to 50 us after EN at ss_cold, so a release once VR3 is within 0.1 mV would leave up to 0.2 mV at VREF, decaying with 66 us, past the 50 us of adc_ready.
     - medium
     - The release follows the replica timer, 24.7 to 29.8 us after EN at every corner and both supply ends of the extracted core. In every start VREF is already within a quarter LSB of its final value before the bypass opens, and the release moves it by less than 0.1 mV.
     - rows bypass_release, bypass_step and adc_ready (bench startup)
     - release at most 29.8 us; ready at most 22.5 us, 4.8 to 9.3 us before the release
   * - DR8-1
     - After a supply interruption at -40 C the sense node kept about 0.6 V and read as running.
     - high
     - XLEAK mirrors a sink of its own.
     - rows return_1us and return_10us
     - at most 17.6 and 25.4 us
   * - DR8-2
     - The datasheet's rejection figures at ff_hot hold only with EN on a quiet source, a drive that its pin table did not describe.
     - low
     - The drive is stated and the ff_hot statements narrowed.
     - datasheet, supply rejection
     - —
