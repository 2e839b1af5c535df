Design review
=============

The plan was read against the specification, and concrete cases were worked through it by calculation from the kit's model cards. Nothing was simulated in that reading. A second reading of the plan added two cases (R2-1 and R2-2). Each case below held for the plan as it was read. The last column gives what the covering run prints now, from the schematic, in the whole ``signoff run signoff/nelda_ref.toml`` at tt, ss_cold and ff_hot (wall time 84 s on 8 cores), unless it says otherwise.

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
     - psrr_dc 45.9 to 54.1 dB on the 0.9 V range and 49.7 to 57.2 dB on the 0.6 V range; offset -0.26 to +0.45 mV
   * - DR-2
     - The buffer's phase margin is worst on the 0.6 V range at ss_cold, where the decap's nfet part is near threshold and the divider's tap resistance into the input gates adds a pole.
     - high
     - Margin budgeted on both ranges with the decap at 0.6 V. The divider has an equal MIM across each unit, so its capacitive ratio equals its resistive one and the tap adds no pole.
     - row pm_buf (bench stab_buf, both ranges); bench decap prints the capacitance at 0.54, 0.6 and 0.9 V
     - pm_buf 65.7 to 68.9 deg, worst on the 0.6 V range at ff_hot; decap 823 to 1027 pF, 884 pF or more at 0.6 V
   * - DR-3
     - A start-up that compares a PMOS copy with a VDD-gated NMOS load loses its margin at ss, -40 C and 1.98 V, so the kick never releases.
     - high
     - Ratio sensing: a PMOS copy of twice the current against an NMOS copy, a leaker and a gate capacitor on the sense node, two inverters, a PMOS kick from VDD into VBN, and EN low forcing the kick off.
     - rows ramp_1us, ramp_10us, startup_en, startup_slow at 1.62 and 1.98 V at every corner; row kick (bench startup)
     - settling at most 32.6 us (ramp_10us, ss_cold, 1.62 V); kick current 40 us after start at most 5e-8 % of the core current
   * - DR-4
     - A settling time passes a dead part (final 0 V gives 0 us) and a slow ramp can print a negative figure.
     - medium
     - The settle measurement fails when the final lies outside the range's window or still moves by more than 0.1 % over the last 20 us, gives 0 when already in band and never goes negative. ripple and dac check that the reference mean is inside the window and print the VDD pin's peak-to-peak and the DAC charge.
     - tests of nelda/measure.py; rows ramp, startup, ripple, dac
     - 65 tests pass; vdd_pp_mv 50.07 to 50.08 mV, dac_charge_pc 0.74 to 0.92 pC
   * - DR-5
     - The model's block runs have no start-up, so the bare PTAT loop can converge to its zero-current state.
     - medium
     - Block decks carry node sets from the whole circuit, and the model command checks the core current and exits non-zero on a failed run.
     - comes with the model (pending)
     - not built yet
   * - DR-6
     - With VG joined to VX inside the drawn core, stab_ctat could only probe the stripped schematic.
     - medium
     - nelda_core keeps VG and VX as pins, joined in nelda_ref, and stab_ctat puts its probe between them on nelda_core itself.
     - row pm_ctat (bench stab_ctat); the planted fault ctat_no_compensation
     - pm_ctat 70.4 to 74.2 deg; with the compensation left out the margin is negative at every corner and the fault is caught
   * - DR-7
     - No locked limits existed for the core's kind-analog configuration.
     - medium
     - signoff/nelda_core.limits.toml is locked and copied, with the row vcore from bench core.
     - comes with the layout (pending)
     - not built yet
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
     - 14.7 us from the enable edge, core current 2.28 uA (tt value 2.34 uA), kick 1.6e-14 % of it
