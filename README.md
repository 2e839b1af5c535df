# nelda-ref

nelda-ref is a MOS-only current-mode voltage reference on SKY130 (sky130A, nfet_01v8 and pfet_01v8) for the 10-bit SAR ADC of a low-power receiver. A sub-threshold ΔVGS pair sets a PTAT current across R1, the VGS of a sub-threshold device held by a feedback loop sets a CTAT current across R2, and both are mirrored into R3 to give a 0.45 V core voltage. An RC low-pass of 3.0 Mohm into 22 pF (a pole near 2.4 kHz) carries it to VCORE, so that neither the core's noise nor the supply ripple on R3 reaches the buffer above a few kilohertz. A two-stage buffer gains VCORE by 2 (0.9 V range) or 4/3 (0.6 V range) into about 1 nF of on-chip decoupling. The start-up kicks the PTAT core, then feeds a start current into the CTAT loop's compensation node until the loop nears its operating point, and bypasses the filter's resistor until the core has settled. The output then pauses at the PTAT share of its value for at most 3.5 us (ss_cold), where it waited 10 to 20 us before. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. The technique follows Ma Yue, "A 46.468 μW Low-Power Bandgap Voltage Reference" (sections II.B to II.D, PTAT, CTAT and reference generator), moved from its 0.18 μm process to SKY130 and given a buffer, a range pin and an enable pin. The core (start-up, PTAT, CTAT, summing stage and filter) is drawn by a gdstk script and simulated from its extracted layout. The buffer, divider and decoupling are still schematics. A Python model built from block runs follows the extracted output over temperature (row model). The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 VDD ─────┬──────────────┬───────────────────┬──────────────────────────┐
          │              │                   │                          │
 EN ──► nelda_startup ─► nelda_ptat ──VBP,VBPC──► nelda_ctat            │
          │  (kicks,     (M1..M4, R1)        │   (M5..M9, R2, Cc)       │
          │  NA start,   │   │ VBP,VBPC      │ VCP ▲ NA start           │
          │  BYP)        │   ▼               ▼                          │
          │     BYP ──►  │  nelda_sum (M10, M11, R3 ─VR3─ RF, CF) ──► VCORE 0.45 V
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
| VREF | output | reference into the decoupling and the ADC's DAC |

EN and RANGE are CMOS levels of VDD. Each block makes its own complement with one inverter, so the IP has no logic.

## Results

The figures below come from the whole `signoff run signoff/nelda_ref.toml` of `.ci/run` on a clean clone of commit 578253c, at the corners tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). In every deck that holds the core, nelda_core is simulated from its drawn layout, extracted by Magic with wiring capacitance. nelda_amp, nelda_fbdiv and nelda_decap are simulated from their schematics (kit devices with junction areas and estimated wire loads), and rows kick, iptat and core_headroom come from block benches of the core's four schematics. The source column says which. signoff's own table marks every row "met on the schematic", because each of these decks still holds at least one block that is not drawn. The worst value over the corners is given, with the corner where it falls. All figures are on the 0.9 V range and before trim unless the row says otherwise.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| vref_typ, output on the 0.9 V range | 882 to 918 mV | 898.5 mV | tt | extracted core | met |
| vref_lo_typ, output on the 0.6 V range | 588 to 612 mV | 600.0 mV | tt | extracted core | met |
| vref, 0.9 V range at every corner | 810 to 990 mV | 892.9 to 900.5 mV | ff_hot, ss_cold | extracted core | met |
| vref_lo, 0.6 V range at every corner | 540 to 660 mV | 596.1 to 601.5 mV | ff_hot, ss_cold | extracted core | met |
| tc, box method, -40 to 85 C | at most 200 ppm/C | 46.8 ppm/C | ss_cold | extracted core | met |
| mismatch, output sigma at 27 C | at most 10 mV | 6.06 mV | tt, 30 samples | extracted core | met |
| psrr_dc, DC PSRR at VREF | at least 40 dB | 44.8 dB | ss_cold | extracted core | met |
| ripple, 50 mV 10 MHz supply square wave | at most 10 mV | 0.16 mV | ss_cold | extracted core | met |
| dac, error at each DAC bit decision | at most 2 mV | 1.13 mV | ss_cold | extracted core | met |
| ramp_1us, settling after a 1 us supply ramp | at most 50 us | 17.0 us | ss_cold, 1.62 V | extracted core | met |
| ramp_10us, settling after a 10 us supply ramp | at most 50 us | 24.8 us | ss_cold, 1.62 V | extracted core | met |
| idd, supply current | at most 100 uA | 75.1 uA | tt | extracted core | met |
| pm_buf, buffer phase margin, worse range | at least 60 deg | 68.8 deg | ff_hot, 0.6 V range | extracted core | met |
| pm_ctat, CTAT loop phase margin | at least 60 deg | 61.5 deg | ff_hot | extracted core | met |
| startup_en, settling from the enable edge | at most 50 us | 16.9 us | ss_cold, 1.62 V | extracted core | met |
| startup_slow, settling after a 1 ms supply ramp | at most 50 us | 0 us | every corner | extracted core | met |
| model, model against the 0.9 V output, -40 to 85 C | at most 3 mV | 0.76 mV | ff_hot | model from schematic block runs, against the extracted core | met (0.41 mV at tt, 0.55 mV at ss_cold) |
| tc_typ (stretch) | at most 90 ppm/C | 20.3 ppm/C | tt | extracted core | met |
| psrr_100k (stretch) | at least 25 dB | 45.9 dB | ss_cold | extracted core | met (50.5 dB at tt, 54.9 dB at ff_hot) |

The project's own rows, from the design review and the block runs:

| row | limit | figure | where | source |
|---|---|---|---|---|
| psrr_worst, least rejection from 1 Hz to 100 MHz, 0.9 V range | at least 38 dB | 44.8 dB | ss_cold, at DC | extracted core |
| psrr_worst_lo, the same on the 0.6 V range | at least 38 dB | 49.5 dB | ss_cold, at DC | extracted core |
| ripple_500k, 50 mV 500 kHz supply square wave | at most 1 mV | 0.24 mV | ss_cold | extracted core |
| noise_hf, output noise from 10 Hz to 1 MHz | at most 100 uV rms | 80.8 uV rms | ff_hot | .noise estimate, extracted core |
| noise_lf, output noise from 0.1 to 10 Hz | at most 45 uV rms | 35.8 uV rms | tt | .noise estimate, extracted core |
| quick_startup_en, settling from the enable edge | at most 25 us | 16.9 us | ss_cold, 1.62 V | extracted core |
| quick_ramp_1us, settling after a 1 us supply ramp | at most 25 us | 17.0 us | ss_cold, 1.62 V | extracted core |
| quick_ramp_10us, settling after a 10 us supply ramp | at most 25 us | 24.8 us | ss_cold, 1.62 V | extracted core |
| quick_reenable, settling after EN rises from 50 us low | at most 25 us | 16.8 us | ss_cold, 1.62 V | extracted core |
| core_headroom, least VSD over VDSAT of the core's mirror units | at least 50 mV | 79.3 mV | ss_cold (M9) | schematics of the core's blocks |
| pm_buf_mismatch, buffer phase margin in every sample | at least 60 deg | 67.7 deg | ff_hot, 60 samples | extracted core |
| startup_fast_cold, start-up at ff, -40 C, 1.98 V | at most 50 us | 10.6 us | ff_hot at -40 C | extracted core |
| kick, kick current 40 us after the enable edge | at most 1 % of the core current | 5.0e-8 % | ff_hot | schematics of the core's blocks |
| iptat, PTAT current of the block run | 1.2 to 4.8 uA | 1.65 to 3.08 uA | ss_cold, ff_hot | schematics of the core's blocks |
| tail_headroom, amplifier tail VSD above VDSAT, INP at 0.48 V | at least 50 mV | 76.3 mV | ss_cold | extracted core |
| load_sag, output sag under a 1.4 uA load step | at most 1 mV | 0.68 mV | ss_cold | extracted core |
| decap_low, decoupling at 0.6 V | at least 450 pF | 884 pF | ff_hot | schematic of nelda_decap |
| mismatch_extremes, output sigma | at most 10 mV | 6.71 mV | ss_cold, 30 samples | extracted core |
| mismatch_window, every sample's VREF | 810 to 990 mV | 878.6 to 914.5 mV | ff_hot, ss_cold | extracted core |
| mismatch_start, every sample's V(R1) | 42 to 108 mV | 52.0 to 82.0 mV | ss_cold, ff_hot | extracted core |
| idd_off, supply current with EN low | at most 1000 nA | 53.5 nA | ff_hot | extracted core |
| zero_state_release, start-up out of the zero-current state | at most 50 us | 1.29 us | ss_cold, 30 samples | extracted core |
| model_ptat_slope, PTAT slope of the model's block run against the whole circuit | at most 1 % | 0.0049 % | ss_cold | schematic block run against the extracted core |
| noise_estimate, block estimate over the whole circuit's noise, 10 Hz to 1 MHz | 0.8 to 1.25 | 0.994 to 1.000 | ss_cold, ff_hot | .noise of schematic blocks against the extracted core |
| range_down, settling after RANGE falls | at most 50 us | 4.16 us | ss_cold | extracted core |
| range_up, settling after RANGE rises | at most 50 us | 5.30 us | ss_cold | extracted core |
| reenable, settling after EN rises from 50 us low | at most 50 us | 16.8 us | ss_cold | extracted core |

quick_ramp_10us holds with 0.25 us to spare at ss_cold and 1.62 V. The core has settled about 2 us before that, and the rest is the buffer slewing the 1 nF decoupling at about 64 mV/us.

signoff/nelda_core.toml holds the drawn core to its own row vcore, the core voltage with the amplifier as its load, 447.6 to 452.2 mV against 405 to 495 mV on the extraction at every corner, and to row core_area, 43,861 um² against at most 45,349 um².

The planted faults are caught in the same CI run. ctat_no_compensation (the 55 pF at NA left out of the schematic and the drawn core) gives a phase margin of -77.8 to -77.4 deg in stab_ctat. kick_never_releases (the kick's gate tied to ENB in place of Q2, in the schematic and the drawn core) lifts the transistors' output while the model's block runs, which hold no start-up, stay where they were, so row model fails at every corner with err_mv 128.4 to 203.2 mV. layout_open_mirror_contact (the only via of mirror unit XM3's drain left out) fails LVS. The crossings of the supply, temperature and passive corners that sign-off does not simulate are run by `make crossings` and recorded in doc/crossings.rst.

The output noise at tt is 35.8 uV rms from 0.1 to 10 Hz and 77.9 uV rms from 10 Hz to 1 MHz (.noise of the whole circuit on the extracted core, an estimate because ngspice's devices are silent in transient). The noise bench prints each block's share. At tt the core and its filter give 56 uV rms (the filter's own kT/C 27 uV of it) and the buffer 54 uV rms. The filter is the bottom row of the drawn core, 143 x 61 um (8,700 um²): RF takes 60 x 54 um with its end dummies, and the eight gates of CF with the 50 x 50 um MIM stacked over them take the other 81 um of the row.

`signoff/pending` holds one row, antenna. Its reason starts with 'tool:' because signoff checks no antennas, and `make antenna`, which CI runs, stands in for it. Both configurations end SIGNOFF PASS.

## CI time

The whole `.ci/run` on a clean clone with an empty HOME took 8 min 55 s of wall time on 8 cores (commit 578253c), of which the spec group of `signoff run signoff/nelda_ref.toml` took 7 min 32 s. The table gives each bench of that run, with its runs over the three corners, supply ends and samples, and its simulation time summed over the runs and divided by the 8 cores. The column adds up to 7.4 min, against the 7.5 min of wall time of that group. The two planted faults of nelda_ref took 29 s more, and the whole of signoff/nelda_core.toml about 30 s.

| bench | runs | minutes on 8 cores |
|---|---|---|
| mismatch | 90 (30 samples at each corner) | 1.82 |
| modes | 9 (each corner at its own supply and at both supply ends) | 1.17 |
| false_state | 90 (30 samples at each corner) | 0.80 |
| dac | 3 | 0.77 |
| stab_buf | 63 (three corners, and 30 samples at ss_cold and ff_hot) | 0.58 |
| ramp | 6 (both supply ends) | 0.47 |
| startup | 7 (both supply ends, and ff_hot at -40 C) | 0.43 |
| ripple | 3 | 0.34 |
| ripple_500k | 3 | 0.28 |
| load | 3 | 0.21 |
| model | 3 | 0.17 |
| main | 3 | 0.13 |
| tc | 3 | 0.08 |
| iq_off, noise, iq, kick, psrr, ptat, stab_ctat, core_headroom, headroom, decap | 24 | 0.17 |

The longest single run is one dac run of 2.1 min, which sets the least time of the whole run. A stab_buf sample takes 4 to 5 s, a core_headroom run 1.3 s and a ripple_500k run 44 s.

## Layout

`layout/nelda_core.py` draws nelda_core with gdstk into build/gds/nelda_core.gds (`make layout`), and `layout/plot.py` draws doc/layout.png from it. The core measures 189.4 x 231.0 um, an area of 43861 um² as signoff reports it (the implant of the substrate ring is included), which is under the 45349 um² of row core_area. Magic DRC and the kit's KLayout deck are clean, netgen LVS matches, and Magic's antenna check finds no violation. The extraction holds 3.5 pF of wiring capacitance in 1073 capacitors. VDD carries 1.41 pF, VSS 2.48 pF, NA 0.51 pF, VR3 81 fF and VCORE 391 fF, of which 372 fF is to VSS and none to VDD.

![nelda_core layout](doc/layout.png)

The rows run from top to bottom: the PMOS mirror, the PMOS cascodes and start-up logic, three NMOS rows, the resistor array and the output filter. The mirror is one array of 20/8 um finger pairs with the units in sequence M5, M11a, M3, M9, M10, M4, M11b, M8 (M5 and M8 are the half units at the ends), not interdigitated, with a dummy at each end. The three NMOS rows hold M1 at the centre of a 3 x 3 array with the eight units of M2 around it. R2 (31 units) and R3 (9 units, spread so that both centroids fall at the middle) share one array of 30 um res_high_po_1p41 units with a dummy at each end. RB (24 units) and R7 (13 units) share an array of 0.35 x 6.75 um units. R1 stands apart in its own column of six 2 x 195 um res_generic_po units between bare-poly dummies, clear of the high-po implant and rpm.

Every net that spans channels runs on a met3 spine at the left of the rows. The spines lie over xmp1, xmp2, xmnp, the small NMOS devices and the RB/R7 array, and the mirror, the M1/M2 array and the R2/R3 array start to the right of them. The script stops if a spine would reach one of these arrays.

The CTAT compensation is a block of fifteen 20 x 20 um MOS gates in three tiers of five, beside the M1/M2 array, under the 50 x 50 um MIM (xcc). The channels inside the array are stretched to the height of the block. The gates join the MIM's top plate through a met4 lead, and the tap strips between the tiers are tied to the guard ring at the right. The output filter is the bottom row: RF (sixty 0.35 x 50 um units), the bypass switch, and the eight 20 x 20 um gates of CF in two islands under the 50 x 50 um MIM of CF, whose bottom plate is on VSS. The n-well region and the region of the NMOS, resistor and filter rows each have a guard ring, inside a substrate ring round the whole core. VCORE is labelled on met3 at the bottom edge beside the filter, so its spine stays clear of the n-well region. Every other port is labelled on met3 at the top edge.

Two nets reach the rest of their net one metal higher, to avoid antenna violations: the xctat.ENB spine joins the track of xoffa's gate through met4, and the track of the SK gates joins its spine through met3. The mirror's sources draw their current from one met2 VDD track of 164 um, about 68 ohm, so the far unit sits 0.73 mV below the near one at 21.6 uA (seven units at the ff_hot PTAT current). The script prints this figure, since the extraction holds capacitance only.

signoff checks no antennas, so `make antenna` runs Magic's antenna check on every drawn GDS (today build/gds/nelda_core.gds) and fails on any violation. It finds none on the core.

## Commands

| command | what it does |
|---|---|
| `make sim` | draws the core and runs the main bench at tt, printing VREF on both ranges |
| `make layout` | draws the core into build/gds/nelda_core.gds |
| `make plots` | redraws doc/layout.png from the GDS |
| `make datasheet` | redraws the datasheet's plots in doc/ from the runs of the last `signoff run signoff/nelda_ref.toml`, and doc/layout.png |
| `make check` | runs the tests, the antenna check, rebuilds the gm/ID tables, draws the core and runs `signoff run` on signoff/nelda_core.toml and signoff/nelda_ref.toml, and fails if any of them fails |
| `make antenna` | runs Magic's antenna check on every GDS under build/gds/, printing each violation |
| `make crossings` | runs the block benches at the crossings of the specification's ranges, then stab_buf under 30 mismatch samples at slow MOS with low passives, -40 C and 1.62 V, outside CI (12 min 40 s of wall time with six runs at once, `--jobs 6`; the make target runs three) |
| `make resistors` | measures the kit's polysilicon resistors over temperature at the three corners |

`make setup` makes the virtual environment under build/ with the pinned numpy, matplotlib, pytest and gdstk, and every command calls it. `.ci/run` installs what the machine lacks and calls `make check`.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `signoff run` ends on one verdict line, and only SIGNOFF PASS is signed off. While a row or part stands in `signoff/pending` the run ends SIGNOFF OPEN and no release is cut.

Decks that reach the core through nelda_ref probe its inner nets by their names in the flat extraction (`xdut.xcore.xptat_sr1`), because signoff maps schematic names only below a listed cell placed in the deck itself. These decks fail under `signoff sim --schematic`.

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

R1 is res_generic_po and R2 and R3 are res_high_po, the pair with the least curvature. The cost is that R3/R1 becomes a ratio of two types, which moves with the passive corner. In the whole circuit this leaves 16.3 ppm/C at tt and 53.4 ppm/C at ss_cold (extracted core, from the CI run above). The divider in nelda_fbdiv is res_high_po.

## Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written |
| benches/ | ngspice decks and the bench SAR DAC |
| nelda/ | gm/ID tables and their generator, resistor characterisation, measurements, the model and its noise estimate, the antenna check, datasheet plots, crossing runs |
| signoff/ | the two sign-off configurations, the copied locked limits (with those of the blocks still to be drawn) and the pending list |
| layout/ | the gdstk script that draws nelda_core, and its plot |
| crossings/ | the configuration of the crossing runs, kept out of signoff/ |
| tests/ | pytest tests, test inputs (cases/), planted faults (faults/) |
| doc/ | datasheet and its plots, design review, design failures, resistor characterisation, crossing runs |
