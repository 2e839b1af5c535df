Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the netlists. The figures come from scratch runs of the schematic at the corner named.

CTAT loop oscillation
---------------------

The first core ran into a relaxation oscillation of VX and NA after start-up at tt. The CTAT loop had 64 dB of gain and crossed over near 15 MHz, above the poles at VX and VCP, with 0.8 pF at NA. M7 was given a source resistor R7 of 100 kohm, which lowers the loop gain to 45 dB, and the capacitor at NA was raised to 5 pF (70 degrees at tt). When the mirror units were later enlarged for matching, the pole at VCP fell below 1 MHz and the margin dropped to 39 degrees, so the capacitor at NA is now 25 pF (5 pF of MIM over 20 pF of nfet gate), for 72 to 77 degrees at the three corners.

Core supply rejection
---------------------

The first core gave only 36 dB of DC supply rejection at VCORE (29 dB at VREF). Two causes were found in AC runs of the core alone. The drain of M2 sat on VBP, which follows VDD, and its drain-induced barrier lowering moved IPTAT by 9 %/V. The cascode bias of the CTAT mirror came from an nfet sharing the gate of M7 but not its source resistor, so it pulled the bias node to the floor and the CTAT mirror lost its cascodes. M2 now has its own cascode (M2CAS, gate VNC), and the CTAT mirror shares the PTAT mirror's cascode bias. The core then gives 60 dB at tt and 56 dB at ss_cold.

M2 out of saturation
--------------------

With the first VNC bias, M2 kept only 76 mV of VDS at tt, about three thermal voltages, so IPTAT still moved by 1.6 %/V through M2's drain. The VNC diode was made narrower and longer (W = 1 um, L = 8 um), which raises VNC by about 170 mV and gives M2 210 mV of VDS at tt.

CTAT loop saturated at ss_cold
------------------------------

At ss_cold the CTAT loop settled with NA near 1.57 V and VX 30 mV low. The cascode bias of the CTAT mirror was sunk by a device sharing R7 with M7, so it could never fall below the voltage across R7, and the CTAT mirror ran out of headroom. Sharing the PTAT mirror's cascode bias VBPC removed this, because the two mirrors run at the same current density.

False operating point at ff_hot
-------------------------------

With fixed node sets the operating point at ff_hot converged to a state with VBP at 14 mV and the NMOS side of the core off, which the start-up cannot see because its PMOS copies are on. The benches that start from an operating point now set VBP and VCP to vdd - 1.15 V and VBPC to vdd - 1.3 V, and check the voltage across R1 before any figure is taken.

Output mismatch
---------------

The first 30-sample mismatch run gave a sigma of 12.7 mV at VREF, with 5.4 mV at VCORE. The PMOS mirror units (40 um2 each) and R3 (19 um2 of 0.35 um poly, 0.47 % sigma) dominated, the CTAT copy into R3 most of all because the CTAT term is 69 % of VCORE. The PMOS unit is now 20/8 um (160 um2), R2 and R3 are 1.41 um poly and R1 is 2 um generic poly, which gives 2.7 mV at VCORE and 7.5 mV at VREF with the first-cut buffer.

Buffer loop gain with the planned divider
-----------------------------------------

With four 45 kohm divider units the divider is the only load of the output stage, and the loop gain stays near 33 dB whatever the transistors do. The divider was raised to 1 Mohm in all, four units of 250 kohm, with an equal MIM of about 0.8 pF (20 x 20 um) across every unit. The capacitive ratio then equals the resistive one, so the tap resistance into the input pair adds no pole.

Buffer output resistance under the DAC load
-------------------------------------------

The first-cut buffer had a closed-loop output resistance of about 4.4 kohm, so the 1.4 uA that the SAR DAC draws on average sagged VREF by 6.1 mV at tt, and the dac bench read 4.9 to 10.7 mV against the 2 mV limit. The per-step droop on the decoupling capacitor is only about 0.45 mV, and the plan had counted only that.

R2 and R3 on two unit lengths
-----------------------------

R2 was 29 units of 32.14 um and R3 eight units of 33.9 um, both 1.41 um high-po poly, so the two could not be interdigitated on one unit. The resistor run (``python -m nelda.resistors``, which now includes res_high_po_1p41) gives 324.7 ohm/sq and 277.9 ohm for the two contact heads at tt. With the heads counted, one unit of 30 um (7.19 kohm) serves both: R2 is 31 units (222.8 kohm against 222.7) and R3 nine units (64.7 kohm against 64.7), and R3/R2 is 0.2903 against 0.2904 before.

Pull-up of VNC on while disabled
--------------------------------

With EN held low the IP drew 135 nA at tt, because the weak pull-up of VNC in nelda_ptat (four long PMOS in series) had its gates on VSS. The first device of the chain now takes ENB, so the chain conducts only while the IP is enabled, and the start-up is unchanged.

CTAT second stage in triode at ss_cold
--------------------------------------

PSRR at 100 kHz was 22.4 dB at ss_cold (37.2 dB at tt, 40.1 dB at ff_hot), against the 25 dB of the stretch row. An AC run of the whole reference put the loss in the core: VCORE rejected the supply by 28.5 dB at 100 kHz and VX by 25 dB, while VBP and V(R1) stayed at 50 dB or more. With the CTAT loop opened at VG, VX moved by -13.4 dB of the supply even at DC, and the source of M7 by -24 dB, so M7's drain current followed the supply. At ss_cold M7 had only 69 mV of VDS (VCP at 0.32 V, its source at 0.25 V across R7), which is triode for a 1 um device.

The drop across R7 is the CTAT current through M7 over the loop transconductance, so it cannot be lowered without raising the loop gain. M8 was made half a unit, which halves the current in M7 and R7 and doubles the loop gain, and the capacitor at NA was raised from 25 pF to 55 pF (15 MOS capacitors of 20 x 20 um under the 5 pF MIM) to bring the crossover back to 220 to 265 kHz.

Three versions were run at the three corners in scratch copies of the cells (``signoff sim`` of psrr and stab_ctat):

.. list-table::
   :header-rows: 1

   * - version
     - psrr_100k (dB) tt, ss_cold, ff_hot
     - pm_ctat (deg) tt, ss_cold, ff_hot
   * - first circuit, M8 one unit, 25 pF
     - 37.2, 22.4, 40.1
     - 70.4 to 74.2
   * - M8 half a unit, 45 pF
     - 37.3, 32.9, 41.9
     - 62.7, 64.5, 60.9
   * - M8 half a unit, 55 pF (now in the netlist)
     - 36.4, 31.9, 41.3
     - 66.8, 68.4, 65.1

A capacitor of 5 to 20 pF from VBP to VDD gained 0.3 dB, and one from VCP to VDD lost 0.6 dB, so neither was kept. A longer M7 (40/2 um) changed nothing once it was saturated. The slower CTAT loop costs start-up time: startup_en at ss_cold and 1.62 V rose from 23.5 to 31.4 us and ramp_10us from 32.6 to 40.2 us, both still inside 50 us.

Kit multiplier on the amplifier devices
---------------------------------------

nelda_amp builds XMtail, XMup, XMout, XMsink and XMcas as one kit subcircuit each with m=8, 6, 11, 66 and 3 (now 8, 2, 10, 20 and 3). The kit scales the threshold mismatch of pfet_01v8 and nfet_01v8 by 1/sqrt(l*w*mult), where mult is a parameter of the kit subcircuit, and an instance's m= does not set it. Each of these instances therefore draws the mismatch of a single unit, sqrt(m) times too large, so the buffer's share of the mismatch figure is pessimistic.

This was shown with ``tests/cases/amp_mult.sp`` (bare ngspice, tt_mm, 100 draws of each variant, diodes fed 1 uA a unit):

.. list-table::
   :header-rows: 1

   * - device
     - VGS
     - sigma, one unit
     - m=8
     - mult=8
     - eight repeated units
   * - pfet_01v8, W = 10 um, L = 2 um
     - 1067 mV
     - 1.35 mV
     - 1.39 mV
     - 0.51 mV
     - 0.46 mV
   * - nfet_01v8, W = 1 um, L = 2 um
     - 690 mV
     - 2.84 mV
     - 2.76 mV
     - 1.03 mV
     - 1.12 mV

The error is small in the figure, because the buffer's offset comes from the repeated input pair and loads. The 30 samples of the mismatch bench at tt were run again in scratch copies with mult equal to m on the five instances. The core draws stayed the same (VCORE within 1 uV in every sample), and the sigma of VREF - 2 VCORE went from 3.75 mV to 3.73 mV, with the sigma of VREF at 6.64 mV and 6.79 mV. The netlist is left as it is.

Zero-current state held by leakage
----------------------------------

The core has a second state in which every cascode of the PMOS mirrors is off, and the start-up cannot see it. VBPC is held within 0.2 V of VDD by the leakage of the disable switch on VBPC (XOFFC in nelda_ptat, 0.42/0.15 um), against a cascode-bias sink (XMCB) that is off because VBN is. The start-up senses VBP alone through uncascoded copies (XMP1, XMP2), and in this state VBP is low or only partly high, so SENSE stays above the first inverter's threshold and the kick is never applied.

In sample 16 at tt (operating point of stab_ctat without node sets) VBN is 37.4 mV, VBP 7.8 mV, VBPC 198 mV below VDD and VCORE 0.7 uV. XOFFC leaks 7.4 pA into VBPC against 4.6 pA in XMCB, and the cascodes that feed VBN pass 1.8 fA at 0.2 V of VSG. The M2 cascodes sink 15 pA from VBP against 8.7 pA of leakage from its disable switch, so VBP falls to ground, the start-up copies are fully on and SENSE sits at 1.58 V.

At ff_hot the same sample settles with VBN at 2.1 mV, VBP at 1.083 V and VBPC 2.8 mV below VDD. VBP is set by 1.01 nA of switch leakage against 1.00 nA through the M2 cascodes, and VBPC by 81 pA of XOFFC leakage against 75 pA in XMCB. At 0.9 V of VSG the start-up copies each carry 31 nA, which leaves SENSE at 1.07 V and Q1 at 6 mV, while the core's own mirror passes 3.8 fA through its cascodes.

A first version of bench false_state held the core on the tt state with ``.ic``, released it with supply and enable steady and ran for 2 s (``signoff sim`` with 30 samples at each corner, before the fix):

.. list-table::
   :header-rows: 1

   * - corner
     - without mismatch
     - samples that stay in the state
     - start of the other samples
   * - tt
     - starts after 52.4 ms
     - 4 and 16 (2 of 30)
     - 40.4 to 134.8 ms
   * - ss_cold
     - starts after 136.3 ms
     - none
     - 135.3 to 139.3 ms
   * - ff_hot
     - starts after 3.3 ms
     - 9, 14, 16, 18, 19, 23, 27, 28 and 30 (9 of 30)
     - 2.2 to 10.2 ms

The samples that stay in the state still start from power-up. The start-up bench (enable edge at 20 us, and a 1 ms ramp of supply and enable) was run in scratch copies with the mismatch of samples 4 and 16 at tt and of the nine samples at ff_hot, at 1.62 V and 1.98 V. Every run started, with V(R1) of 67.8 to 68.7 mV at tt and 80.9 to 82.3 mV at ff_hot, and the mismatch bench (10 us ramp) started all 30 samples at the three corners. While EN is low the disable switches pull VBP and VBPC to VDD, so the start-up sees an idle core and applies the kick. The state is entered only by the operating-point solver or by a disturbance that leaves VBP low while VBPC is high, and once entered it is never left.

The operating-point benches were run in scratch copies at tt with samples 1 to 30 (tc, psrr, headroom, stab_ctat and stab_buf). With node sets all 150 runs reached the right state. Without node sets, only stab_ctat with sample 16 landed on the zero-current state. Sample 11 reached the right state in every bench, with and without node sets, and the 35 mV case was not reproduced.

The fix puts a PMOS cascode with its gate on VBPC (XMC2, W = 2 um, L = 1 um, the density of the mirror's cascodes) in series with XMP2 in nelda_startup, which gains a VBPC pin. SENSE is then pulled up only while the mirror's cascodes conduct, so the kick is applied in both states. It was first run in scratch copies of the extraction with the one device added: all 11 samples that had stayed in the state, and the runs without mismatch at the three corners, started within 1.7 us of release. The device is now in the netlist and in the drawn core, and bench false_state (the same state set with ``.ic``, released for 200 us) feeds the row zero_state_release. Without mismatch the core leaves the state after 0.32, 1.24 and 0.12 us at tt, ss_cold and ff_hot, and every one of 30 mismatch samples at each corner leaves it within 0.12 to 1.29 us (``signoff sim signoff/nelda_ref.toml false_state --corner tt,ss_cold,ff_hot --samples 30``). Settling from the enable edge moved by at most 0.01 us, startup_slow stayed at 0 us and the kick still releases.

Probes of the core's inner nets after extraction
------------------------------------------------

Once the core was simulated from its extraction, tc, psrr, startup, mismatch and stab_buf lost their core check, because ngspice could not find V(R1) under its schematic name (``xdut.xcore.xptat.sr1``) and every run was void. signoff maps schematic names onto the flat extraction only below an instance of a listed cell placed in the deck itself, as in stab_ctat and headroom. These decks reach the core through nelda_ref, which is not listed because a listed parent hides the core's layout, or through a subcircuit of the bench. They now probe the extraction's own names (``xdut.xcore.xptat_sr1``, ``xctat_na``, ``xptat_vnc``), which is also how the node sets reach those nets. Under ``--schematic`` these decks stop on the first probe, and that fails the run.

Model block runs without node sets
----------------------------------

For part of the model's development the block runs were written with an empty ``.nodeset`` line, because an edit that moved the node-set text into a function dropped its body. The runs still landed on the running state, since the operating point of the PTAT, CTAT and summing blocks converges there without node sets (scratch runs at every corner and block temperature, V(R1) 52.8 to 81.4 mV) and, in the one run tried, from node sets at zero current (ss_cold, 27 C). The line was restored, and a test now checks that every node set reaches the deck.

Kick fault that never starts the core
-------------------------------------

The first slip tried for the model's planted fault tied the kick's gate to Q1 in place of Q2. The kick is then off while the core is idle and on once it runs, so after power-up the core never left zero current (main gave 0.2 mV at tt). An operating point from node sets still finds the running state with the kick on (V(R1) 99 mV at tt), so only a transient bench shows this slip. The planted fault ties the gate to ENB instead, copied from the line of XMKEN above it, which keeps the kick on whenever EN is high in every kind of run.

CTAT loop start that oscillated
-------------------------------

The first start current into NA was a PTAT copy of W = 20 um, L = 0.5 um, switched on while a sense node saw VX under the running VGS of M6 by about 18 mV (the sense NMOS at twice M6's current density). At ss_cold it charged the 55 pF at NA past its operating point before VX responded, M6 then emptied NA, VX fell back under the threshold and the kick fired again: a relaxation oscillation of NA between 0 and 0.97 V that never settled (scratch run of the schematic, enable edge at 20 us, 100 us long). The sense NMOS now sinks about twenty times the pull-up's current at M6's VGS, so the kick stops about 100 mV of VX before the loop settles, and the start current is a W = 4 um, L = 1 um copy (about 10 uA at ss_cold). Widening it to 8 um saved 0.6 us on the 10 us ramp at ss_cold but fired the kick two or three times at tt and ff_hot, as did moving the threshold further with a 40 um sense device, so 4 um was kept.

Filter bypass released too early
--------------------------------

The bypass across the filter resistor was first driven straight from a capacitor that a VBN copy discharges once the CTAT loop's kick stops. Its gate fell linearly from VDD, so the switch was only weakly on while the loop was still settling, and it opened 3 to 6 us after the kick. VCORE was left 4 to 9 mV below VR3 at tt and ff_hot, and with the filter's time constant the output crept back over some 100 us, at the edge of the 1 % band. The delay node now drives two inverters, so the switch (W = 4 um) stays fully on until VR3 has settled and then opens at once, 17 to 36 us after the kick on the extracted core, with VCORE within 0.25 mV of VR3 at the three corners once the switch was made 1 um wide (0.5 mV at 4 um).

Filter of 2 Mohm and 27 pF
--------------------------

A filter of forty 0.35 um poly units (2 Mohm) into 27 pF of MOS gate and MIM left 58 uV rms of core and filter noise at tt but put the 10 us supply ramp at ss_cold and 1.62 V at 24.3 us, because R3 must charge the whole filter capacitor through the bypass (65 kohm times 27 pF). The filter is now sixty units (3.0 Mohm) into 22 pF, which keeps the pole near 2.4 kHz and the noise at the same level with a shorter charge. The start on the 10 us ramp at that corner is 24.1 us on the schematic, and it is set mostly by the buffer's slewing of the 1 nF decoupling in its last 2 us.

Headroom of the CTAT mirror units
---------------------------------

With 16 units in RB (150 mV below the half-unit diode) the CTAT mirror units M8, M9 and M11 kept 40 mV of VSD over VDSAT at ss_cold (bench core_headroom), against 73 mV for the PTAT units. They share VBPC while carrying less current per unit at -40 C, and their cascodes' body effect leaves the cascode VSG only about 0.1 V under the unit's. RB now has 24 units (225 mV), which gives 79 mV to the CTAT units and 112 mV to the PTAT units at ss_cold, with every cascode still 0.58 V or more over its VDSAT.

Temperature sweeps at default tolerance
---------------------------------------

The whole-circuit temperature sweeps (bench tc and the model's whole-circuit run) ran at ngspice's default tolerance, reltol = 1e-3. At ss_cold the point at 40 C sat 0.30 mV off the curve that a tight tolerance gives, and the box TC and the model's error were read from such a curve. Each step of a ``dc temp`` sweep is solved from the one before, often through gmin stepping, and the solver stops once every node moves by less than 0.1 % of its value between iterations. At VREF that band is about 0.9 mV wide, so a point can land anywhere within a fraction of a millivolt.

Scratch copies of the tc deck of ``signoff sim signoff/nelda_ref.toml tc --corner ss_cold --out build/sim_tc_ss`` (and of tt and ff_hot) were run in ngspice with the options below. Each is compared with reltol = 1e-6, vntol = 1e-9 and abstol = 1e-15 by the largest move of any point of v(vref) from -40 to 85 C in 5 C steps.

.. list-table::
   :header-rows: 1

   * - options
     - tt
     - ss_cold
     - ff_hot
     - run time (s), tt, ss_cold, ff_hot
   * - default (reltol = 1e-3)
     - 0.187 mV at 20 C
     - 0.299 mV at 40 C
     - 0.208 mV at 20 C
     - 8.5, 7.6, 6.6
   * - reltol = 1e-4
     -
     - 0.029 mV at 25 C
     -
     - 7.5 at ss_cold
   * - reltol = 1e-5
     - under 0.001 mV
     - 0.0006 mV
     - 0.0044 mV
     - 7.8, 8.0, 7.3
   * - reltol = 1e-6, vntol = 1e-9, abstol = 1e-15
     - reference
     - reference
     - reference
     - 7.9, 6.0, 7.5

Tightening vntol to 1e-8 and abstol to 1e-14 beside reltol = 1e-4 changed nothing, and gmin = 1e-15 on the reference moved no point by more than 0.002 mV. The tolerance costs no run time: two more runs at ss_cold took 6.7 s each at the default and 6.3 and 6.6 s at reltol = 1e-5.

Both sweeps now carry ``.options reltol=1e-5``. It is a deck line rather than an option in ``.control``, because the model's sweep of the 0.6 V range follows a ``reset``, which drops options set in ``.control``. With it the box TC of bench tc is 15.90, 53.58 and 26.10 ppm/C at tt, ss_cold and ff_hot, against 16.30, 53.43 and 27.51 ppm/C at the default tolerance.

Block runs at the header's temperature
--------------------------------------

A ``reset`` in ngspice restores the deck's own options and drops an ``option temp`` set in ``.control`` before it, so the model's buffer operating points (after the input is forced to VCORE, and after the change to the 0.6 V range) ran at the corner's ``.temp`` and not at the block temperature. At tt every buffer run was at 27 C, so the gain and offset at -40 and 85 C were those of 27 C. Every block run now sets its temperature again after each ``reset``, and the model and the noise estimate read the temperature of every analysis back from the log (``Doing analysis at TEMP = ...``) and stop when one differs from its target or when an analysis is missing.

Buffer output noise
-------------------

The buffer's own noise at VREF (nelda_amp, nelda_fbdiv and nelda_decap) was 119.5 uV rms from 10 Hz to 1 MHz at tt on the 0.9 V range, and 24.7 uV from 0.1 to 10 Hz. Half of the power came from the four 250 kohm divider units and most of the rest from the diode and cross-coupled loads (single w=1 l=2 units), mostly flicker. The figures below come from ``signoff sim`` of the noise bench (the buffer group of the block estimate, summed by device) and of stab_buf, on scratch edits of the two cells.

.. list-table::
   :header-rows: 1

   * - version
     - buffer noise at tt (uV rms)
     - pm_lo (deg) at ff_hot
     - result
   * - divider 4 x 32 kohm, every load, up and sink unit w=1 l=4
     - 70.6
     - 56.1
     - the longer sink doubled the gate load on DP and DN and pulled their pole down
   * - divider 4 x 32 kohm, loads w=2 l=4, up and sink left at w=1 l=2
     - 63.9
     - 64.5
     - the ratio of the two geometries moved with the corner (idd 63.8 uA at tt against 75 uA planned), and ugf_hi at ss_cold fell from 264 to 175 kHz, too slow for load_sag
   * - divider 4 x 32 kohm, eight input units a side
     - 87.2
     - 61.3
     - the pair is already near weak inversion, so its gm and the input-referred load noise hardly moved
   * - divider 4 x 32 kohm, loads of two w=1 l=2 in series, sink 33, up 3
     - 64.5
     - 65.2
     - short on noise
   * - divider 4 x 32 kohm, loads of three in series, sink 22, up 2
     - 57.6
     - 62.0
     - short on margin
   * - divider 4 x 25.8 kohm, loads of two in series, sink 30, up 3, XMout 10
     - 60.8
     - 67.9
     - short on noise
   * - divider 4 x 25.8 kohm, loads of three in series, sink 20, up 2, XMout 10 (now in the netlist)
     - 53.6
     - 64.7
     - every row met

A load unit of three w=1 l=2 devices in series behaves as one w=1 l=6 device, whose flicker noise current is far lower at the same current. A single w=1 l=2 device at the same VGS carries three units' current, so XMsink and XMup keep the short unit with a third of the device count, and the gate load on DP and DN stays below that of the first circuit. The lower output current (XMout 10 units in place of 11) narrows the noise bandwidth and pays for part of the divider current.

The divider now carries 8.7 uA at tt, and the supply current at tt is 74.9 uA against 69.2 uA. Its lower resistance cuts the loop gain on the 0.9 V range from about 60 dB to 44 to 48 dB, which lowers VREF by about 3 mV at tt (898.8 mV). load_sag stays at 0.73 mV at ss_cold, because the closed-loop output resistance depends on the loop's transconductance and not on the resistance at the output. The tap switches were widened to w=2 so that their on-resistance adds little noise beside the 19 to 26 kohm of the tap. With the new buffer the noise is 49.0 to 56.3 uV rms at the three corners (12.0 to 13.1 uV from 0.1 to 10 Hz), and the whole circuit gives 35.3 uV from 0.1 to 10 Hz at tt.

Bypass release timed by a PTAT copy
-----------------------------------

With the bypass timed by a VBN copy (W = 0.42 um, L = 4 um) discharging a 24 um² gate, the bypass opened 21.5 to 23.4 us after the enable edge at ff_hot, 29.3 to 31.7 us at tt and 47.1 to 50.0 us at ss_cold (start-up runs of the extracted core of commit c223c87, scratch deck with BYP, BD and SN probed). VR3 was within 0.03 mV of its final value 18 to 21 us after the edge at every corner, about 11 to 12 us after the CTAT loop's start current stopped, so the release had to fall between about 22 and 35 us. The discharge alone varied by 2.4 times between ff_hot and ss_cold, more than the 1.9 times of the PTAT current, because a narrow L = 4 um copy of the L = 2 um M1 does not keep its ratio across the corners. The discharge current is now a replica of R3's current (one PTAT and two CTAT shares), which depends on the corner only through the high-po sheet resistance.

Latch on the bypass delay node
------------------------------

An NMOS (W = 0.42 um, L = 1 um) from BD to VSS driven by BDB was tried, to make BD fall abruptly once the first inverter switched. At ss_cold and 1.62 V the operating point before the enable edge put BD at 0.48 V, where the latch's NMOS held it against the weak slow-corner PMOS that presets it, so BYP stayed low and the bypass never closed during start-up (VREF took 297 us to settle). The latch was taken out. Without it the third inverter still gives BYP and BYPB clean edges, and the step at VCORE when the bypass opens was 0.001 to 0.011 mV on the schematic at the three corners and both supply ends.

Replica of minimum-width devices
--------------------------------

The first replica of R3's current used W = 0.42 um copies (L = 16 um PMOS, L = 4 um NMOS diode into an L = 12 um mirror). At tt the bypass opened 9.6 us after the edge, while the core was still 26 mV from its final value, because the delay node fell at 0.37 V/us, about 3.5 times faster than the W/L ratios give. Narrow devices sit in their own model bins and their offsets are large in weak inversion. The replica devices are now 10 to 40 um² (stacks of two PMOS of L = 20 um, an NMOS diode and mirror of W = 2 um), the ratio is set by length alone, and the release falls 24.4 to 32.6 us after the edge at every corner and both supply ends on the schematic, 1 to 10 us after VT has come within 0.03 mV of its final value.

Model deck on the core's schematic
----------------------------------

The model's whole-circuit deck probed only the extraction's flat names, so ``signoff sim signoff/nelda_ref.toml model --schematic`` stopped with "no such vector xdut.xcore.xptat_sr1" while the core was being redrawn for the trim and could only be simulated as a schematic. The model and the noise estimate now read $SIGNOFF_NETLIST to tell which core they have and name its inner nets to match.

R3 read as one series string
----------------------------

The model read R3 as the series string of its xr3 units. With the fine trim string across xr3_9 it would have missed the string and taken R3 about 2 % high, about 18 mV at VREF (found by reading the code against the new netlist, not run). R3 is now read as the network of the xr3 and xrt units from VR3 to VSS, and the reader fails on a loose end or a second network.

Core redraw for the trim, first floorplan
-----------------------------------------

The first redraw with the trim string and tree, the interdigitated mirror and the shared unit devices of layout/kit.py measured 218.1 x 267.2 um, 58,405 um² as ``signoff run signoff/nelda_core.toml`` reports it, against the 36,000 um² of row core_area. The CTAT gate block (102 um wide) stood beside a thin M1/M2 band, the tree took a 150 um row of its own below the filter, and the n-well band and the resistor and filter rows left 60 to 75 um empty at their right. This is the first of the attempts on the area. The faults met on the way:

- Two string units shorted. The tree's switch pins on S0 and VR3 were left in the string's pin list, so stubs were drawn across the first and last units, which then extracted as l = 1.14 um. Only the string's own pins are passed on.
- xb3p's drain on BYP instead of BYPB, caught by LVS.
- CF's gate tied to VSS, because the gate capacitor's bottom tap strip crossed its gate stub when the unit was placed in a row. The bottom strip is optional in the unit.
- CF's lower tier reached VSS only through the substrate. ``signoff extract`` matched, but the LVS of ``signoff run`` failed. Each tier's stripes now run up into the tier above.
- Antenna violations on TRIM4 and TRIM5 (ratios 424 and 565 against 400, few gates and about 150 um of met2 each) and on BYPB (one 0.5 x 0.15 um gate, met3 ratio 4,444 against 2,721). Each gate's piece of track now joins the rest one metal higher.
- DRC: npc spacing between the gate heads of neighbouring fingers, implant gaps under 0.38 um, the 4 um VDD track's wide-metal spacing, same-net via pads 0.12 um apart and a tap strip 0.25 um from the ring.
- BYP coupled 4.08 fF onto VCORE from the neighbouring track below the filter. The tracks now run BYP, BYPB, VSS, VT and then VCORE, and BYP couples 0.23 fF and BYPB 0.41 fF.

Core redraw for the trim, later floorplans
------------------------------------------

Three more floorplans followed the first (all LVS, DRC and antenna clean, areas as ``signoff run signoff/nelda_core.toml`` reports them):

- R1 folded into twelve units of 2 x 97.5 um beside the resistor and filter rows, and spines whose heights do not overlap sharing lane columns: 198.3 x 267.7 um, 53,203 um². The width was still set by the NMOS rows beside the CTAT gate block. The first version of it failed DRC, with the left region ring 0.5 um from the outer ring and the last rung too close to the bottom ring.
- The timer's NMOS devices moved to the top NMOS row, so the M1/M2 array starts 9.3 um further left: 188.7 x 267.7 um, 50,636 um². Every net still had one met2 track in each of nine channels, every track running back to the lane, which took about 97 um of the height.
- Tracks of different nets sharing a height wherever their spans do not meet, and the mirror's sources on a met4 strap: 186.0 x 257.8 um, 48,064 um². Each band is as tall as its largest block (the CTAT gate block sets 67.4 um and R1 103.3 um), so the tracks saved beside them only became padding. The outlines of the blocks alone add up to 31,610 um², which leaves 4,400 um² under the limit for every channel, lane and ring.

The faults met on the way: spine columns chosen from the packed heights moved the spans and never settled (the level count swung between 111 and 116 over eight rounds), so the columns are now fixed first; single 0.4 x 0.4 um via pads on the mirror's source stripes broke the met3 minimum area; three via stacks on every source stripe added 7.2 fF from VCP to VDD and took pm_ctat to 60.02 deg; and the mirror contact fault described two vias where the drawing has room for one. Row core_area is listed as missed, with these floorplans recorded.

Delay node beside its inverter's output
---------------------------------------

In the second floorplan the bypass opened 31.3 to 35.4 us after the enable edge at tt on the extraction, against 27.0 to 30.5 us on the schematic, and 35.4 us is past the 35 us that the start-up allows. BD ran beside BDB, its first inverter's output, for most of its length (31 fF in the extraction). The inverter's gain turns that into a large capacitance just as BD crosses the threshold, and taking the one capacitor out of a copy of the extraction moved the release from 35.4 to 34.0 us. The rest came from the drawn wiring on BD and SK. The drawing now keeps BD and BDB apart (6.4 fF), and the timer capacitor was set against the drawn core.

BYP beside VT
-------------

In the first floorplan the bypass stepped VREF by 0.46 to 0.72 mV at tt on the extraction, although BYP and BYPB coupled only 0.23 and 0.41 fF onto VCORE. BYP also ran beside VT, the tree's output, with 6.2 fF. VT and VCORE are joined through the switch while BYP falls through its first 0.8 V, so that charge (about 5 fC) reached CF all the same. With BYP kept off VT (0.09 fF) the step is 0.03 to 0.08 mV.

Ten-bit settling with the tree in the charging path
---------------------------------------------------

With the trim in place the 10 us supply ramp settled in 25.8 us at ss_cold and 1.62 V on the extraction (in CI, against 25 us), where it was 24.75 us before. Three causes were found in scratch runs of the ramp at that corner. CF now charges through the selected path of the tree, whose six 0.42 um switches add about 36 kohm at ss_cold and -40 C, and VCORE lagged VR3's tap by 32 mV early in the start (0.28 us at the end on the schematic). The replica's 40 um² of PMOS gate on VCP slowed the CTAT loop's start (0.13 us). The drawn core's wiring added 0.4 to 0.7 us, against 0.18 us before. The tree's switches are now 1.68 um wide, the replica's devices on VCP 0.5 x 10 um, and the start current into NA 15 uA in place of 10 uA at ss_cold (W = 6 um, which gave 24.67 us on the schematic where W = 8 um gave 24.87 us, because NA then overshot). The ramp settles in 24.75 us again on the extraction.

Trim search by code changes
---------------------------

Each change of the trim code, by an operating point after ``alter`` or a step of a ``.dc`` sweep of the code source, failed direct Newton and fell back to gmin stepping (650 to 750 iterations against 75 for the first operating point), and the cause was not found. A sweep of all 64 codes took 37 s and a trim sample 54 s at tt. The search now visits eight codes by successive approximation (21 s a sample on the schematic), and the sweep of all codes runs only in trim_codes, once per corner. Two slips were met in the bench itself: ``<`` in a ``.control`` expression was read as an input redirection, so the search measured one code twice (the expressions use ``lt``, ``le`` and ``ge``), and a settling time measured against VREF at the end of the run, still 0.07 mV short, read 61 us for a one-step change where the operating point of the new code gives 70 us.

Sense node after a supply interruption
--------------------------------------

With the circuit settled, the supply cut for 20 us and then restored over 1 us, VREF at ss_cold and 1.62 V was still moving by 661 mV 60 to 80 us after the return, and after 200 us or 1 ms off it was still within 5 mV of ground 80 us after the return. At tt and ff processes at -40 C and 1.62 V no 1 us return settled within 80 us, and at ss_cold and 1.98 V the 10 us return after 20 us off took 50.1 us (bench interrupt on the extracted core, ``signoff sim signoff/nelda_ref.toml interrupt`` at commit 5045869, with the 80 us window of that commit). Every start bench began from a chip at 0 V or from an EN edge, which clears SENSE through XCLR, and neither holds after an interruption. While the supply is off SENSE can only discharge into the dead supply through the drain of XMC2, and it sat at 0.58 V through the interruption and 0.62 V after the return in a scratch run of the schematic at ss_cold. XCLR needs ENB, which needs the supply, and the leaker of that time, an NMOS held off, leaks almost nothing at -40 C. The first inverter read the kept charge as a running core, so the kick stayed off while the PTAT core sat in its zero-current state, until leakage or a drift of VBP started it.

XLEAK is now a mirror of a sink that needs no core current. Four PMOS of 0.42/15 um in series from VDD (the first on ENB, so nothing flows while disabled) set 100 to 320 nA in XLD, which mirrors it into XLEAK at a width ratio of nine, 11 to 61 nA against a pull-down of 196 to 339 nA in the running core (operating points of the core's block schematics at the three corners and six crossings of supply and temperature). It takes SENSE under the inverter's threshold within a few microseconds of the return, whatever the off time. Two first cuts were run on the schematic at the same points. A chain of 0.42/20 um into a mirror of 2.5 to 0.42 um gave 24 to 79 nA, but split over two rows of the drawing it cost two tracks and two spine columns, and the lane then reached the mirror. A chain of 0.42/13 um, short enough for the free end of the long PMOS row, into the same ratio gave 19 to 92 nA and left SENSE at only 1.21 V in the running core at ff, -40 C and 1.98 V, against 1.79 V now. XCS keeps its 16 um² as 10/1.6 um, so that the NMOS rows keep their width. With the new tracks the channels moved, and the met4 of BYPB's spine jump came 0.035 um from the NA tap strap (Magic met4.2 and KLayout m4.2), so the jump is now 1.8 um long in place of 2.6 um. The returns now settle in 6.0 to 17.6 us after a 1 us ramp and in 15.2 to 25.4 us after a 10 us ramp at both supply ends of every corner (CI run of commit 597dc08), and 1 ms off at ss_cold and tt and ff at -40 C and 1.62 V settle in 9.1 to 24.6 us (``python -m nelda.crossings --interrupt`` at commit 597dc08).
