Production trim
===============

R3 of the summing stage is trimmed once per part. Eight R3 units run from VSS to node S0, and a ninth spans S0 to VR3 with a string of 63 fine units across it. A binary tree of NMOS switches, one level per trim bit, selects one of the 64 taps (S0 to S62 and VR3) into the output filter, so the code scales the PTAT and CTAT terms alike and leaves the zero-slope temperature where it is. The tree drives only RF and the buffer's gate, so its switch resistance carries no DC current and never enters VREF.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - TRIM0 to TRIM5
     - input
     - trim code, binary, TRIM5 the most significant, CMOS levels of VDD; 100000 is the untrimmed middle code

The taps are uniform in resistance, so VREF follows the code on a straight line,

.. math::

   V_{REF}(k) = V_{REF}(32)\,\bigl(1 + (k - 32)\,s\bigr),

where s is the step as a share of VREF at the middle code. Each string unit adds r R/(R + 63 r) to the tap, with R and r the resistances of an R3 unit (l = 32.15 um) and a string unit (l = 1.3 um) including their contact heads, and the middle tap sits 8 R + 32 steps above VSS. With the kit's res_high_po_1p41 at tt (325 ohm/sq body, 221 ohm a head) R is 7.69 kohm, r is 578 ohm and a step is 101 ohm, so s = 0.1556 %. The ratio depends on the sheet resistance only through the heads' share, so s is a design constant of the procedure and is computed by ``nelda/trim.py``.

.. list-table:: Trim range, step and settling at 27 C and 1.8 V on the 0.9 V range (benches trim_codes and trim_settle, extracted core)
   :header-rows: 1

   * - figure
     - tt
     - ss, passives high
     - ff, passives low
   * - step between adjacent codes, smallest to largest
     - 0.149 to 0.164 %
     - 0.148 to 0.164 %
     - 0.149 to 0.164 %
   * - VREF at 000000 against the middle code
     - -4.98 %
     - -4.97 %
     - -4.98 %
   * - VREF at 111111 against the middle code
     - +4.82 %
     - +4.82 %
     - +4.83 %
   * - settling within 0.5 mV after a change of one step (32 to 33)
     - 72 us
     - 79 us
     - 62 us
   * - settling within 0.5 mV after a change of the whole range (0 to 63)
     - 365 us
     - 403 us
     - 318 us

The step falls from the bottom of the range to the top because every step adds the same resistance to a growing tap. The settling follows RF x CF (about 66 us at tt) once the tree has switched.

Conditions
----------

The trim is done at 27 C and VDD = 1.8 V with RANGE high (0.9 V range). EN must have been high for at least 50 us after power-up, the time within which VREF is ready for a 10-bit conversion, before the first measurement. After any later change of the code, VREF must be left to settle for at least 0.5 ms before it is measured, which covers a change across the whole range at every corner. After a change of one code, 0.1 ms is enough. The voltmeter must read VREF to within 0.1 mV, well under half a step (0.7 mV).

Procedure
---------

1. Power the part with the code at 100000 and measure VREF(32).
2. Compute the one-shot code

   .. math::

      k = 32 + \mathrm{round}\!\left(\frac{900\ \mathrm{mV} / V_{REF}(32) - 1}{s}\right),

   with a half step rounded away from the middle code and k clamped to 0 to 63.
3. Apply k, wait 0.5 ms and measure VREF(k).
4. When VREF(k) lies within 0.75 mV of 900 mV (half the largest step), the trim is done. Otherwise step the code by one toward 900 mV, wait 0.1 ms and measure again. This is repeated at most twice. A part that still misses, or whose code would leave 0 to 63, is rejected.
5. Store the six bits of the final code, TRIM5 first (code 37 is 100101). The part keeps no code of its own, so the stored bits must be driven onto TRIM0 to TRIM5 whenever EN is high.

The helpers ``one_shot``, ``bits`` and ``code`` in ``nelda/trim.py`` carry out steps 2 and 5.

Verification
------------

Three command benches of signoff/nelda_ref.toml check the trim on the extracted core. ``trim`` runs once per mismatch sample at 27 C and 1.8 V. It checks the core after every operating point (V(R1) within 42 to 108 mV), finds the code whose VREF lies nearest 900 mV by successive approximation from TRIM5 down, then weighs that code against the next one up. It records VREF at the middle code, holds the found code and sweeps the part from -40 to 85 C at 13 temperatures at 1.62 V and at 1.98 V (reltol 1e-5; a check of sample 1 at tt and at ss outside CI moved no point by more than 0.1 uV against 1e-6). ``trim_codes`` runs once per corner and holds the sweep of all 64 codes, and ``trim_settle`` the settling after a code change, from a transient that starts at a settled operating point and steps the TRIM pins through 1 kohm with 1 ns edges. Rows trim_settle_step and trim_settle_range hold the settling to the waits of the procedure above.

.. list-table:: Accuracy after trim, 27 C and 1.8 V trim, -40 to 85 C at 1.62 and 1.98 V, 0.9 V range (bench trim, extracted core)
   :header-rows: 1

   * - corner
     - samples
     - found code
     - error at the trim point
     - largest error over temperature and supply
     - limit
     - least distance from 0 or 63
     - one-shot against found code
   * - tt
     - 20
     - 22 to 42
     - 0.66 mV
     - 4.14 mV
     - 4.5 mV
     - 21 codes
     - 1 codes
   * - ss, passives high
     - 10
     - 23 to 43
     - 0.53 mV
     - 6.75 mV
     - 9 mV
     - 20 codes
     - 1 codes
   * - ff, passives low
     - 10
     - 30 to 49
     - 0.65 mV
     - 5.82 mV
     - 9 mV
     - 14 codes
     - 1 codes

Every figure above comes from the whole ``signoff run signoff/nelda_ref.toml`` of ``.ci/run`` on a clean clone of commit 597dc08, with the core simulated from its extracted layout and the buffer, divider and decoupling from their schematics. The rows trim_error, trim_accuracy, trim_margin and trim_oneshot hold the figures at tt, and their ``_corners`` rows at ss_cold and ff_hot, each trimmed at 27 C and 1.8 V. Rows trim_step, trim_step_min, trim_range and trim_range_hi hold the step and range at every corner.

The error over temperature after trim has three parts of either sign: the residue of the trim (at most half a step, 0.7 mV), the supply term (about 1.6 mV between 1.62 and 1.98 V at tt) and the drift towards the ends of the temperature range, which the trim does not change because it leaves the zero-slope temperature in place. Mismatch of the ΔVGS pair scales the PTAT term alone, so it tilts the curve as well as moving it, and the tilt stays after trim.
