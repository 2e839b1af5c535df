# nelda-ref

nelda-ref is a MOS-only current-mode voltage reference on SKY130 (sky130A, nfet_01v8 and pfet_01v8) for the 10-bit SAR ADC of a low-power receiver. A sub-threshold ΔVGS pair sets a PTAT current across R1, the VGS of a sub-threshold device held by a feedback loop sets a CTAT current across R2, and both are mirrored into R3 to give a 0.45 V core voltage. A two-stage buffer gains it by 2 (0.9 V range) or 4/3 (0.6 V range) into about 1 nF of on-chip decoupling. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. The technique follows Ma Yue, "A 46.468 μW Low-Power Bandgap Voltage Reference" (sections II.B to II.D, PTAT, CTAT and reference generator), moved from its 0.18 μm process to SKY130 and given a buffer, a range pin and an enable pin.

```
 VDD ─────┬──────────────┬───────────────────┬──────────────────────────┐
          │              │                   │                          │
 EN ──► nelda_startup ─► nelda_ptat ──VBP,VBPC──► nelda_ctat            │
          │  (kick)      (M1..M4, R1)        │   (M5..M9, R2, Cc)       │
          │              │   │ VBP,VBPC      │ VCP                      │
          │              │   ▼               ▼                          │
          │              │  nelda_sum (M10 PTAT, M11 CTAT, R3) ──► VCORE 0.45 V
          │              └─ IBP (1.2 uA bias sink) ────────┐      │     │
          └──────────── nelda_core ────────────────────────┼──────┘     │
                                                           ▼            │
 RANGE ─► nelda_fbdiv ──FB──► INN  nelda_amp (PMOS pair, PMOS CS) ◄─INP─ VCORE
           (4 x 250 kohm,             │ OUT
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

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads, no layout yet), in the whole `signoff run signoff/nelda_ref.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). The worst value over the corners is given, with the corner where it falls. All figures are on the 0.9 V range and before trim unless the row says otherwise.

| row | limit | figure | where | status |
|---|---|---|---|---|
| vref_typ, output on the 0.9 V range | 882 to 918 mV | 901.0 mV | tt | met |
| vref_lo_typ, output on the 0.6 V range | 588 to 612 mV | 600.8 mV | tt | met |
| vref, 0.9 V range at every corner | 810 to 990 mV | 894.5 to 903.2 mV | ff_hot, ss_cold | met |
| vref_lo, 0.6 V range at every corner | 540 to 660 mV | 596.5 to 602.3 mV | ff_hot, ss_cold | met |
| tc, box method, -40 to 85 C | at most 200 ppm/C | 53.0 ppm/C | ss_cold | met on the schematic, the core is not drawn yet |
| mismatch, output sigma at 27 C | at most 10 mV | 6.25 mV | tt, 30 samples | met |
| psrr_dc, DC PSRR at VREF | at least 40 dB | 45.9 dB | ss_cold | met on the schematic, the core is not drawn yet |
| ripple, 50 mV 10 MHz supply square wave | at most 10 mV | 1.83 mV | ss_cold | met |
| dac, error at each DAC bit decision | at most 2 mV | 1.20 mV | ss_cold | met |
| ramp_1us, settling after a 1 us supply ramp | at most 50 us | 24.8 us | ss_cold, 1.62 V | met |
| ramp_10us, settling after a 10 us supply ramp | at most 50 us | 32.6 us | ss_cold, 1.62 V | met |
| idd, supply current | at most 100 uA | 70.3 uA | tt | met |
| pm_buf, buffer phase margin, worse range | at least 60 deg | 65.7 deg | ff_hot, 0.6 V range | met |
| pm_ctat, CTAT loop phase margin | at least 60 deg | 70.4 deg | ff_hot | met |
| startup_en, settling from the enable edge | at most 50 us | 23.5 us | ss_cold, 1.62 V | met |
| startup_slow, settling after a 1 ms supply ramp | at most 50 us | 0 us | every corner | met |
| model, model against the output over temperature | at most 3 mV | none | | pending, the model is not built yet |
| tc_typ (stretch) | at most 90 ppm/C | 16.6 ppm/C | tt | met |
| psrr_100k (stretch) | at least 25 dB | 22.4 dB | ss_cold | missed (37.2 dB at tt, 40.1 dB at ff_hot) |

The project's own rows, from the design review and the block runs, are all met: start-up at fast process and -40 C in 14.7 us, the kick current 40 us after start at most 5e-8 % of the core current, IPTAT from 1.65 to 3.08 uA, the amplifier tail 76 mV above VDSAT at ss_cold with INP at 0.48 V, and an output sag of at most 0.77 mV under a 1.4 uA load step. The decoupling gives 884 pF or more at 0.6 V (stretch row).

The last whole run took 84 s of wall time on 8 cores (`time signoff run signoff/nelda_ref.toml`, 9 min 54 s of CPU). The open items are listed in `signoff/pending`, which `make check` prints: the model row, the drawn core, its kind-analog configuration, the planted faults that come with the model and the layout, and the crossing runs.

## Commands

| command | what it does |
|---|---|
| `make sim` | runs the main bench at tt and prints VREF on both ranges |
| `make check` | runs the tests, rebuilds the gm/ID tables and runs `signoff run` on each configuration in signoff/ |

`make setup` makes the virtual environment under build/ with the pinned numpy, matplotlib and pytest, and both commands call it. `.ci/run` installs what the machine lacks and calls `make check`.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice and the sky130A kit under `$PDK_ROOT`. `signoff run` ends on one verdict line, and only SIGNOFF PASS is signed off. While a row or part stands in `signoff/pending` the run ends SIGNOFF OPEN and no release is cut.

## Resistor choice

`make resistors` (`python -m nelda.resistors`) measures the kit's polysilicon resistors in ngspice from -40 to 85 C at the three corners and fits R(T) about 27 C.

| resistor | sheet at tt (ohm/sq) | tc1 (1/K) | tc2 (1/K²) | spread at ss_cold, ff_hot |
|---|---|---|---|---|
| res_high_po_0p35 | 348 | 4.90e-4 | 1.18e-6 | +10.1 %, -11.7 % |
| res_generic_po (W = 1 um) | 51.1 | 8.92e-4 | 8.44e-7 | +18.1 %, -14.6 % |
| res_xhigh_po_0p35 | 2582 | -7e-7 | -2e-8 | +15.0 %, -15.0 % |

res_xhigh_po loses its temperature coefficient in ngspice (the model gives -2.47e-3/K for its body), so a design that relied on it could not be shown in simulation, and it is not used. With the ratio set for zero slope at 27 C at tt, the first-order estimate of the remaining box spread of VCORE is:

| R1 | R2 and R3 | PTAT share | tt | ss_cold | ff_hot (ppm/C) |
|---|---|---|---|---|---|
| res_high_po | res_high_po | 0.281 | 15.6 | 13.5 | 18.0 |
| res_high_po | res_generic_po | 0.258 | 24.8 | 22.4 | 27.4 |
| res_generic_po | res_high_po | 0.313 | 5.0 | 3.4 | 8.5 |
| res_generic_po | res_generic_po | 0.286 | 14.3 | 12.3 | 16.7 |

R1 is res_generic_po and R2 and R3 are res_high_po, the pair with the least curvature. The cost is that R3/R1 becomes a ratio of two types, which moves with the passive corner. In the whole circuit this leaves 16.6 ppm/C at tt and 53.0 ppm/C at ss_cold (schematic, from the run above). The divider in nelda_fbdiv is res_high_po.

## Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written |
| benches/ | ngspice decks and the bench SAR DAC |
| nelda/ | gm/ID tables and their generator, resistor characterisation, measurements |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases/), planted faults (faults/) |
| doc/ | design review, design failures, resistor characterisation |
