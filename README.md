# nelda-ref

nelda-ref is a MOS-only current-mode voltage reference on SKY130 (sky130A, nfet_01v8 and pfet_01v8) for the 10-bit SAR ADC of a low-power receiver. A sub-threshold ΔVGS pair sets a PTAT current across R1, the VGS of a sub-threshold device held by a feedback loop sets a CTAT current across R2, and both are mirrored into R3 to give a 0.45 V core voltage. A six-bit code picks one of 64 taps near the top of R3 through a binary tree of NMOS switches, so the trim scales both terms alike and leaves the zero-slope temperature in place. An RC low-pass of 3.0 Mohm into 22 pF (a pole near 2.4 kHz) carries the tap to VCORE, so that neither the core's noise nor the supply ripple on R3 reaches the buffer above a few kilohertz. A two-stage buffer gains VCORE by 2 (0.9 V range) or 4/3 (0.6 V range) into about 1 nF of on-chip decoupling. The start-up kicks the PTAT core, feeds a start current into the CTAT loop's compensation node until the loop nears its operating point, and bypasses the filter's resistor from the tree's output until a replica of R3's current has discharged a delay node, 25 to 30 us after EN. VREF is within a quarter LSB of its final value 23 us after EN at the latest, before the bypass opens. The start-up's sense node has a leaker fed by a current of its own, so the kick also fires when the supply returns after an interruption, whatever charge the node kept. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. The technique follows Ma Yue, "A 46.468 μW Low-Power Bandgap Voltage Reference" (sections II.B to II.D, PTAT, CTAT and reference generator), moved from its 0.18 μm process to SKY130 and given a buffer, a range pin, an enable pin and a trim. The core (start-up, PTAT, CTAT, summing stage, trim and filter) is drawn by a gdstk script and simulated from its extracted layout. The buffer, divider and decoupling are still schematics. A Python model built from block runs follows the extracted output over temperature (row model) and predicts the trim's step and code. The datasheet is [doc/datasheet.rst](doc/datasheet.rst) and the production trim [doc/trim.rst](doc/trim.rst).

```
 VDD ─────┬──────────────┬───────────────────┬──────────────────────────┐
          │              │                   │                          │
 EN ──► nelda_startup ─► nelda_ptat ──VBP,VBPC──► nelda_ctat            │
          │  (kicks,     (M1..M4, R1)        │   (M5..M9, R2, Cc)       │
          │  NA start,   │   │ VBP,VBPC      │ VCP ▲ NA start           │
          │  BYP timer)  │   ▼               ▼                          │
          │   BYP ──►  nelda_sum (M10, M11, R3 ─taps─ tree ─VT─ RF, CF) ──► VCORE 0.45 V
 TRIM0..5 ───────────────────────────────────────┘                      │
          │              └─ IBP (1.2 uA bias sink) ────────┐      │     │
          └──────────── nelda_core ────────────────────────┼──────┘     │
                                                           ▼            │
 RANGE ─► nelda_fbdiv ──FB──► INN  nelda_amp (PMOS pair, PMOS CS) ◄─INP─ VCORE
           (4 x 25.8 kohm,            │ OUT
            taps 1/2 and 3/4) ◄───────┴──────► VREF ──► nelda_decap (about 1 nF)
                                                   └──► SAR DAC (1 pF)
```

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | 1 = on, 0 = every bias off and VREF pulled to VSS |
| RANGE | input | 1 = 0.9 V (gain 2), 0 = 0.6 V (gain 4/3) |
| TRIM0 to TRIM5 | input | trim code of R3, TRIM5 the most significant; 100000 is the untrimmed middle code |
| VREF | output | reference into the decoupling and the ADC's DAC |

EN, RANGE and TRIM0 to TRIM5 are CMOS levels of VDD. Each block makes its own complement with one inverter, so the IP has no logic. The trim code is not stored in the IP: the six bits found at production trim must be driven onto the TRIM pins whenever EN is high. Every bench ties them to the middle code, so every row of the specification keeps its meaning before trim.

## Results

The figures below come from the whole `signoff run signoff/nelda_ref.toml` of `.ci/run` on a clean clone of commit 597dc08, at the corners tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). In every deck that holds the core, nelda_core is simulated from its drawn layout, extracted by Magic with wiring capacitance. nelda_amp, nelda_fbdiv and nelda_decap are simulated from their schematics (kit devices with junction areas and estimated wire loads), and rows kick, iptat and core_headroom come from block benches of the core's four schematics. The source column says which. signoff's own table marks every row "met on the schematic", because each of these decks still holds at least one block that is not drawn. The worst value over the corners is given, with the corner where it falls. All figures are on the 0.9 V range and at the middle trim code unless the row says otherwise.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| vref_typ, output on the 0.9 V range | 882 to 918 mV | 898.7 mV | tt | extracted core | met |
| vref_lo_typ, output on the 0.6 V range | 588 to 612 mV | 600.0 mV | tt | extracted core | met |
| vref, 0.9 V range at every corner | 810 to 990 mV | 892.9 to 900.7 mV | ff_hot, ss_cold | extracted core | met |
| vref_lo, 0.6 V range at every corner | 540 to 660 mV | 596.1 to 601.5 mV | ff_hot, ss_cold | extracted core | met |
| tc, box method, -40 to 85 C | at most 200 ppm/C | 48.3 ppm/C | ss_cold | extracted core | met |
| mismatch, output sigma at 27 C | at most 10 mV | 6.48 mV | tt, 30 samples | extracted core | met |
| psrr_dc, DC PSRR at VREF | at least 40 dB | 44.8 dB | ss_cold | extracted core | met |
| ripple, 50 mV 10 MHz supply square wave | at most 10 mV | 0.097 mV | ss_cold | extracted core | met |
| dac, error at each DAC bit decision | at most 2 mV | 1.16 mV | ss_cold | extracted core | met |
| ramp_1us, settling after a 1 us supply ramp | at most 50 us | 16.9 us | ss_cold, 1.62 V | extracted core | met |
| ramp_10us, settling after a 10 us supply ramp | at most 50 us | 24.7 us | ss_cold, 1.62 V | extracted core | met |
| idd, supply current | at most 100 uA | 75.4 uA | tt | extracted core | met |
| pm_buf, buffer phase margin, worse range | at least 60 deg | 68.8 deg | ff_hot, 0.6 V range | extracted core | met |
| pm_ctat, CTAT loop phase margin | at least 60 deg | 60.8 deg | ff_hot | extracted core | met |
| startup_en, settling from the enable edge | at most 50 us | 16.5 us | ss_cold, 1.62 V | extracted core | met |
| startup_slow, settling after a 1 ms supply ramp | at most 50 us | 0 us | every corner | extracted core | met |
| model, model against the 0.9 V output, -40 to 85 C | at most 3 mV | 1.10 mV | ff_hot | model from schematic block runs, against the extracted core | met (0.77 mV at tt, 1.01 mV at ss_cold) |
| tc_typ (stretch) | at most 90 ppm/C | 19.2 ppm/C | tt | extracted core | met |
| psrr_100k (stretch) | at least 25 dB | 45.2 dB | ss_cold | extracted core | met (49.4 dB at tt, 53.2 dB at ff_hot) |

The project's own rows, from the design review and the block runs:

| row | limit | figure | where | source |
|---|---|---|---|---|
| psrr_worst, least rejection from 1 Hz to 100 MHz, 0.9 V range | at least 38 dB | 44.8 dB | ss_cold, at DC | extracted core |
| psrr_worst_lo, the same on the 0.6 V range | at least 38 dB | 49.0 dB | ss_cold, at DC | extracted core |
| ripple_500k, 50 mV 500 kHz supply square wave | at most 1 mV | 0.26 mV | ss_cold | extracted core |
| noise_hf, output noise from 10 Hz to 1 MHz | at most 100 uV rms | 80.8 uV rms | ff_hot | .noise estimate, extracted core |
| noise_lf, output noise from 0.1 to 10 Hz | at most 45 uV rms | 35.8 uV rms | tt | .noise estimate, extracted core |
| quick_startup_en, settling from the enable edge | at most 25 us | 16.5 us | ss_cold, 1.62 V | extracted core |
| quick_ramp_1us, settling after a 1 us supply ramp | at most 25 us | 16.9 us | ss_cold, 1.62 V | extracted core |
| quick_ramp_10us, settling after a 10 us supply ramp | at most 25 us | 24.66 us | ss_cold, 1.62 V | extracted core |
| quick_reenable, settling after EN rises from 50 us low | at most 25 us | 16.3 us | ss_cold, 1.62 V | extracted core |
| adc_ready, VREF within 0.22 mV of final after the enable edge | at most 50 us | 22.5 us | ss_cold, 1.62 V | extracted core |
| adc_ready_codes, the same at codes 000000 and 111111 | at most 50 us | 22.3 us | ss_cold, 1.62 V | extracted core |
| bypass_release, filter bypass opens after the enable edge | at most 35 us | 29.8 us | tt, 1.98 V | extracted core |
| bypass_step, step of VREF when the bypass opens | at most 0.1 mV | 0.080 mV | ff_hot, 1.98 V | extracted core |
| trim_error, VREF less 900 mV after trim, 27 C, 1.8 V | at most 1 mV | 0.66 mV | tt, 20 samples | extracted core |
| trim_error_corners | at most 1 mV | 0.65 mV | ff_hot, 10 samples each | extracted core |
| trim_accuracy, after trim, -40 to 85 C, 1.62 to 1.98 V | at most 4.5 mV | 4.14 mV | tt, 20 samples | extracted core |
| trim_accuracy_corners | at most 9 mV | 6.75 mV | ss_cold, 10 samples each | extracted core |
| trim_margin, code's distance from either end | at least 4 steps | 21 steps | tt, 20 samples | extracted core |
| trim_margin_corners | at least 4 steps | 14 steps | ff_hot, 10 samples each | extracted core |
| trim_oneshot, one-shot code against the search | at most 1 step | 1 | tt, 20 samples | extracted core |
| trim_oneshot_corners | at most 1 step | 1 | ss_cold and ff_hot, 10 samples each | extracted core |
| trim_step and trim_step_min, every step between adjacent codes | 0.1 to 0.2 % | 0.148 to 0.164 % | every corner | extracted core |
| trim_range and trim_range_hi, codes 000000 and 111111 against the middle | at least 4 % | -4.97 and +4.82 % | ss_cold | extracted core |
| trim_settle_step, settling within 0.5 mV after a one-code change | at most 100 us | 79.1 us | ss_cold | extracted core |
| trim_settle_range, the same after a whole-range change | at most 500 us | 402.9 us | ss_cold | extracted core |
| core_headroom, least VSD over VDSAT of the core's mirror units | at least 50 mV | 79.3 mV | ss_cold (M9) | schematics of the core's blocks |
| pm_buf_mismatch, buffer phase margin in every sample | at least 60 deg | 67.4 deg | ff_hot, 60 samples | extracted core |
| startup_fast_cold, start-up at ff, -40 C, 1.98 V | at most 50 us | 11.3 us | ff_hot at -40 C | extracted core |
| kick, kick current 40 us after the enable edge | at most 1 % of the core current | 5.0e-8 % | ff_hot | schematics of the core's blocks |
| iptat, PTAT current of the block run | 1.2 to 4.8 uA | 1.65 to 3.08 uA | ss_cold, ff_hot | schematics of the core's blocks |
| tail_headroom, amplifier tail VSD above VDSAT, INP at 0.48 V | at least 50 mV | 76.3 mV | ss_cold | extracted core |
| load_sag, output sag under a 1.4 uA load step | at most 1 mV | 0.74 mV | ss_cold | extracted core |
| decap_low, decoupling at 0.6 V | at least 450 pF | 884 pF | ff_hot | schematic of nelda_decap |
| mismatch_extremes, output sigma | at most 10 mV | 7.22 mV | ss_cold, 30 samples | extracted core |
| mismatch_window, every sample's VREF | 810 to 990 mV | 881.6 to 912.2 mV | ff_hot, ss_cold | extracted core |
| mismatch_start, every sample's V(R1) | 42 to 108 mV | 51.6 to 82.5 mV | ss_cold, ff_hot | extracted core |
| idd_off, supply current with EN low | at most 1000 nA | 61.0 nA | ff_hot | extracted core |
| zero_state_release, start-up out of the zero-current state | at most 50 us | 1.29 us | ss_cold, 30 samples | extracted core |
| model_ptat_slope, PTAT slope of the model's block run against the whole circuit | at most 1 % | 0.0049 % | ss_cold | schematic block run against the extracted core |
| noise_estimate, block estimate over the whole circuit's noise, 10 Hz to 1 MHz | 0.8 to 1.25 | 0.994 to 1.000 | ss_cold, ff_hot | .noise of schematic blocks against the extracted core |
| range_down, settling after RANGE falls | at most 50 us | 4.16 us | ss_cold | extracted core |
| range_up, settling after RANGE rises | at most 50 us | 5.30 us | ss_cold | extracted core |
| reenable, settling after EN rises from 50 us low | at most 50 us | 16.3 us | ss_cold | extracted core |
| return_1us, settling after the supply returns over 1 us from 20 or 200 us off | at most 50 us | 17.6 us | ss_cold, 1.62 V | extracted core |
| return_10us, the same over a 10 us return ramp | at most 50 us | 25.4 us | ss_cold, 1.62 V | extracted core |

The benches psrr, ripple and ripple_500k drive EN and RANGE from a quiet source of their own, and the datasheet's section on supply rejection says why their figures at ff_hot hold only under that drive. quick_ramp_10us holds with 0.34 us to spare at ss_cold and 1.62 V. After a supply interruption of 20 or 200 us, with the circuit settled before it and EN tied to the supply, VREF is within 1 % again 6.0 to 17.6 us after the start of a 1 us return ramp and 15.2 to 25.4 us after the start of a 10 us one, at both supply ends of every corner (rows return_1us and return_10us). While the bypass is on, CF charges from R3's tap through the selected path of the tree, so the switches are 1.68 um wide, and the last part of the start is the buffer slewing the 1 nF decoupling.

signoff/nelda_core.toml holds the drawn core to its own row vcore, the core voltage with the amplifier as its load, 447.7 to 452.4 mV against 405 to 495 mV on the extraction at every corner, and to row core_area. The core measures 48,377 um² against at most 36,000 um², so core_area is the one row left open: four floorplans, each LVS, DRC and antenna clean, are recorded in doc/floorplans and named by the row's `out_of_reach`, and `signoff/pending` lists it. The outlines of the blocks alone take 31,610 um², so the capacitor bands and the full-width n-well band must be replanned to meet it.

The planted faults are caught in the same CI run. ctat_no_compensation (the 55 pF at NA left out of the schematic and the drawn core) gives a phase margin of -80.0 to -79.5 deg in stab_ctat. kick_never_releases (the kick's gate tied to ENB in place of Q2, in the schematic and the drawn core) lifts the transistors' output while the model's block runs, which hold no start-up, stay where they were, so row model fails at every corner with err_mv 128.8 to 203.7 mV. trim_swapped_levels (the controls of the tree's first two levels swapped, in the schematic and the drawn core) makes code 000010 select a tap below code 000001, and row trim_step fails at every corner with steps of -0.163 to 0.328 %. layout_open_mirror_contact (every via of one mirror unit's drain stripe left out) fails LVS. The crossings of the supply, temperature and passive corners that sign-off does not simulate are run by `make crossings` and recorded in doc/crossings.rst. The block crossings were last run before the trim and were not run again. The supply interruptions that CI leaves out (1 ms off at ss_cold, and tt and ff at -40 C and 1.62 V) settle in 9.1 to 24.6 us (`python -m nelda.crossings --interrupt` at commit 597dc08).

The output noise at tt is 35.8 uV rms from 0.1 to 10 Hz and 77.9 uV rms from 10 Hz to 1 MHz (.noise of the whole circuit on the extracted core, an estimate because ngspice's devices are silent in transient). The noise bench prints each block's share, and the trim string and tree count with the filter.

`signoff/pending` holds two rows: antenna, whose reason starts with 'tool:' because signoff checks no antennas (`make antenna`, which CI runs, stands in for it), and core_area with its recorded floorplans. signoff/nelda_ref.toml ends SIGNOFF PASS and signoff/nelda_core.toml SIGNOFF OPEN on core_area alone.

## Trim

The fine string of 63 units (res_high_po_1p41, l = 1.3 um, 578 ohm each) lies across one of R3's nine units, so it carries 17.5 % of that unit's current and the contact heads, which have no temperature coefficient in the kit's model, move the span's coefficient by only 3 %. A step is 101 ohm, 0.148 to 0.164 % of VREF, and the range reaches -4.97 % and +4.82 % of the middle code or more at every corner. The tree drives only RF and the buffer's gate, so no DC current flows through its switches. Production trim runs at 27 C and 1.8 V on the 0.9 V range: VREF is measured at the middle code, the one-shot code follows from the error and the step (`nelda/trim.py`), and a check measurement confirms it. The procedure, its waits and the post-trim accuracy at every corner are in [doc/trim.rst](doc/trim.rst).

| corner, trimmed at 27 C and 1.8 V | samples | found codes | error at the trim point | largest error, -40 to 85 C, 1.62 to 1.98 V | limit |
|---|---|---|---|---|---|
| tt | 20 | 22 to 42 | 0.66 mV | 4.14 mV | 4.5 mV |
| ss_cold process and passives | 10 | 23 to 43 | 0.53 mV | 6.75 mV | 9 mV |
| ff_hot process and passives | 10 | 30 to 49 | 0.65 mV | 5.82 mV | 9 mV |

The post-trim error over temperature follows each corner's box TC, because the trim leaves the zero-slope temperature in place. At ss_cold it lies near 85 C, so a part trimmed at 27 C keeps its drift towards -40 C. The model's step, from the tap ratios of a block run of the nelda_sum schematic, is 0.156 % against 0.155 % on the transistors at 27 C (0.42 to 0.49 % of a step high), and its one-shot code equals the procedure's at every corner.

## Supply current

The start-up's leaker adds the current of its chain of four long PMOS, 0.1 to 0.3 uA, and the trim adds none. The figures come from `signoff sim signoff/nelda_ref.toml iq --corner CORNER` on the extracted core, at commit 795efb5 before the leaker and at commit 597dc08 after it. Row idd holds the current at tt only, and at ff_hot the part now draws just over 100 uA.

| corner | before (795efb5) | after (597dc08) |
|---|---|---|
| tt | 75.17 uA | 75.38 uA |
| ss_cold | 52.86 uA | 52.98 uA |
| ff_hot | 99.79 uA | 100.12 uA |

## CI time

The whole `.ci/run` on a clean clone with an empty HOME took 27 min 11 s of wall time on 8 cores (commit 597dc08), of which the spec group of `signoff run signoff/nelda_ref.toml` took 22 min 36 s and its three planted faults 2 min 56 s. The rest (the virtual environment, the tests, the antenna check, the gm/ID tables and the whole of signoff/nelda_core.toml) took about 1.7 min. The table gives each bench of that run, with its runs over the three corners, supply ends and samples, and its simulation time summed over the runs and divided by the 8 cores. The column adds up to 22.1 min, against the 22.6 min of wall time of that group.

| bench | runs | minutes on 8 cores |
|---|---|---|
| trim | 40 (20 samples at tt, 10 at ss_cold and at ff_hot) | 3.98 |
| dac | 3 | 2.45 |
| ramp | 6 (both supply ends) | 1.88 |
| mismatch | 90 (30 samples at each corner) | 1.66 |
| ready_codes | 6 (both supply ends) | 1.61 |
| stab_buf | 63 (three corners, and 30 samples at ss_cold and ff_hot) | 1.57 |
| startup | 7 (both supply ends, and ff_hot at -40 C) | 1.52 |
| modes | 9 (each corner at its own supply and at both supply ends) | 1.45 |
| ripple | 3 | 1.24 |
| interrupt | 12 (both supply ends, 20 and 200 us off) | 1.10 |
| false_state | 90 (30 samples at each corner) | 1.05 |
| model | 3 | 0.59 |
| trim_codes | 3 | 0.54 |
| ripple_500k | 3 | 0.40 |
| tc | 3 | 0.26 |
| load, trim_settle, main, noise, kick, iq_off, stab_ctat, psrr, ptat, iq, headroom, core_headroom, decap | 33 | 0.76 |

The run time varies from run to run on this machine. A second clean-clone run with the same benches and figures (commit 11295fa) took 31 min 58 s, with the spec group at 27 min 10 s and each bench 2 to 55 % slower than in the run above, and the run of commit 925b8a7, with modes at 20 ns and ripple_500k at 2 ns, took 33 min 36 s. The budget of 30 minutes therefore holds only on the faster runs. signoff starts the benches in the order of their rows, so the rows of trim_codes stand before those of the trim samples, whose short runs fill the end of the group. Benches that average a settled output (main, mismatch, iq, iq_off, load) step at 100 ns, which left their figures unchanged where it was checked (`signoff sim` of mismatch at tt, 898.71 mV at both 20 and 100 ns). ready_codes and modes step at 50 ns (modes moved by at most 0.39 us against 20 ns, reenable at tt, between the clean-clone runs of 925b8a7 and 597dc08), ripple_500k at 5 ns (the same peaks as at 2 ns within 0.03 uV at the three corners), and interrupt at 200 ns (under 0.2 us against 50 ns at ss_cold). startup and ramp keep 20 ns. At 100 ns their settling moved by up to 0.5 us (`signoff sim` of startup at tt and of ramp at ss_cold), and at 50 ns the start from EN moved by up to 0.4 us and the bypass step by up to 0.03 mV (`signoff sim` of startup at the three corners and both supply ends). The longest single run is one dac run of 7.1 min, which sets the least time of the whole run. A trim sample takes 48 s, a stab_buf sample 12 s and a mismatch sample 9 s. The trim search runs 20 samples at tt, not 30, to keep the whole run under 30 minutes.

## Layout

`layout/nelda_core.py` draws nelda_core with gdstk into build/gds/nelda_core.gds (`make layout`) from the kit's layers and unit devices in `layout/kit.py` (finger pairs, resistor units, the gate-capacitor unit of both the CTAT and the filter capacitors, MIM, tap strips, guard rings, via stacks), and `layout/plot.py` draws doc/layout.png from it. The core measures 186.0 x 259.4 um, an area of 48,377 um² as signoff reports it (the implant of the substrate ring is included), which misses the 36,000 um² of row core_area. Magic DRC and the kit's KLayout deck are clean, netgen LVS matches with the MOS gate capacitors compared, and Magic's antenna check finds no violation. The extraction holds 525 devices and 4.41 pF of wiring capacitance in 2,699 capacitors. VDD carries 1.67 pF, VSS 2.84 pF, NA 503 fF, VCP 108 fF and VCORE 396 fF, of which 374 fF is to VSS and 0.17 fF to VDD.

![nelda_core layout](doc/layout.png)

The rows run from top to bottom: the PMOS mirror, the PMOS cascodes and start-up logic, the long PMOS devices (ending in the four 0.42/15 um devices that feed the start-up's leaker), three NMOS rows, the resistor array, the output filter and the trim string and tree. The mirror is one row of 10/8 um fingers in pairs that share a source stripe, interdigitated so that each unit's two fingers sit mirrored about the middle, with the half units M5 and M8 on the two middle fingers and a dummy at each end. The three NMOS rows hold M1 at the centre of a 3 x 3 array with the eight units of M2 around it, with a dummy finger at each end of every row. There are no dummy rows above or below the array. R2 (29 units) and R3 (9 units, placed so that both centroids fall at the middle) share one array of 32.15 um res_high_po_1p41 units with a dummy at each end, and RB and R7 share an array of 0.35 x 6.75 um units. R1 is twelve 2 x 97.5 um res_generic_po units between bare-poly dummies, in a column beside the resistor and filter rows, clear of the high-po implant and rpm.

The CTAT compensation is fifteen 20 x 20 um gates in three tiers of five beside the M1/M2 array, under the 50 x 50 um MIM xcc. The filter row holds RF (sixty 0.35 x 50 um units), the bypass switch beside its half-size dummy, and the eight gates of CF under their 50 x 50 um MIM. Below it, the 63 units of the fine string sit over the six levels of switch pairs, each level's nets on one met2 track, with the code's inverters in a small n-well at the left.

Between two rows lies a channel of met2 tracks, and every net that spans channels, and every port, has a met3 spine in a lane at the left of the rows, clear of the matched arrays. Tracks of different nets share a height wherever their spans do not meet. VCP and NA have spine columns of their own with a free column on each side, because the CTAT loop's phase margin has little room for wiring capacitance on them (60.8 deg at ff_hot). BD and BDB are kept apart (6.4 fF), because their coupling acts through the first inverter's gain and delayed the bypass release by 1.4 us. BYP and BYPB run together, two tracks from VCORE with VSS and VT between them, and couple 0.25 and 0.28 fF onto VCORE and 0.09 and 0.06 fF onto VT. VX and EN couple 0.14 fF.

The mirror's sources rise through a via stack each to a 3 um met4 strap over the row, fed from the VDD spine at its left end. The extraction holds capacitance only, so the script prints the drop by calculation: at 3.08 uA a unit (ff_hot) the sources sit 0.006 to 0.024 mV below the feed, 0.018 mV apart. The strap is a supply drawn alike over every unit, and no signal wire crosses the matched units.

Three nets reach the rest of their net one metal higher, to avoid antenna violations: xctat.ENB and BYPB through met4, and TRIM4 and TRIM5, which drive few gates, through met3. VCORE is labelled on met3 at the bottom edge beside the filter, TRIM0 to TRIM5 on met2 at the bottom edge below the tree, and every other port on met3 at the top edge.

signoff checks no antennas, so `make antenna` runs Magic's antenna check on every drawn GDS (today build/gds/nelda_core.gds) and fails on any violation.

## Commands

| command | what it does |
|---|---|
| `make sim` | draws the core and runs the main bench at tt, printing VREF on both ranges |
| `make layout` | draws the core into build/gds/nelda_core.gds |
| `make plots` | redraws doc/layout.png from the GDS |
| `make datasheet` | redraws the datasheet's plots in doc/ from the runs of the last `signoff run signoff/nelda_ref.toml`, and doc/layout.png |
| `make check` | runs the tests, the antenna check, rebuilds the gm/ID tables, draws the core and runs `signoff run` on signoff/nelda_core.toml and signoff/nelda_ref.toml, and fails if any of them fails |
| `make antenna` | runs Magic's antenna check on every GDS under build/gds/, printing each violation |
| `make crossings` | runs the block benches at the crossings of the specification's ranges and the supply interruptions that CI leaves out (1 ms off at ss_cold, tt and ff at -40 C and 1.62 V), then stab_buf under 30 mismatch samples at slow MOS with low passives, -40 C and 1.62 V, outside CI (`--jobs 6`; the make target runs three) |
| `python -m nelda.crossings --interrupt` | runs those supply interruptions alone |
| `make resistors` | measures the kit's polysilicon resistors over temperature at the three corners |
| `python -m nelda.tree` | types out the trim string and tree in cells/nelda_sum.spice between its marker lines (`--check` compares, and a test runs it) |

`make setup` makes the virtual environment under build/ with the pinned numpy, matplotlib, pytest and gdstk, and every command calls it. `.ci/run` installs what the machine lacks and calls `make check`.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `signoff run` ends on one verdict line, and only SIGNOFF PASS is signed off. While a row or part stands in `signoff/pending` the run ends SIGNOFF OPEN and no release is cut.

Decks that reach the core through nelda_ref probe its inner nets by their names in the flat extraction (`xdut.xcore.xptat_sr1`), because signoff maps schematic names only below a listed cell placed in the deck itself. These decks fail under `signoff sim --schematic`. The command benches (model, noise, trim, trim_codes, trim_settle) read $SIGNOFF_NETLIST and name the nets to match either netlist.

## Resistor choice

`make resistors` (`python -m nelda.resistors`) measures the kit's polysilicon resistors in ngspice from -40 to 85 C at the three corners and fits R(T) about 27 C.

| resistor | sheet at tt (ohm/sq) | tc1 (1/K) | tc2 (1/K²) | spread at ss_cold, ff_hot |
|---|---|---|---|---|
| res_high_po_0p35 | 348 | 4.90e-4 | 1.18e-6 | +10.1 %, -11.7 % |
| res_high_po_1p41 | 325 | 4.85e-4 | 1.17e-6 | +12.9 %, -14.0 % |
| res_generic_po (W = 1 um) | 51.1 | 8.92e-4 | 8.44e-7 | +18.1 %, -14.6 % |
| res_xhigh_po_0p35 | 2582 | -7e-7 | -2e-8 | +15.0 %, -15.0 % |

res_xhigh_po loses its temperature coefficient in ngspice (the model gives -2.47e-3/K for its body), so a design that relied on it could not be shown in simulation, and it is not used. With the ratio set for zero slope at 27 C at tt, the first-order estimate of the remaining box spread of VCORE is:

| R1 | R2 and R3 | PTAT share | tt | ss_cold | ff_hot (ppm/C) |
|---|---|---|---|---|---|
| res_high_po | res_high_po | 0.281 | 15.6 | 13.5 | 18.0 |
| res_high_po | res_generic_po | 0.258 | 24.8 | 22.4 | 27.4 |
| res_generic_po | res_high_po | 0.313 | 5.0 | 3.4 | 8.5 |
| res_generic_po | res_generic_po | 0.286 | 14.3 | 12.3 | 16.7 |

R1 is res_generic_po and R2 and R3 are res_high_po, the pair with the least curvature. The cost is that R3/R1 becomes a ratio of two types, which moves with the passive corner. In the whole circuit this leaves 19.2 ppm/C at tt and 48.3 ppm/C at ss_cold (extracted core, from the CI run above). The trim string across one R3 unit is res_high_po too. The divider in nelda_fbdiv is res_high_po.

## Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written except the trim string and tree of nelda_sum, typed out by nelda/tree.py |
| benches/ | ngspice decks and the bench SAR DAC |
| nelda/ | gm/ID tables and their generator, resistor characterisation, measurements, the model and its noise estimate, the trim's one-shot code and its benches, the antenna check, datasheet plots, crossing runs |
| signoff/ | the two sign-off configurations, the copied locked limits (with those of the blocks still to be drawn) and the pending list |
| layout/ | the kit's layers and unit devices (kit.py), the gdstk script that draws nelda_core, and its plot |
| crossings/ | the configuration of the crossing runs, kept out of signoff/ |
| tests/ | pytest tests, test inputs (cases/), planted faults (faults/) |
| doc/ | datasheet and its plots, production trim, design review, design failures, the recorded core floorplans (floorplans/), resistor characterisation, crossing runs |
