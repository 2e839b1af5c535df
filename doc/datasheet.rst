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

Every figure comes from run A, the whole ``signoff run signoff/nelda_ref.toml`` in ``.ci/run`` on a clean clone of commit be23bac, or from run B, ``signoff run signoff/nelda_core.toml`` in the same run. The corners are tt (1.8 V, 27 C), ss_cold (ss, res and cap high, 1.62 V, -40 C) and ff_hot (ff, res and cap low, 1.98 V, 85 C). Minimum and maximum are taken over the three corners, and the typical value is the one at tt. Rows marked at both supplies run at 1.62 and 1.98 V at every corner.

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
     - 898.5
     - 900.5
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
     - 20.3
     - 20.3
     - 46.8
     - ppm/C
     - extracted core, row tc
   * - output mismatch sigma at 27 C, 30 samples
     - at most 10
     -
     - 6.06
     -
     - mV
     - extracted core, row mismatch
   * - output mismatch sigma at ss_cold and ff_hot, 30 samples each
     - at most 10
     - 5.61
     -
     - 6.71
     - mV
     - extracted core, row mismatch_extremes
   * - output in every mismatch sample, 90 samples
     - 810 to 990
     - 878.6
     -
     - 914.5
     - mV
     - extracted core, row mismatch_window
   * - DC supply rejection at VREF
     - at least 40
     - 44.8
     - 47.9
     - 62.1
     - dB
     - extracted core, row psrr_dc
   * - DC supply rejection at VREF, 0.6 V range
     -
     - 49.5
     - 52.1
     - 63.9
     - dB
     - extracted core, bench psrr
   * - least supply rejection at VREF, 1 Hz to 100 MHz
     - at least 38
     - 44.8
     - 47.9
     - 53.4
     - dB
     - extracted core, row psrr_worst
   * - least supply rejection at VREF, 1 Hz to 100 MHz, 0.6 V range
     - at least 38
     - 49.5
     - 52.1
     - 56.3
     - dB
     - extracted core, row psrr_worst_lo
   * - peak deviation under a 50 mV, 10 MHz supply square wave behind 10 ohm
     - at most 10
     - 0.058
     - 0.151
     - 0.159
     - mV
     - extracted core, row ripple
   * - peak deviation under a 50 mV, 500 kHz supply square wave behind 10 ohm
     - at most 1
     - 0.093
     - 0.154
     - 0.237
     - mV
     - extracted core, row ripple_500k
   * - error at each SAR DAC bit decision, 20 MHz bit rate
     - at most 2
     - 0.70
     - 0.89
     - 1.13
     - mV
     - extracted core, row dac
   * - output sag under a 1.4 uA load step
     - at most 1
     - 0.41
     - 0.52
     - 0.68
     - mV
     - extracted core, row load_sag
   * - settling after a 1 us supply ramp, both supplies
     - at most 50 (25)
     - 11.5
     - 12.9 to 13.8
     - 17.0
     - us
     - extracted core, rows ramp_1us and quick_ramp_1us
   * - settling after a 10 us supply ramp, both supplies
     - at most 50 (25)
     - 18.1
     - 19.8 to 21.4
     - 24.8
     - us
     - extracted core, rows ramp_10us and quick_ramp_10us
   * - settling from the EN edge, supply steady, both supplies
     - at most 50 (25)
     - 11.5
     - 13.0 to 14.0
     - 16.9
     - us
     - extracted core, rows startup_en and quick_startup_en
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
     - 75.1
     -
     - uA
     - extracted core, row idd
   * - supply current with EN low
     - at most 1000
     - 0.17
     - 0.51
     - 53.5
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
     - 67.7
     -
     - 73.7
     - deg
     - extracted core, row pm_buf_mismatch
   * - CTAT loop phase margin
     - at least 60
     - 61.5
     - 63.5
     - 66.0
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
     - 0.41
     - 0.41
     - 0.76
     - mV
     - model against extracted core, row model
   * - model against the transistors, 0.6 V range
     -
     - 0.27
     - 0.27
     - 0.50
     - mV
     - model against extracted core, bench model

Limits in parentheses are the project's own quick rows, at both supply ends of every corner.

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
     - 20.3
     -
     - ppm/C
   * - supply rejection at 100 kHz (row psrr_100k)
     - at least 25
     - 45.9
     - 50.5
     - 54.9
     - dB

Both are from the extracted core. At 100 kHz the 0.6 V range gives 50.7 to 59.3 dB.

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
     - 17.5
     - 47.8
     - 25.7
     - ppm/C
   * - box TC, 0.6 V range
     - 16.6
     - 46.4
     - 24.9
     - ppm/C
   * - curvature, 0.9 V range
     - 0.44
     - 0.40
     - 0.44
     - uV/C²
   * - curvature, 0.6 V range
     - 0.29
     - 0.24
     - 0.29
     - uV/C²
   * - zero-slope temperature, 0.9 V and 0.6 V range
     - 18.7, 20.1
     - 75.8, 81.6
     - 4.5, 5.0
     - C
   * - R1, R2, R3 at 27 C
     - 29.0, 222.8, 64.7
     - 33.8, 251.6, 73.0
     - 25.1, 191.5, 55.6
     - kohm
   * - mirror ratios a_P and a_C at 27 C
     - 1.000017, 2.000014
     - 0.999997, 2.000030
     - 1.000010, 2.000007
     -
   * - buffer output offset at 27 C, 0.9 V and 0.6 V range
     - -3.15, -1.22
     - -3.71, -1.50
     - -2.73, -0.99
     - mV

R1 (res_generic_po) has tc1 = 892 ppm/C and tc2 = 0.84 ppm/C², and R2 and R3 (res_high_po_1p41) 492 ppm/C and 1.18 ppm/C² at every corner. Each block run is checked to have run at its own temperature, read back from its log. At ss_cold the zero-slope point lies at 76 C on the 0.9 V range (82 C on the 0.6 V range), near the hot end, so the curve falls over most of the range and the box TC is at its largest there. The buffer's offset differs between the ranges because its loop gain is finite (45 to 48 dB on the 0.9 V range). The whole-circuit sweep runs at a relative tolerance of 1e-5, at which a tighter one moves no point by more than 0.005 mV. The model's largest error falls between the block temperatures, where a parabola through three points stands in for VGS6(T).

Supply rejection
----------------

The buffer's output device is driven from a PMOS diode at VDD, so its DC supply rejection equals the loop gain, and the least rejection at VREF over 1 Hz to 100 MHz now lies at DC at tt and ss_cold (44.8 dB at ss_cold) and near 450 kHz at ff_hot (53.4 dB). Above about 2 MHz the decoupling carries it.

VCORE and VX are resistor-loaded nodes fed by PMOS cascodes, and above the CTAT loop's crossover they follow the supply through the cascodes' capacitance. At ss_cold VX falls from 69.0 dB at DC to 20.2 dB at 500 kHz and 17.1 dB at 1 MHz, and R3's top follows it through M11. Before the filter, VCORE fell in the same way (58.8 dB at DC, 15.1 dB at 1 MHz), and the buffer passed it to VREF with its gain of 2 up to its crossover near 0.7 MHz, which put the least rejection at VREF at 19.8 dB near 500 kHz. The filter between R3 and VCORE (3.0 Mohm into 22 pF, a pole near 2.4 kHz) now holds VCORE at 54 dB or more over the whole band at every corner (ss_cold: 61.9 dB at 100 kHz, 60.3 dB at 500 kHz, 54.4 dB near 18 MHz). The figures are from bench psrr in run A, which writes the rejection of VREF, VCORE and VX.

.. image:: psrr.png

Start-up, enable and range
--------------------------

After EN rises the start-up kicks VBN until the sense node sees the core current, then releases. The output first rises to the PTAT share of its value (about 0.23 V at ss_cold and 0.3 V at tt) and pauses there for a few microseconds. While VX lies more than about 100 mV under M6's VGS, a second sense node in nelda_startup switches a start current of about 15 uA at ss_cold (a PTAT copy) into NA, the CTAT loop's 55 pF, and the output then climbs to its final value. During start-up the filter resistor RF is bypassed by a switch from the trim tree's output VT to VCORE, so that CF charges to the trimmed tap through the tree (65 kohm of R3 and about 9 kohm of switches into 22 pF). EN low closes the bypass again. At ss_cold and 1.62 V the last 2 us of the 1 % settling are set by the buffer slewing the 1 nF decoupling at about 64 mV/us. The kick's current 40 us after the enable edge is at most 5.1e-8 % of the core current (row kick, schematics of the core's blocks). From a zero-current state held by switch leakage, with every cascode off, the start-up leads the core out within 1.28 us in every one of 90 mismatch samples (row zero_state_release, extracted core).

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
     - 12.9
     - 14.1 to 15.4
     - 16.6
     - us
     - startup_en (50), quick_startup_en (25)
   * - VREF within 0.22 mV of final, middle code
     - 18.7
     - 20.5 to 22.0
     - 22.5
     - us
     - adc_ready (50)
   * - VREF within 0.22 mV of final, codes 000000 and 111111
     - 18.4
     - 20.3 to 21.9
     - 22.5
     - us
     - adc_ready_codes (50)
   * - filter bypass opens
     - 24.8
     - 27.0 to 29.8
     - 29.8
     - us
     - bypass_release (35)
   * - step of VREF when the bypass opens
     - 0.027
     - 0.030 to 0.069
     - 0.076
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
     - 11.4
     - 13.2
     - 16.8
     - us
     - reenable

.. image:: modes.png

These rows are the project's own, with the 50 us bound of the start-up rows. Row quick_reenable holds the enable pulse to 25 us at both supply ends of every corner (11.4 to 16.8 us). All figures are from the extracted core in run A. VREF returns to its earlier value after the enable pulse.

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
     - 5680 to 5713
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
   * - filter RF and CF (kT/C of CF)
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

The drawn core measures 189.4 x 231.0 um, 43,861 um² as run B reports it (row core_area, at most 45,349 um²), with 3.52 pF of extracted wiring capacitance, 2.48 pF of it on VSS and 1.41 pF on VDD. Magic DRC and the kit's KLayout deck are clean, netgen LVS matches, and Magic's antenna check (``make antenna``) finds no violation. The output filter is the bottom row, 143 x 61 um: RF's sixty units take 60 x 54 um, and CF's eight gates with the 50 x 50 um MIM over them the rest.

.. image:: layout.png

The buffer, divider and decoupling are not drawn. Their device area is 0.109 mm², nearly all of it the decoupling's 0.106 mm² of MOS gate with the MIM stacked above it. With 15 % added for wells, spacing and wiring, the whole IP comes to about 0.17 mm². This is an estimate from the schematics, not a drawn figure.

Not verified
------------

- The buffer, divider and decoupling are simulated from their schematics with estimated wire loads. They have no layout, DRC, LVS or extraction, and the whole IP has no top-level LVS.
- The model is checked against the transistors on the 0.9 V output over temperature at the three corners only. It is not compared on supply, mismatch or transient behaviour.
- Noise is an estimate from .noise at each corner's operating point. No transient noise, and no noise of the DAC's switching, was simulated.
- Mismatch is sampled with 30 fixed-seed samples at each corner. The tails beyond that are not known.
- The sign-off corners are tt, ss_cold and ff_hot. The crossings of supply, temperature and passive corners (sf and fs process excluded) were run once outside CI by ``make crossings`` and are recorded in doc/crossings.rst.
- The kick's share of the core current and the headroom of the core's mirror units come from block benches of the core's four schematics, because device quantities inside the extracted core cannot be probed.
- The drop along the mirror's source line (0.73 mV at 21.6 uA) is a calculation in the layout script, since the extraction holds capacitance only.
- When the filter's bypass opens, 23 to 47 us after the enable edge, VREF steps by about -0.5 mV and recovers with the filter's 66 us time constant. No row covers it (scratch runs of the extracted core).
- There is no trim, no ESD protection and no model of the package, bond wires or supply network beyond the bench's 10 ohm source.
- Ageing, hysteresis and the effect of mechanical stress on the output were not simulated.
