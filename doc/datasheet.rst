nelda-ref voltage reference
===========================

nelda-ref is a MOS-only current-mode voltage reference for the 10-bit SAR ADC of a low-power receiver on SKY130 (sky130A, nfet_01v8 and pfet_01v8). A sub-threshold ΔVGS pair sets a PTAT current across R1, the VGS of a sub-threshold device held by a feedback loop sets a CTAT current across R2, and both are mirrored into R3 to give a core voltage of 0.45 V. An RC low-pass of 3.0 Mohm into 22 pF carries it to VCORE. A two-stage buffer gains VCORE by 2 (0.9 V range) or 4/3 (0.6 V range) into about 1 nF of on-chip decoupling, which feeds the ADC's capacitive DAC. The technique follows Ma Yue, "A 46.468 μW Low-Power Bandgap Voltage Reference" (sections II.B to II.D), moved to SKY130 and given a buffer, a range pin, an enable pin and a six-bit trim of R3. Every figure below is taken before trim, at the middle code 100000, unless it says otherwise.

.. code-block:: text

    VDD ──┬───────────────┬──────────────────┬───────────────────────┐
          │               │                  │                       │
    EN ─► nelda_startup ─► nelda_ptat ─VBP,VBPC─► nelda_ctat         │
          │  (kick)       (M1..M4, R1)       │   (M5..M9, R2)        │
          │               │                  │ VCP                   │
          │               ▼                  ▼                       │
          │              nelda_sum (M10, M11, R3, RF, CF) ─► VCORE   │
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
- schematic: a run of block schematics only (the core's four blocks wired as in nelda_core for rows kick, iptat and core_headroom).
- model: ``nelda/model.py``, from block runs of the schematics at the same corner.

Every figure comes from run A, the whole ``signoff run signoff/nelda_ref.toml`` in ``.ci/run`` on a clean clone of commit 597dc08, or from run B, ``signoff run signoff/nelda_core.toml`` in the same run. The corners are tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). Minimum and maximum are taken over the three corners, and the typical value is the one at tt. Rows marked at both supplies run at 1.62 and 1.98 V at every corner.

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
   * - TRIM0 to TRIM5
     - input
     - trim code of R3, binary, TRIM5 the most significant; 100000 is the untrimmed middle code
   * - VREF
     - output
     - reference into the on-chip decoupling and the ADC's DAC

EN, RANGE and TRIM0 to TRIM5 are CMOS levels of VDD. Each block makes its own complement with one inverter, so the IP contains no logic. The part keeps no trim code of its own: the six bits stored at the `production trim <trim.rst>`_ must be driven onto the TRIM pins whenever EN is high.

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
     - 892.9
     - 898.7
     - 900.7
     - mV
     - extracted core, rows vref and vref_typ
   * - output voltage, 0.6 V range
     - 540 to 660 (588 to 612 at tt)
     - 596.1
     - 600.0
     - 601.5
     - mV
     - extracted core, rows vref_lo and vref_lo_typ
   * - temperature coefficient, box method, -40 to 85 C
     - at most 200
     - 19.2
     - 19.2
     - 48.3
     - ppm/C
     - extracted core, row tc
   * - output mismatch sigma at 27 C, 30 samples
     - at most 10
     -
     - 6.48
     -
     - mV
     - extracted core, row mismatch
   * - output mismatch sigma at ss_cold and ff_hot, 30 samples each
     - at most 10
     - 5.96
     -
     - 7.22
     - mV
     - extracted core, row mismatch_extremes
   * - output in every mismatch sample, 90 samples
     - 810 to 990
     - 881.6
     -
     - 912.2
     - mV
     - extracted core, row mismatch_window
   * - DC supply rejection at VREF, EN and RANGE on a quiet source
     - at least 40
     - 44.8
     - 47.9
     - 62.2
     - dB
     - extracted core, row psrr_dc
   * - DC supply rejection at VREF, 0.6 V range, EN and RANGE on a quiet source
     -
     - 49.5
     - 52.1
     - 64.0
     - dB
     - extracted core, bench psrr
   * - least supply rejection at VREF, 1 Hz to 100 MHz, EN and RANGE on a quiet source
     - at least 38
     - 44.8
     - 47.9
     - 52.0
     - dB
     - extracted core, row psrr_worst
   * - least supply rejection at VREF, 1 Hz to 100 MHz, 0.6 V range, EN and RANGE on a quiet source
     - at least 38
     - 49.0
     - 52.1
     - 55.3
     - dB
     - extracted core, row psrr_worst_lo
   * - peak deviation under a 50 mV, 10 MHz supply square wave behind 10 ohm, EN and RANGE on a quiet source
     - at most 10
     - 0.052
     - 0.077
     - 0.097
     - mV
     - extracted core, row ripple
   * - peak deviation under a 50 mV, 500 kHz supply square wave behind 10 ohm, EN and RANGE on a quiet source
     - at most 1
     - 0.110
     - 0.174
     - 0.255
     - mV
     - extracted core, row ripple_500k
   * - error at each SAR DAC bit decision, 20 MHz bit rate
     - at most 2
     - 0.71
     - 0.91
     - 1.16
     - mV
     - extracted core, row dac
   * - output sag under a 1.4 uA load step
     - at most 1
     - 0.46
     - 0.57
     - 0.74
     - mV
     - extracted core, row load_sag
   * - settling after a 1 us supply ramp, both supplies
     - at most 50 (25)
     - 13.1
     - 14.3 to 15.4
     - 16.9
     - us
     - extracted core, rows ramp_1us and quick_ramp_1us
   * - settling after a 10 us supply ramp, both supplies
     - at most 50 (25)
     - 19.7
     - 21.2 to 23.0
     - 24.7
     - us
     - extracted core, rows ramp_10us and quick_ramp_10us
   * - settling from the EN edge, supply steady, both supplies
     - at most 50 (25)
     - 12.8
     - 14.1 to 15.3
     - 16.5
     - us
     - extracted core, rows startup_en and quick_startup_en
   * - settling after the end of a 1 ms supply ramp, both supplies
     - at most 50
     - 0
     - 0
     - 0
     - us
     - extracted core, row startup_slow
   * - settling after a supply interruption of 20 or 200 us, 1 us return ramp, both supplies
     - at most 50
     - 6.0
     - 9.3 to 12.6
     - 17.6
     - us
     - extracted core, row return_1us
   * - settling after a supply interruption of 20 or 200 us, 10 us return ramp, both supplies
     - at most 50
     - 15.2
     - 17.4 to 20.2
     - 25.4
     - us
     - extracted core, row return_10us
   * - supply current, enabled, DAC idle
     - at most 100 at tt
     -
     - 75.4
     -
     - uA
     - extracted core, row idd
   * - supply current with EN low
     - at most 1000
     - 0.15
     - 0.62
     - 61.0
     - nA
     - extracted core, row idd_off
   * - buffer phase margin, worse of the two ranges
     - at least 60
     - 68.8
     - 70.1
     - 71.2
     - deg
     - extracted core, row pm_buf
   * - buffer phase margin in 30 mismatch samples at ss_cold and ff_hot each
     - at least 60
     - 67.4
     -
     - 74.1
     - deg
     - extracted core, row pm_buf_mismatch
   * - CTAT loop phase margin
     - at least 60
     - 60.8
     - 62.8
     - 65.4
     - deg
     - extracted core, row pm_ctat
   * - output noise, 10 Hz to 1 MHz (.noise estimate)
     - at most 100
     - 73.4
     - 77.9
     - 80.8
     - uV rms
     - extracted core, row noise_hf
   * - output noise, 0.1 to 10 Hz (.noise estimate)
     - at most 45
     - 35.3
     - 35.8
     - 35.8
     - uV rms
     - extracted core, row noise_lf
   * - model against the transistors, 0.9 V range, -40 to 85 C
     - at most 3
     - 0.77
     - 0.77
     - 1.10
     - mV
     - model against extracted core, row model
   * - model against the transistors, 0.6 V range
     -
     - 0.51
     - 0.51
     - 0.73
     - mV
     - model against extracted core, bench model

Limits in parentheses are the project's own quick rows, at both supply ends of every corner. In the supply rejection and ripple rows, EN and RANGE are driven through 1 kohm from a quiet source of their own, which carries neither the AC signal nor the ripple of the supply, TRIM5 is tied to the VDD pin and TRIM0 to TRIM4 to VSS. At ff_hot their figures hold only under that drive (see Supply rejection).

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
     - 19.2
     -
     - ppm/C
   * - supply rejection at 100 kHz, EN and RANGE on a quiet source (row psrr_100k)
     - at least 25
     - 45.2
     - 49.4
     - 53.2
     - dB

Both are from the extracted core. At 100 kHz the 0.6 V range gives 49.8 to 57.4 dB.

Temperature behaviour
---------------------

The model writes VR3(T) = R3(T) (a_P V_R1(T)/R1(T) + a_C V_GS6(T)/R2(T)), VCORE = t(code, T) VR3 and VREF = G VCORE + V_OS on each range. V_R1, V_GS6, the mirror ratios a_P and a_C, the middle tap t(32, T), the divider gain G and the buffer's output offset V_OS come from operating points of the nelda_ptat, nelda_ctat, nelda_sum, nelda_amp, nelda_fbdiv and nelda_decap schematics at -40, -10, 27, 55 and 85 C, with the buffer's input forced to the summing block's output. V_R1 is fitted as a T + b and V_GS6 as a + b T + c (kT/q) ln(T/T0), with T0 at 27 C, and the mirror ratios, tap, gain and offset by least-squares parabolas. R1, R2 and R3 (its eight units, the unit across the fine string and the string itself) each come from their own run over temperature at the block's operating voltage, as value, tc1 and tc2. The tap ratio at every code comes from a sweep of the code on nelda_sum's pins at 27 C. Nothing is fitted to the whole circuit. The model runs from -40 to 85 C in 1 C steps, and the whole nelda_ref is swept in 5 C steps beside it.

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
     - 6.8
     - 46.5
     - 19.5
     - ppm/C
   * - box TC, 0.6 V range
     - 5.7
     - 48.8
     - 18.6
     - ppm/C
   * - V_R1 fit: slope a, offset b, largest residual
     - 219.7, 1.94, 155
     - 219.5, 1.44, 146
     - 219.8, 2.48, 160
     - uV/K, mV, uV
   * - V_GS6 fit: a, b, c, largest residual
     - 782.6, -886.7, 1.72, 97
     - 794.7, -898.3, 1.64, 90
     - 770.1, -874.4, 1.78, 106
     - mV, uV/K, -, uV
   * - R1, R2, R3 at 27 C
     - 29.0, 222.8, 67.8
     - 33.8, 251.6, 76.6
     - 25.1, 191.5, 58.3
     - kohm
   * - middle tap of R3 at 27 C
     - 0.95396
     - 0.95399
     - 0.95389
     -
   * - mirror ratios a_P and a_C at 27 C
     - 1.000014, 2.000008
     - 0.999994, 2.000024
     - 1.000008, 2.000002
     -
   * - buffer output offset at 27 C, 0.9 V and 0.6 V range
     - -3.15, -1.22
     - -3.71, -1.50
     - -2.73, -0.99
     - mV
   * - trim step, code 32 to 33: model, transistors
     - 0.1562, 0.1555
     - 0.1562, 0.1554
     - 0.1564, 0.1557
     - % of VREF
   * - one-shot code for the transistors' middle-code output: model, procedure
     - 33, 33
     - 35, 35
     - 39, 39
     -

R1 (res_generic_po) has tc1 = 892 ppm/C and R2 and R3 (res_high_po_1p41) 490 to 493 ppm/C at every corner, R3 a little less because of the fine string's heads. Each block run is checked to have run at its own temperature, read back from its log. V_R1 is not exactly proportional to temperature (V_R1/T falls by 1.4 % from -40 to 85 C), and its a T + b fit leaves up to 160 uV at the block temperatures, which sets most of the model's error against the transistors (0.77 to 1.10 mV, row model). The model's step lies 0.42 to 0.49 % of a step above the transistors' step at 27 C, under a hundredth of a code over the whole range. The buffer's offset differs between the ranges because its loop gain is finite (45 to 48 dB on the 0.9 V range). The whole-circuit sweep runs at a relative tolerance of 1e-5, at which a tighter one moves no point by more than 0.005 mV. At ss_cold the whole circuit's output falls over most of the range, and the box TC is at its largest there (48.3 ppm/C, row tc).

Supply rejection
----------------

The supply rejection and ripple figures are taken with EN and RANGE held by a source that does not follow VDD, through 1 kohm, with TRIM5 on the VDD pin and TRIM0 to TRIM4 on VSS. Under that drive the buffer's output device, driven from a PMOS diode at VDD, makes the DC supply rejection equal to the loop gain, and the least rejection at VREF over 1 Hz to 100 MHz lies at DC at tt and ss_cold (44.8 dB at ss_cold) and near 400 kHz at ff_hot (52.0 dB). Above about 2 MHz the decoupling carries it. The ff_hot figures hold only under that drive. With EN tied to VDD, as a user ties it or drives it from logic on the same supply, EN itself reaches VREF at ff_hot through the leakage of the switches that it gates, so the rejection there is lower and its least value lies at DC. No bench of the project runs that drive, so no figure is given for it.

VCORE and VX are resistor-loaded nodes fed by PMOS cascodes, and above the CTAT loop's crossover they follow the supply through the cascodes' capacitance. At ss_cold VX falls from 69.0 dB at DC to 18.2 dB at 500 kHz and 15.5 dB at 1 MHz, and R3's top follows it through M11. Before the filter, VCORE fell in the same way (58.8 dB at DC, 15.1 dB at 1 MHz in the CI run of commit acb6c17), and the buffer passed it to VREF with its gain of 2 up to its crossover near 0.7 MHz, which put the least rejection at VREF at 19.8 dB near 500 kHz. The filter between R3 and VCORE (3.0 Mohm into 22 pF, a pole near 2.4 kHz) now holds VCORE at 53.8 dB or more over the whole band at every corner (ss_cold: 59.8 dB at 100 kHz, 58.8 dB at 500 kHz, 53.8 dB near 16 MHz). The figures are from bench psrr in run A, which writes the rejection of VREF, VCORE and VX.

.. image:: psrr.png

Start-up, enable and range
--------------------------

After EN rises the start-up kicks VBN until the sense node sees the core current, then releases. The output first rises to the PTAT share of its value (about 0.23 V at ss_cold and 0.3 V at tt) and pauses there for a few microseconds. While VX lies more than about 100 mV under M6's VGS, a second sense node in nelda_startup switches a start current of about 15 uA at ss_cold (a PTAT copy) into NA, the CTAT loop's 55 pF, and the output then climbs to its final value. During start-up the filter resistor RF is bypassed by a switch from the trim tree's output VT to VCORE, so that CF charges to the trimmed tap through the tree (65 kohm of R3 and about 9 kohm of switches into 22 pF). EN low closes the bypass again. At ss_cold and 1.62 V the last 2 us of the 1 % settling are set by the buffer slewing the 1 nF decoupling at about 64 mV/us. The kick's current 40 us after the enable edge is at most 5.0e-8 % of the core current (row kick, schematics of the core's blocks). From a zero-current state held by switch leakage, with every cascode off, the start-up leads the core out within 1.29 us in every one of 90 mismatch samples (row zero_state_release, extracted core).

The sense node keeps part of its charge while the supply is off, held through the drain of its cascoded pull-up, and EN, tied to the supply, clears nothing when the supply returns. Its leaker is therefore a sink of its own, mirrored from a chain of four long PMOS and well under the running pull-down, which takes the node under the first inverter's threshold within a few microseconds of the return. The part then starts as from a discharged chip, whatever the off time.

Rows return_1us and return_10us in the electrical characteristics hold the return after 20 and 200 us off, with EN and RANGE tied to VDD through 1 kohm and the circuit settled before the interruption. Settling is counted from the start of the return ramp, and the latest return falls at ss_cold and 1.62 V. Outside CI, ``make crossings`` runs 1 ms off at ss_cold and tt and ff at -40 C and 1.62 V, which settle in 9.1 to 14.3 us after a 1 us return and 19.3 to 24.6 us after a 10 us one (`Crossing runs <crossings.rst>`_).

The bypass opens when a delay node, preset to VDD while the CTAT loop starts, has been discharged by a replica of R3's current (one PTAT and two CTAT shares), and three inverters drive the switch and, a gate delay later, a half-size dummy on the VCORE side that takes back the switch's charge. The replica depends on the corner only through the high-po sheet resistance, so the release moves mostly with the supply. VREF is ready for a 10-bit conversion when it stays within a quarter LSB (0.22 mV on the 0.9 V range) of its value 310 us after the edge. In every start of run A it is ready before the bypass opens, and the release moves it by less than 0.1 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - start from the EN edge, supply steady, both supplies (bench startup)
     - minimum
     - typical
     - maximum
     - unit
     - row (limit)
   * - VREF within 1 % of final
     - 12.8
     - 14.1 to 15.3
     - 16.5
     - us
     - startup_en (50), quick_startup_en (25)
   * - VREF within 0.22 mV of final, middle code
     - 18.7
     - 20.5 to 22.0
     - 22.5
     - us
     - adc_ready (50)
   * - VREF within 0.22 mV of final, codes 000000 and 111111
     - 18.5
     - 20.1 to 21.9
     - 22.3
     - us
     - adc_ready_codes (50)
   * - filter bypass opens
     - 24.7
     - 27.0 to 29.8
     - 29.8
     - us
     - bypass_release (35)
   * - step of VREF when the bypass opens
     - 0.025
     - 0.030 to 0.073
     - 0.080
     - mV
     - bypass_step (0.1)

All figures are from the extracted core in run A, at both supply ends of every corner. The latest ready time falls at ss_cold and 1.62 V, the latest release at tt and 1.98 V, and the largest step at ff_hot and 1.98 V.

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
     - 2.00
     - 2.74
     - 4.16
     - us
     - range_down
   * - RANGE rises, 0.6 V to 0.9 V range, to within 1 %
     - 2.29
     - 3.27
     - 5.30
     - us
     - range_up
   * - EN rises after 50 us low, to within 1 %
     - 12.9
     - 14.1
     - 16.3
     - us
     - reenable

.. image:: modes.png

These rows are the project's own, with the 50 us bound of the start-up rows. Row quick_reenable holds the enable pulse to 25 us at both supply ends of every corner (12.9 to 16.3 us). All figures are from the extracted core in run A. VREF returns to its earlier value after the enable pulse.

Trim
----

R3 is eight units from VSS to S0 and a ninth from S0 to VR3 with a string of 63 fine units across it, so the taps S0 to S62 and VR3 divide that unit into 63 steps of 101 ohm. A binary tree of NMOS switches (1.68/0.15 um), one level per trim bit, selects one tap into the filter. The string carries 17.5 % of its unit's current, so the fine units' contact heads, which have no temperature coefficient in the kit's model, move the span's coefficient by only 3 %, and the trim scales the PTAT and CTAT terms alike. The production procedure and its measurement conditions are in `Production trim <trim.rst>`_.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - trim figure (27 C, 1.8 V, 0.9 V range)
     - minimum
     - typical
     - maximum
     - unit
     - row (limit)
   * - step between adjacent codes, share of VREF at the lower code
     - 0.148
     -
     - 0.164
     - %
     - trim_step, trim_step_min (0.1 to 0.2)
   * - VREF at 000000 against the middle code
     - -4.98
     - -4.98
     - -4.97
     - %
     - trim_range (at least 4 below)
   * - VREF at 111111 against the middle code
     - 4.82
     - 4.82
     - 4.83
     - %
     - trim_range_hi (at least 4 above)
   * - settling within 0.5 mV after a change of one code
     - 62.0
     - 71.7
     - 79.1
     - us
     - trim_settle_step (100)
   * - settling within 0.5 mV after a change across the whole range
     - 318
     - 365
     - 403
     - us
     - trim_settle_range (500)

The step figures come from the sweep of all 64 codes (bench trim_codes), the settling from transients that step the TRIM pins from a settled operating point (bench trim_settle), all from the extracted core in run A at 27 C and 1.8 V with each corner's process and passives. The settling follows RF x CF, about 66 us at tt, once the tree has switched.

The accuracy after trim is held by bench trim, which runs once per mismatch sample: it finds the code nearest 900 mV at 27 C and 1.8 V, then sweeps the part from -40 to 85 C at 1.62 and 1.98 V with that code held.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 16 20 12

   * - corner, trimmed at 27 C and 1.8 V
     - samples
     - codes found
     - error at the trim point
     - largest error, -40 to 85 C, 1.62 to 1.98 V
     - limit
   * - tt
     - 20
     - 22 to 42
     - 0.66 mV
     - 4.14 mV
     - 4.5 mV
   * - ss process, passives high
     - 10
     - 23 to 43
     - 0.53 mV
     - 6.75 mV
     - 9 mV
   * - ff process, passives low
     - 10
     - 30 to 49
     - 0.65 mV
     - 5.82 mV
     - 9 mV

Every sample's code lies at least 14 steps from either end (21 at tt) (rows trim_margin and trim_margin_corners), and the one-shot code of the procedure is within one code of the search's in every sample (rows trim_oneshot and trim_oneshot_corners). The trim leaves the zero-slope temperature in place, so the error over temperature after trim follows each corner's box TC, and at ss_cold the part keeps its drift towards -40 C. The figures are from the extracted core in run A.

DAC load
--------

Each bit decision of the SAR DAC draws charge from the decoupling, and the buffer restores it between decisions. The plot shows VREF at tt and at the corner with the largest error, with the value at each decision marked.

.. image:: dac.png

Output noise
------------

ngspice's devices are silent in transient and it has no periodic noise analysis, so these figures are estimates from .noise. The whole-circuit figure is a .noise run of nelda_ref on the extracted core at its operating point. The estimate adds the .noise runs of the blocks: the summing block's noise at VCORE (the core with its filter), carried to VREF by the buffer's closed-loop gain, and the buffer's own noise with its input forced. Before the sum is taken, each poly resistor type is checked to make its full thermal noise in .noise (ratio to 4kTR of 1.000 for res_high_po_1p41 and res_generic_po).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - noise at VREF, 0.9 V range, tt (run A, bench noise)
     - whole circuit
     - estimate
     - unit
     - ss_cold to ff_hot, whole circuit
   * - density at 10 Hz
     - 5761
     - 5718
     - nV/√Hz
     - 5680 to 5712
   * - density at 1 kHz
     - 843
     - 840
     - nV/√Hz
     - 817 to 856
   * - density at 100 kHz
     - 70.3
     - 69.9
     - nV/√Hz
     - 68.5 to 69.8
   * - integrated, 0.1 to 10 Hz (row noise_lf, at most 45)
     - 35.8
     - 35.5
     - uV rms
     - 35.3 to 35.4
   * - integrated, 10 Hz to 1 MHz (row noise_hf, at most 100)
     - 77.9
     - 77.7
     - uV rms
     - 73.4 to 80.8

.. image:: noise.png

Flicker noise dominates below about 1 kHz, and above the filter's pole near 2.4 kHz the buffer's own noise sets the density. The noise bench prints each group's share of the estimate from 10 Hz to 1 MHz. At tt they are:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - group (bench noise, run A, tt)
     - uV rms
     - share of the power
   * - buffer (nelda_amp, nelda_fbdiv, nelda_decap)
     - 53.6
     - 47.6 %
   * - PTAT pair M1, M2 and R1
     - 33.9
     - 19.0 %
   * - filter RF and CF (kT/C of CF), trim string and tree
     - 27.1
     - 12.2 %
   * - CTAT generator
     - 25.5
     - 10.8 %
   * - PTAT mirror, cascodes and cascode bias
     - 18.4
     - 5.6 %
   * - summing mirrors M10 and M11
     - 16.5
     - 4.5 %
   * - R3
     - 3.9
     - 0.26 %

The core and its filter give 56 uV rms and the buffer 54 uV rms, with the same split within 5 uV at ss_cold and ff_hot. The CTAT loop peaks near its crossover at 220 to 260 kHz. Before the filter that peak made M8, the CTAT loop's PMOS diode, the largest source at 316 kHz (26 % there and none below 10 kHz, in the CI run of commit acb6c17), but it now lies two decades above the filter's pole. 77.9 uV rms is about a tenth of the ADC's LSB on the 0.9 V range (0.88 mV).

Area and layout
---------------

The drawn core measures 186.0 x 259.4 um, 48,377 um² as run B reports it, which misses the 36,000 um² of row core_area (listed in signoff/pending with four recorded floorplans). Its extraction holds 4.41 pF of wiring capacitance, 2.84 pF of it on VSS and 1.67 pF on VDD. Magic DRC and the kit's KLayout deck are clean, netgen LVS matches, and Magic's antenna check (``make antenna``) finds no violation. The PMOS mirror is one interdigitated, common-centroid row with a dummy at each end, M1 sits at the centre of a 3 x 3 array with the eight units of M2, and R2 and R3 share one array with both centroids at its middle. The output filter and the trim string and tree are the bottom rows.

.. image:: layout.png

The buffer, divider and decoupling are not drawn. Their device area is 0.109 mm², nearly all of it the decoupling's 0.106 mm² of MOS gate with the MIM stacked above it. With 15 % added for wells, spacing and wiring, the whole IP comes to about 0.17 mm². This is an estimate from the schematics, not a drawn figure.

Not verified
------------

- Supply rejection and ripple are simulated only with EN and RANGE on a source of their own, not with EN tied to VDD (see Supply rejection).
- The buffer, divider and decoupling are simulated from their schematics with estimated wire loads. They have no layout, DRC, LVS or extraction, and the whole IP has no top-level LVS.
- The model is checked against the transistors on the 0.9 V output over temperature at the three corners only. It is not compared on supply, mismatch or transient behaviour.
- Noise is an estimate from .noise at each corner's operating point. No transient noise, and no noise of the DAC's switching, was simulated.
- Mismatch is sampled with 30 fixed-seed samples at each corner. The tails beyond that are not known.
- The sign-off corners are tt, ss_cold and ff_hot. The crossings of supply, temperature and passive corners (sf and fs process excluded) were run once outside CI by ``make crossings`` and are recorded in doc/crossings.rst.
- The kick's share of the core current and the headroom of the core's mirror units come from block benches of the core's four schematics, because device quantities inside the extracted core cannot be probed.
- The drop along the mirror's source strap (0.006 to 0.024 mV at 3.08 uA a unit) is a calculation in the layout script, since the extraction holds capacitance only.
- The kit's MOS models leave out gate leakage (igcmod = igbmod = 0). By calculation with BSIM4's own default tunnelling coefficients for a 4.15 nm oxide, CF's 3,200 um² of gate at 0.45 V leaks about 0.2 fA, which drops 0.5 nV across RF's 3 Mohm, and Cc's 6,000 um² at NA (about 0.9 V) leaks about 80 fA against M5's 1.2 uA. A density a thousand times higher would still leave 0.5 uV at VCORE. No gate leakage is simulated.
- The trim code is held by the user's logic on the TRIM pins. The tree's switches are static, and nothing was simulated with the code changing during a conversion.
- There is no ESD protection and no model of the package, bond wires or supply network beyond the bench's 10 ohm source.
- Ageing, hysteresis and the effect of mechanical stress on the output were not simulated.
