nelda-ref voltage reference
===========================

nelda-ref is a MOS-only current-mode voltage reference for the 10-bit SAR ADC of a low-power receiver on SKY130 (sky130A, nfet_01v8 and pfet_01v8). A sub-threshold ΔVGS pair sets a PTAT current across R1, the VGS of a sub-threshold device held by a feedback loop sets a CTAT current across R2, and both are mirrored into R3 to give a core voltage of 0.45 V. A two-stage buffer gains it by 2 (0.9 V range) or 4/3 (0.6 V range) into about 1 nF of on-chip decoupling, which feeds the ADC's capacitive DAC. The technique follows Ma Yue, "A 46.468 μW Low-Power Bandgap Voltage Reference" (sections II.B to II.D), moved to SKY130 and given a buffer, a range pin and an enable pin. There is no trim. Every figure below is taken before trim.

.. code-block:: text

    VDD ──┬───────────────┬──────────────────┬───────────────────────┐
          │               │                  │                       │
    EN ─► nelda_startup ─► nelda_ptat ─VBP,VBPC─► nelda_ctat         │
          │  (kick)       (M1..M4, R1)       │   (M5..M9, R2)        │
          │               │                  │ VCP                   │
          │               ▼                  ▼                       │
          │              nelda_sum (M10, M11, R3) ──► VCORE 0.45 V   │
          │               └─ IBP ───────────────────┐     │          │
          └──────────── nelda_core (drawn) ─────────┼─────┘          │
                                                    ▼                │
    RANGE ─► nelda_fbdiv ──FB──► nelda_amp ◄── INP = VCORE            │
                  ▲                  │ OUT                           │
                  └──────────────────┴──► VREF ──► nelda_decap (1 nF)
                                              └──► ADC DAC (1 pF)

Sources and runs
----------------

Each figure names its source:

- extracted core: a transistor-level run of the whole nelda_ref in which nelda_core is simulated from its drawn layout, extracted by Magic with wiring capacitance, and the buffer, divider and decoupling from their schematics (kit devices with junction areas and estimated wire loads).
- schematic: a run of block schematics only.
- model: ``nelda/model.py``, from block runs of the schematics at the same corner.

Every figure comes from run A, the whole ``signoff run signoff/nelda_ref.toml`` in the CI run of commit acb6c17, or from run B, ``signoff run signoff/nelda_core.toml`` in the same CI run. The corners are tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). Minimum and maximum are taken over the three corners, and the typical value is the one at tt. Rows marked at both supplies run at 1.62 and 1.98 V at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and every return
   * - EN
     - input
     - 1 turns the reference on. 0 turns every bias off and pulls VREF to VSS.
   * - RANGE
     - input
     - 1 selects the 0.9 V range (gain 2), 0 the 0.6 V range (gain 4/3)
   * - VREF
     - output
     - reference into the on-chip decoupling and the ADC's DAC

EN and RANGE are CMOS levels of VDD. Each block makes its own complement with one inverter, so the IP contains no logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - quantity
     - minimum
     - maximum
     - unit
   * - supply voltage VDD
     - 1.62
     - 1.98
     - V
   * - die temperature
     - -40
     - 85
     - C
   * - DAC load on VREF (1 pF binary array at a 20 MHz bit rate)
     -
     - 1.4
     - uA average
   * - EN and RANGE edges, through 1 kohm
     - 1
     -
     - ns

The decoupling (nelda_decap, 884 to 896 pF at 0.6 V) is part of the IP and must not be removed, because it is the buffer's dominant pole.

Electrical characteristics
--------------------------

All figures are on the 0.9 V range unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 8 22

   * - parameter
     - limit
     - minimum
     - typical
     - maximum
     - unit
     - source
   * - output voltage, 0.9 V range
     - 810 to 990 (882 to 918 at tt)
     - 895.4
     - 902.1
     - 904.7
     - mV
     - extracted core, rows vref and vref_typ
   * - output voltage, 0.6 V range
     - 540 to 660 (588 to 612 at tt)
     - 597.1
     - 601.6
     - 603.3
     - mV
     - extracted core, rows vref_lo and vref_lo_typ
   * - temperature coefficient, box method, -40 to 85 C
     - at most 200
     - 16.3
     - 16.3
     - 53.4
     - ppm/C
     - extracted core, row tc
   * - output mismatch sigma at 27 C, 30 samples
     - at most 10
     -
     - 6.46
     -
     - mV
     - extracted core, row mismatch
   * - output mismatch sigma at ss_cold and ff_hot, 30 samples each
     - at most 10
     - 6.03
     -
     - 6.96
     - mV
     - extracted core, row mismatch_extremes
   * - output in every mismatch sample, 90 samples
     - 810 to 990
     - 884.0
     -
     - 916.8
     - mV
     - extracted core, row mismatch_window
   * - DC supply rejection at VREF
     - at least 40
     - 46.9
     - 48.4
     - 54.1
     - dB
     - extracted core, row psrr_dc
   * - DC supply rejection at VREF, 0.6 V range
     -
     - 50.8
     - 52.2
     - 57.2
     - dB
     - extracted core, bench psrr
   * - peak deviation under a 50 mV, 10 MHz supply square wave behind 10 ohm
     - at most 10
     - 1.24
     - 1.48
     - 1.94
     - mV
     - extracted core, row ripple
   * - error at each SAR DAC bit decision, 20 MHz bit rate
     - at most 2
     - 0.71
     - 0.94
     - 1.20
     - mV
     - extracted core, row dac
   * - output sag under a 1.4 uA load step
     - at most 1
     - 0.46
     - 0.58
     - 0.77
     - mV
     - extracted core, row load_sag
   * - settling after a 1 us supply ramp, both supplies
     - at most 50
     - 14.4
     - 20.0 to 21.7
     - 32.6
     - us
     - extracted core, row ramp_1us
   * - settling after a 10 us supply ramp, both supplies
     - at most 50
     - 21.1
     - 27.0 to 29.3
     - 40.4
     - us
     - extracted core, row ramp_10us
   * - settling from the EN edge, supply steady, both supplies
     - at most 50
     - 14.0
     - 19.6 to 21.3
     - 32.0
     - us
     - extracted core, row startup_en
   * - settling after the end of a 1 ms supply ramp, both supplies
     - at most 50
     - 0
     - 0
     - 0
     - us
     - extracted core, row startup_slow
   * - supply current, enabled, DAC idle
     - at most 100 at tt
     -
     - 69.2
     -
     - uA
     - extracted core, row idd
   * - supply current with EN low
     - at most 1000
     - 0.18
     - 0.51
     - 53.5
     - nA
     - extracted core, row idd_off
   * - buffer phase margin, worse of the two ranges
     - at least 60
     - 65.7
     - 67.6
     - 68.8
     - deg
     - extracted core, row pm_buf
   * - CTAT loop phase margin
     - at least 60
     - 63.7
     - 65.3
     - 67.1
     - deg
     - extracted core, row pm_ctat
   * - model against the transistors, 0.9 V range, -40 to 85 C
     - at most 3
     - 0.42
     - 0.42
     - 0.83
     - mV
     - model against extracted core, row model
   * - model against the transistors, 0.6 V range
     -
     - 0.28
     - 0.28
     - 0.51
     - mV
     - model against extracted core, bench model

The stretch rows gate nothing and are met at every corner:

.. list-table::
   :header-rows: 1
   :widths: 40 15 10 10 10 15

   * - parameter
     - limit
     - minimum
     - typical
     - maximum
     - unit
   * - temperature coefficient at tt (row tc_typ)
     - at most 90
     -
     - 16.3
     -
     - ppm/C
   * - supply rejection at 100 kHz (row psrr_100k)
     - at least 25
     - 31.0
     - 35.1
     - 38.4
     - dB

Both are from the extracted core. At 100 kHz the 0.6 V range gives 34.3 to 42.0 dB.

Temperature behaviour
---------------------

The model writes VCORE(T) = R3(T) (a_P V_R1(T)/R1(T) + a_C V_GS6(T)/R2(T)) and VREF = G VCORE + V_OS on each range. V_R1, V_GS6, the mirror ratios a_P and a_C, the divider gain G and the buffer's output offset V_OS come from operating points of the nelda_ptat, nelda_ctat, nelda_sum, nelda_amp, nelda_fbdiv and nelda_decap schematics at -40, 27 and 85 C, with the buffer's input forced to the summing block's output. Each resistor string's value, tc1 and tc2 come from its own run over temperature at the block's operating voltage. Nothing is fitted to the whole circuit. The model runs from -40 to 85 C in 1 C steps, and the whole nelda_ref is swept in 5 C steps beside it.

.. image:: vref_temp.png

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - model figure (run A, bench model)
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - box TC, 0.9 V range
     - 15.3
     - 55.4
     - 22.8
     - ppm/C
   * - box TC, 0.6 V range
     - 15.3
     - 55.3
     - 22.8
     - ppm/C
   * - curvature, 0.9 V range
     - 0.42
     - 0.39
     - 0.42
     - uV/C²
   * - curvature, 0.6 V range
     - 0.28
     - 0.26
     - 0.28
     - uV/C²
   * - zero-slope temperature, both ranges
     - 24.4
     - 86.5
     - 7.8
     - C
   * - R1, R2, R3 at 27 C
     - 29.0, 222.8, 64.7
     - 33.8, 251.6, 73.0
     - 25.1, 191.5, 55.6
     - kohm
   * - mirror ratios a_P and a_C at 27 C
     - 1.000031, 2.000026
     - 0.999997, 2.000073
     - 1.000037, 2.000011
     -
   * - buffer output offset, 0.9 V and 0.6 V range
     - 0.15, 0.27
     - -0.26, 0.02
     - 0.45, 0.46
     - mV

R1 (res_generic_po) has tc1 = 892 ppm/C and tc2 = 0.84 ppm/C², and R2 and R3 (res_high_po_1p41) 492 ppm/C and 1.18 ppm/C² at every corner. At ss_cold the zero-slope point lies above 85 C, so the curve falls over the whole range and the box TC is at its largest there. The model's largest error falls between the block temperatures, where a parabola through three points stands in for VGS6(T).

Supply rejection
----------------

The buffer's output device is driven from a PMOS diode at VDD, so its DC supply rejection equals the loop gain. The rejection falls from about 10 kHz and is least between 500 and 800 kHz: 19.8 dB on the 0.9 V range and 18.7 dB on the 0.6 V range, both at ss_cold (21.6 and 21.9 dB at tt). Above 1 MHz the decoupling carries it. The specification bounds only DC and 100 kHz, and the 50 mV, 10 MHz supply square wave moves the output by at most 1.94 mV.

.. image:: psrr.png

Start-up, enable and range
--------------------------

After EN rises the start-up kicks VBN until the sense node sees the core current, then releases. The output first rises to the PTAT share of its value (0.3 V at tt, twice R3 a_P IPTAT), holds there for 10 to 20 us and then climbs to its final value. The length of the plateau fits the time that M5's 1.2 uA takes to charge the CTAT loop's 55 pF at NA by a few hundred millivolts, an estimate that no run has probed. The kick's current 40 us after the enable edge is at most 5.1e-8 % of the core current (row kick, schematics of nelda_startup and nelda_ptat). From a zero-current state held by switch leakage, with every cascode off, the start-up leads the core out within 1.29 us in every one of 90 mismatch samples (row zero_state_release, extracted core).

.. image:: startup.png

With EN low every bias is off and VREF is pulled to VSS, within 0.1 uV of it at every corner. A range change moves only the divider tap, so the core stays settled and only the buffer slews.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - event (bench modes)
     - minimum
     - typical
     - maximum
     - unit
     - row
   * - RANGE falls, 0.9 V to 0.6 V range, to within 1 %
     - 2.45
     - 3.31
     - 4.53
     - us
     - range_down
   * - RANGE rises, 0.6 V to 0.9 V range, to within 1 %
     - 2.15
     - 3.06
     - 4.86
     - us
     - range_up
   * - EN rises after 50 us low, to within 1 %
     - 13.9
     - 20.2
     - 31.8
     - us
     - reenable

.. image:: modes.png

These rows are the project's own, with the 50 us bound of the start-up rows. All figures are from the extracted core in run A. VREF returns to its earlier value after the enable pulse.

DAC load
--------

Each bit decision of the SAR DAC draws charge from the decoupling, and the buffer restores it between decisions. The plot shows VREF at tt and at the corner with the largest error, with the value at each decision marked.

.. image:: dac.png

Output noise
------------

ngspice's devices are silent in transient and it has no periodic noise analysis, so these figures are estimates from .noise. The whole-circuit figure is a .noise run of nelda_ref on the extracted core at its operating point. The estimate adds the .noise runs of the blocks: the summing block's noise at VCORE, carried to VREF by the buffer's closed-loop gain, and the buffer's own noise with its input forced. Before the sum is taken, each poly resistor type is checked to make its full thermal noise in .noise (ratio to 4kTR of 1.000 for res_high_po_1p41 and res_generic_po).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - noise at VREF, 0.9 V range, tt (run A, bench noise)
     - whole circuit
     - estimate
     - unit
     - ss_cold to ff_hot, whole circuit
   * - density at 10 Hz
     - 6746
     - 6754
     - nV/√Hz
     - 6580 to 6694
   * - density at 1 kHz
     - 956
     - 957
     - nV/√Hz
     - 936 to 945
   * - density at 100 kHz
     - 381
     - 380
     - nV/√Hz
     - 361 to 379
   * - integrated, 0.1 to 10 Hz
     - 40.9
     - 41.0
     - uV rms
     - 39.9 to 40.6
   * - integrated, 10 Hz to 1 MHz
     - 304
     - 302
     - uV rms
     - 269 to 328

.. image:: noise.png

Flicker noise dominates below about 10 kHz. Of the estimate from 10 Hz to 1 MHz at tt, the CTAT generator gives 45 %, the PTAT pair and R1 16 %, the buffer 16 %, the summing mirrors 11 %, the PTAT mirror and cascode bias 10 % and R3 3 %. The largest single device is M8, the CTAT loop's PMOS diode. Note that 304 uV rms is about a third of the ADC's LSB on the 0.9 V range (0.88 mV). No row of the specification limits it.

Area and layout
---------------

The drawn core measures 186.5 x 242.6 um, 45349 um² as run B reports it, with 3.05 pF of extracted wiring capacitance. Magic DRC and the kit's KLayout deck are clean and netgen LVS matches.

.. image:: layout.png

The buffer, divider and decoupling are not drawn. Their device area is 0.109 mm², nearly all of it the decoupling's 0.106 mm² of MOS gate with the MIM stacked above it. With 15 % added for wells, spacing and wiring, the whole IP comes to about 0.17 mm². This is an estimate from the schematics, not a drawn figure.

Not verified
------------

- The buffer, divider and decoupling are simulated from their schematics with estimated wire loads. They have no layout, DRC, LVS or extraction, and the whole IP has no top-level LVS.
- The model is checked against the transistors on the 0.9 V output over temperature at the three corners only. It is not compared on supply, mismatch or transient behaviour.
- Noise is an estimate from .noise at each corner's operating point. No transient noise, and no noise of the DAC's switching, was simulated.
- Mismatch is sampled with 30 fixed-seed samples at each corner. The tails beyond that are not known.
- The sign-off corners are tt, ss_cold and ff_hot. The crossings of supply, temperature and passive corners (sf and fs process excluded) were run once outside CI by ``make crossings`` and are recorded in doc/crossings.rst.
- The kick's share of the core current comes from a block bench of the start-up and PTAT schematics, because device currents inside the extracted core cannot be probed.
- There is no trim, no ESD protection and no model of the package, bond wires or supply network beyond the bench's 10 ohm source.
- Ageing, hysteresis and the effect of mechanical stress on the output were not simulated.
