Crossing runs
=============

The specification allows a supply of 1.62 to 1.98 V, a die temperature of -40 to 85 C, either MOS corner and either passive corner, in any combination. Sign-off judges every row at three corners only. Slow MOS is taken with high resistors and capacitors, low supply and a cold die (ss_cold), and fast MOS with low passives, high supply and a hot die (ff_hot). The crossing runs hold each MOS corner and move the temperature and supply to their other ends, and they pair each MOS corner with the opposite passive corner. They are run by ``make crossings`` and never by ``make check`` or CI, because they take about 20 minutes.

Crossings
---------

The temperature and supply crossings use the sign-off corners ss_cold and ff_hot with ``--at``. The passive crossings need corners of their own, ss_rc_low and ff_rc_high, which crossings/nelda_crossings.toml adds to signoff/nelda_ref.toml. Every corner is swept over both temperature ends and both supply ends. The two points that are sign-off corners themselves (ss_cold at -40 C and 1.62 V, ff_hot at 85 C and 1.98 V) are simulated by the same sweep but left out of the tables.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors and capacitors
     - points in the tables
   * - ss_cold
     - ss
     - high
     - 85 C at 1.62 and 1.98 V, -40 C at 1.98 V
   * - ff_hot
     - ff
     - low
     - -40 C at 1.62 and 1.98 V, 85 C at 1.62 V
   * - ss_rc_low
     - ss
     - low
     - -40 and 85 C, each at 1.62 and 1.98 V
   * - ff_rc_high
     - ff
     - high
     - -40 and 85 C, each at 1.62 and 1.98 V

Benches and netlists
--------------------

Each row of a block is judged on the shortest bench that prints its figure.

.. list-table::
   :header-rows: 1

   * - block
     - benches
     - rows
   * - nelda_startup
     - kick, startup
     - kick, startup_en, startup_slow, quick_startup_en
   * - nelda_ptat
     - ptat
     - iptat
   * - nelda_ctat
     - stab_ctat
     - pm_ctat
   * - nelda_amp
     - stab_buf, headroom
     - pm_buf, tail_headroom
   * - nelda_sum, nelda_fbdiv
     - main
     - vref, vref_lo
   * - nelda_ref
     - ramp
     - ramp_1us, ramp_10us, quick_ramp_1us, quick_ramp_10us
   * - nelda_core
     - psrr, core_headroom
     - psrr_dc, psrr_worst, psrr_worst_lo, psrr_100k (stretch), core_headroom
   * - nelda_decap
     - decap
     - decap_low

Rows held to the typical corner and the mismatch rows are left out. The row startup_fast_cold judges the same figure against the same limit as startup_en and is not repeated. The rows tail_headroom and core_headroom are judged at every crossing, although sign-off holds them to ss_cold. The benches modes, ripple_500k, noise and model are not run at the crossings.

The figures come from the schematics of nelda_amp, nelda_fbdiv and nelda_decap and from the layout of nelda_core, which signoff extracts with Magic from build/gds/nelda_core.gds. The benches kick, ptat and core_headroom instantiate the core's four blocks directly and so simulate their schematics. The GDS file was the one already in build/gds, written by layout/nelda_core.py, and ``make build`` was not run again for these figures.

The deck of bench decap has no supply, so it takes no supply sweep and its figure is the same at both supply ends.

Running
-------

``make crossings`` calls ``build/venv/bin/python -m nelda.crossings``, which runs the commands below from the project's root, keeps each command's output in build/crossings/NAME.log and its run folders under build/crossings/NAME, and types the tables out into build/crossings/figures.rst. signoff exits 1 whenever a row misses, which includes the rows held to the typical corner, so only a run without a values.csv is treated as broken.

::

    signoff sim crossings/nelda_crossings.toml startup kick ptat stab_buf headroom core_headroom stab_ctat main psrr ramp --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high --at temp=-40,85 --at vdd=1.62,1.98 -j 3 --out build/crossings/blocks
    signoff sim crossings/nelda_crossings.toml decap --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high --at temp=-40,85 -j 3 --out build/crossings/decap

``make crossings`` then runs stab_buf under 30 mismatch samples at one crossing (below).

The figures below come from ``build/venv/bin/python -m nelda.crossings --jobs 6`` and ``build/venv/bin/python -m nelda.crossings --bench stab_buf --jobs 6``, the two commands of ``make crossings`` with six ngspice runs at once, at commit 4245a7a with nothing changed under cells, layout and benches. The first took 728 s of wall time (727 s for the first signoff command, 1 s for decap), the second 31 s.

Mismatch at one crossing
~~~~~~~~~~~~~~~~~~~~~~~~

The crossing tables hold no mismatch. One bench can be run with mismatch samples at one crossing, by default 30 samples at ss_rc_low, -40 C and 1.62 V, where the tail headroom is least::

    build/venv/bin/python -m nelda.crossings --bench stab_buf --samples 30 --jobs 2

Each sample's figures are read from its run folder, and a sample whose log holds an ngspice error counts as one without figures. For every row judged on the bench, the sample with the least margin is reported, in build/crossings/samples_BENCH_CORNER.rst. The command exits 1 when a row is missed, when a sample gives no figure, or when fewer samples than asked for were run.

Supply interruptions
~~~~~~~~~~~~~~~~~~~~

CI holds rows return_1us and return_10us (bench interrupt) after 20 and 200 us off at both supply ends of the three sign-off corners. ``make crossings`` also runs the cases that CI leaves out for time: 1 ms off at ss_cold, and tt and ff processes at -40 C and 1.62 V, where the start-up's sense node keeps the most charge. The same two rows judge them. The commands run alone with ``build/venv/bin/python -m nelda.crossings --interrupt``, which writes build/crossings/interruptions.rst::

    signoff sim crossings/nelda_crossings.toml interrupt --corner ss_cold --at toff=1m -j 6 --out build/crossings/interrupt_long
    signoff sim crossings/nelda_crossings.toml interrupt --corner tt,ff_hot --at temp=-40 --at vdd=1.62 --at toff=20u,200u -j 6 --out build/crossings/interrupt_cold

The figures below come from ``build/venv/bin/python -m nelda.crossings --interrupt --jobs 6`` at commit 597dc08, which took 179 s of wall time (117 s and 62 s). The core is simulated from its extraction. Settling is counted from the start of the return ramp.

====================================  ===========  ========  =============  =======
where                                 row          figure    limit          verdict
====================================  ===========  ========  =============  =======
ss_cold toff=1m vdd=1.62              return_1us   13.31 us  at most 50 us  met
ss_cold toff=1m vdd=1.98              return_1us   11.69 us  at most 50 us  met
ss_cold toff=1m vdd=1.62              return_10us  24.55 us  at most 50 us  met
ss_cold toff=1m vdd=1.98              return_10us  20.04 us  at most 50 us  met
tt temp=-40.0 toff=20u vdd=1.62       return_1us   13.95 us  at most 50 us  met
tt temp=-40.0 toff=200u vdd=1.62      return_1us   14.27 us  at most 50 us  met
tt temp=-40.0 toff=20u vdd=1.62       return_10us  22.02 us  at most 50 us  met
tt temp=-40.0 toff=200u vdd=1.62      return_10us  21.96 us  at most 50 us  met
ff_hot temp=-40.0 toff=20u vdd=1.62   return_1us   11.75 us  at most 50 us  met
ff_hot temp=-40.0 toff=200u vdd=1.62  return_1us   9.097 us  at most 50 us  met
ff_hot temp=-40.0 toff=20u vdd=1.62   return_10us  19.4 us   at most 50 us  met
ff_hot temp=-40.0 toff=200u vdd=1.62  return_10us  19.27 us  at most 50 us  met
====================================  ===========  ========  =============  =======

Results
-------

Every row met its limit at every crossing, the stretch row psrr_100k included, and every run gave its figures.

.. list-table:: Smallest margins at the crossings
   :header-rows: 1

   * - row
     - limit
     - worst at a crossing
     - where
     - at the sign-off point of the same MOS corner
   * - pm_ctat
     - at least 60 deg
     - 61.7 deg
     - ff_hot, 85 C, 1.62 V
     - 61.5 deg (ff_hot)
   * - quick_ramp_10us
     - at most 25 us
     - 23.6 us
     - ff_rc_high, -40 C, 1.62 V
     - 24.8 us (ss_cold, 1.62 V)
   * - vref and vref_lo
     - 810 to 990 mV, 540 to 660 mV
     - 915.8 and 611.6 mV
     - ss_rc_low, -40 C, 1.98 V
     - 900.5 and 601.5 mV (ss_cold)
   * - psrr_dc and psrr_worst
     - at least 40 and 38 dB
     - 43.7 dB
     - ss_rc_low, -40 C, 1.62 V
     - 44.8 dB (ss_cold)
   * - tail_headroom
     - at least 50 mV
     - 55.2 mV
     - ss_rc_low, -40 C, 1.62 V
     - 76.3 mV (ss_cold)
   * - core_headroom
     - at least 50 mV
     - 65.4 mV
     - ss_rc_low, -40 C, 1.62 V
     - 79.3 mV (ss_cold)
   * - pm_buf
     - at least 60 deg
     - 67.8 deg
     - ss_rc_low, 85 C, 1.98 V
     - 68.8 deg (ff_hot)
   * - pm_buf, 30 mismatch samples
     - at least 60 deg
     - 67.1 deg (sample 10)
     - ss_rc_low, -40 C, 1.62 V
     - 67.7 deg (ff_hot, sample 10)

The sign-off point figures in the last column come from the CI run of commit 578253c, whose circuits are those of the crossing runs. The sign-off points themselves are left out of the tables below. The buffer's margin is lowest on the 0.6 V range at every crossing.

Tail and mirror headroom with low resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Low resistors raise the core's currents, and with them the bias current IBP into the amplifier. At ss_rc_low, -40 C and 1.62 V the ptat bench gives IBP = 1.07 uA against 0.80 uA at ss_cold. The tail then needs a VDSAT of 73.9 mV and keeps a VSD of 129.1 mV, where ss_cold gives 66.6 mV and 143.0 mV (bench headroom). The core's mirror units lose headroom there too, because the drop across RB (res_high_po) falls with the resistors while the mirror's VDSAT grows with the current: the CTAT unit M9 keeps 65.4 mV over VDSAT against 79.3 mV at ss_cold (bench core_headroom). The passive crossing is the worst case of both rows, and sign-off does not simulate it.

Figures
-------

The tables below were typed out by nelda/crossings.py into build/crossings/figures.rst and build/crossings/samples_stab_buf_ss_rc_low.rst and pasted here. A figure of none would mean that the run gave no value, with the verdict failed.

ss, res and cap high, -40 C, 1.98 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              902.1 mV     810 to 990 mV             met
main           vref_lo           602.5 mV     540 to 660 mV             met
psrr           psrr_dc           46.64 dB     at least 40 dB            met
ramp           ramp_1us          14.62 us     at most 50 us             met
ramp           ramp_10us         21.82 us     at most 50 us             met
stab_buf       pm_buf            70.48 deg    at least 60 deg           met
stab_ctat      pm_ctat           66.11 deg    at least 60 deg           met
startup        startup_en        14.6 us      at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         49.61 dB     at least 25 dB (stretch)  met
kick           kick              8.146e-15 %  at most 1 %               met
ptat           iptat             1.656 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     429.7 mV     at least 50 mV            met
psrr           psrr_worst        46.64 dB     at least 38 dB            met
psrr           psrr_worst_lo     50.92 dB     at least 38 dB            met
startup        quick_startup_en  14.6 us      at most 25 us             met
ramp           quick_ramp_1us    14.62 us     at most 25 us             met
ramp           quick_ramp_10us   21.82 us     at most 25 us             met
core_headroom  core_headroom     94.45 mV     at least 50 mV            met
decap          decap_low         895.7 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ss, res and cap high, 85 C, 1.62 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              895.2 mV     810 to 990 mV             met
main           vref_lo           597.8 mV     540 to 660 mV             met
psrr           psrr_dc           48.24 dB     at least 40 dB            met
ramp           ramp_1us          15.72 us     at most 50 us             met
ramp           ramp_10us         23.17 us     at most 50 us             met
stab_buf       pm_buf            69.77 deg    at least 60 deg           met
stab_ctat      pm_ctat           63.71 deg    at least 60 deg           met
startup        startup_en        16.34 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         50.18 dB     at least 25 dB (stretch)  met
kick           kick              2.294e-08 %  at most 1 %               met
ptat           iptat             2.246 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     301.2 mV     at least 50 mV            met
psrr           psrr_worst        48.24 dB     at least 38 dB            met
psrr           psrr_worst_lo     52.59 dB     at least 38 dB            met
startup        quick_startup_en  16.34 us     at most 25 us             met
ramp           quick_ramp_1us    15.72 us     at most 25 us             met
ramp           quick_ramp_10us   23.17 us     at most 25 us             met
core_headroom  core_headroom     170.6 mV     at least 50 mV            met
decap          decap_low         916.8 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ss, res and cap high, 85 C, 1.98 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              896.6 mV     810 to 990 mV             met
main           vref_lo           598.7 mV     540 to 660 mV             met
psrr           psrr_dc           49.27 dB     at least 40 dB            met
ramp           ramp_1us          14.71 us     at most 50 us             met
ramp           ramp_10us         21.53 us     at most 50 us             met
stab_buf       pm_buf            69.38 deg    at least 60 deg           met
stab_ctat      pm_ctat           63.65 deg    at least 60 deg           met
startup        startup_en        15.18 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         52.2 dB      at least 25 dB (stretch)  met
kick           kick              2.346e-08 %  at most 1 %               met
ptat           iptat             2.25 uA      1.2 to 4.8 uA             met
headroom       tail_headroom     656.1 mV     at least 50 mV            met
psrr           psrr_worst        49.27 dB     at least 38 dB            met
psrr           psrr_worst_lo     53.38 dB     at least 38 dB            met
startup        quick_startup_en  15.18 us     at most 25 us             met
ramp           quick_ramp_1us    14.71 us     at most 25 us             met
ramp           quick_ramp_10us   21.53 us     at most 25 us             met
core_headroom  core_headroom     185.1 mV     at least 50 mV            met
decap          decap_low         916.8 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap low, -40 C, 1.62 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              888.5 mV     810 to 990 mV             met
main           vref_lo           593.4 mV     540 to 660 mV             met
psrr           psrr_dc           45.19 dB     at least 40 dB            met
ramp           ramp_1us          12.38 us     at most 50 us             met
ramp           ramp_10us         20.19 us     at most 50 us             met
stab_buf       pm_buf            69.99 deg    at least 60 deg           met
stab_ctat      pm_ctat           64.5 deg     at least 60 deg           met
startup        startup_en        12.25 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         46.8 dB      at least 25 dB (stretch)  met
kick           kick              1.545e-14 %  at most 1 %               met
ptat           iptat             2.272 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     84.34 mV     at least 50 mV            met
psrr           psrr_worst        45.19 dB     at least 38 dB            met
psrr           psrr_worst_lo     49.74 dB     at least 38 dB            met
startup        quick_startup_en  12.25 us     at most 25 us             met
ramp           quick_ramp_1us    12.38 us     at most 25 us             met
ramp           quick_ramp_10us   20.19 us     at most 25 us             met
core_headroom  core_headroom     92.66 mV     at least 50 mV            met
decap          decap_low         874.8 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap low, -40 C, 1.98 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              890.1 mV     810 to 990 mV             met
main           vref_lo           594.4 mV     540 to 660 mV             met
psrr           psrr_dc           47.06 dB     at least 40 dB            met
ramp           ramp_1us          10.73 us     at most 50 us             met
ramp           ramp_10us         17.88 us     at most 50 us             met
stab_buf       pm_buf            69.24 deg    at least 60 deg           met
stab_ctat      pm_ctat           64.59 deg    at least 60 deg           met
startup        startup_en        10.57 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         50.29 dB     at least 25 dB (stretch)  met
kick           kick              1.563e-14 %  at most 1 %               met
ptat           iptat             2.278 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     437.7 mV     at least 50 mV            met
psrr           psrr_worst        47.06 dB     at least 38 dB            met
psrr           psrr_worst_lo     51.27 dB     at least 38 dB            met
startup        quick_startup_en  10.57 us     at most 25 us             met
ramp           quick_ramp_1us    10.73 us     at most 25 us             met
ramp           quick_ramp_10us   17.88 us     at most 25 us             met
core_headroom  core_headroom     109.3 mV     at least 50 mV            met
decap          decap_low         874.8 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap low, 85 C, 1.62 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              891.2 mV     810 to 990 mV             met
main           vref_lo           595.1 mV     540 to 660 mV             met
psrr           psrr_dc           63.01 dB     at least 40 dB            met
ramp           ramp_1us          12.21 us     at most 50 us             met
ramp           ramp_10us         19.53 us     at most 50 us             met
stab_buf       pm_buf            69.17 deg    at least 60 deg           met
stab_ctat      pm_ctat           61.7 deg     at least 60 deg           met
startup        startup_en        12.39 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         52.04 dB     at least 25 dB (stretch)  met
kick           kick              4.996e-08 %  at most 1 %               met
ptat           iptat             3.072 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     305.6 mV     at least 50 mV            met
psrr           psrr_worst        51.26 dB     at least 38 dB            met
psrr           psrr_worst_lo     54.64 dB     at least 38 dB            met
startup        quick_startup_en  12.39 us     at most 25 us             met
ramp           quick_ramp_1us    12.21 us     at most 25 us             met
ramp           quick_ramp_10us   19.53 us     at most 25 us             met
core_headroom  core_headroom     179.2 mV     at least 50 mV            met
decap          decap_low         884.3 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ss, res and cap low, -40 C, 1.62 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              914.2 mV     810 to 990 mV             met
main           vref_lo           610.7 mV     540 to 660 mV             met
psrr           psrr_dc           43.7 dB      at least 40 dB            met
ramp           ramp_1us          13.39 us     at most 50 us             met
ramp           ramp_10us         21.17 us     at most 50 us             met
stab_buf       pm_buf            69.05 deg    at least 60 deg           met
stab_ctat      pm_ctat           63.92 deg    at least 60 deg           met
startup        startup_en        13.27 us     at most 50 us             met
startup        startup_slow      1.731 us     at most 50 us             met
psrr           psrr_100k         44.32 dB     at least 25 dB (stretch)  met
kick           kick              5.866e-15 %  at most 1 %               met
ptat           iptat             2.219 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     55.21 mV     at least 50 mV            met
psrr           psrr_worst        43.7 dB      at least 38 dB            met
psrr           psrr_worst_lo     47.59 dB     at least 38 dB            met
startup        quick_startup_en  13.27 us     at most 25 us             met
ramp           quick_ramp_1us    13.39 us     at most 25 us             met
ramp           quick_ramp_10us   21.17 us     at most 25 us             met
core_headroom  core_headroom     65.36 mV     at least 50 mV            met
decap          decap_low         847.3 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ss, res and cap low, -40 C, 1.98 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              915.8 mV     810 to 990 mV             met
main           vref_lo           611.6 mV     540 to 660 mV             met
psrr           psrr_dc           47.47 dB     at least 40 dB            met
ramp           ramp_1us          11.36 us     at most 50 us             met
ramp           ramp_10us         18.56 us     at most 50 us             met
stab_buf       pm_buf            68.27 deg    at least 60 deg           met
stab_ctat      pm_ctat           64.1 deg     at least 60 deg           met
startup        startup_en        11.26 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         49.7 dB      at least 25 dB (stretch)  met
kick           kick              6.015e-15 %  at most 1 %               met
ptat           iptat             2.225 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     408.2 mV     at least 50 mV            met
psrr           psrr_worst        47.47 dB     at least 38 dB            met
psrr           psrr_worst_lo     51.81 dB     at least 38 dB            met
startup        quick_startup_en  11.26 us     at most 25 us             met
ramp           quick_ramp_1us    11.36 us     at most 25 us             met
ramp           quick_ramp_10us   18.56 us     at most 25 us             met
core_headroom  core_headroom     80.99 mV     at least 50 mV            met
decap          decap_low         847.3 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ss, res and cap low, 85 C, 1.62 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  =========  ========================  =======
bench          row               figure     limit                     verdict
=============  ================  =========  ========================  =======
main           vref              912.6 mV   810 to 990 mV             met
main           vref_lo           609.5 mV   540 to 660 mV             met
psrr           psrr_dc           46.78 dB   at least 40 dB            met
ramp           ramp_1us          12.53 us   at most 50 us             met
ramp           ramp_10us         19.98 us   at most 50 us             met
stab_buf       pm_buf            68.21 deg  at least 60 deg           met
stab_ctat      pm_ctat           61.87 deg  at least 60 deg           met
startup        startup_en        13.02 us   at most 50 us             met
startup        startup_slow      0 us       at most 50 us             met
psrr           psrr_100k         49.25 dB   at least 25 dB (stretch)  met
kick           kick              1.7e-08 %  at most 1 %               met
ptat           iptat             3.004 uA   1.2 to 4.8 uA             met
headroom       tail_headroom     273.3 mV   at least 50 mV            met
psrr           psrr_worst        46.78 dB   at least 38 dB            met
psrr           psrr_worst_lo     51.09 dB   at least 38 dB            met
startup        quick_startup_en  13.02 us   at most 25 us             met
ramp           quick_ramp_1us    12.53 us   at most 25 us             met
ramp           quick_ramp_10us   19.98 us   at most 25 us             met
core_headroom  core_headroom     156.8 mV   at least 50 mV            met
decap          decap_low         868.4 pF   at least 450 pF           met
=============  ================  =========  ========================  =======

ss, res and cap low, 85 C, 1.98 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              913.9 mV     810 to 990 mV             met
main           vref_lo           610.3 mV     540 to 660 mV             met
psrr           psrr_dc           49.71 dB     at least 40 dB            met
ramp           ramp_1us          11.52 us     at most 50 us             met
ramp           ramp_10us         18.34 us     at most 50 us             met
stab_buf       pm_buf            67.77 deg    at least 60 deg           met
stab_ctat      pm_ctat           61.81 deg    at least 60 deg           met
startup        startup_en        11.83 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         51.96 dB     at least 25 dB (stretch)  met
kick           kick              1.753e-08 %  at most 1 %               met
ptat           iptat             3.009 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     628 mV       at least 50 mV            met
psrr           psrr_worst        49.71 dB     at least 38 dB            met
psrr           psrr_worst_lo     53.9 dB      at least 38 dB            met
startup        quick_startup_en  11.83 us     at most 25 us             met
ramp           quick_ramp_1us    11.52 us     at most 25 us             met
ramp           quick_ramp_10us   18.34 us     at most 25 us             met
core_headroom  core_headroom     171.9 mV     at least 50 mV            met
decap          decap_low         868.4 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap high, -40 C, 1.62 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              874.7 mV     810 to 990 mV             met
main           vref_lo           584.2 mV     540 to 660 mV             met
psrr           psrr_dc           45.1 dB      at least 40 dB            met
ramp           ramp_1us          15.78 us     at most 50 us             met
ramp           ramp_10us         23.58 us     at most 50 us             met
stab_buf       pm_buf            72.07 deg    at least 60 deg           met
stab_ctat      pm_ctat           66.36 deg    at least 60 deg           met
startup        startup_en        15.73 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         47.49 dB     at least 25 dB (stretch)  met
kick           kick              2.072e-14 %  at most 1 %               met
ptat           iptat             1.69 uA      1.2 to 4.8 uA             met
headroom       tail_headroom     105.7 mV     at least 50 mV            met
psrr           psrr_worst        45.1 dB      at least 38 dB            met
psrr           psrr_worst_lo     49.55 dB     at least 38 dB            met
startup        quick_startup_en  15.73 us     at most 25 us             met
ramp           quick_ramp_1us    15.78 us     at most 25 us             met
ramp           quick_ramp_10us   23.58 us     at most 25 us             met
core_headroom  core_headroom     105.5 mV     at least 50 mV            met
decap          decap_low         923.2 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap high, -40 C, 1.98 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              876.5 mV     810 to 990 mV             met
main           vref_lo           585.3 mV     540 to 660 mV             met
psrr           psrr_dc           46.17 dB     at least 40 dB            met
ramp           ramp_1us          13.88 us     at most 50 us             met
ramp           ramp_10us         20.98 us     at most 50 us             met
stab_buf       pm_buf            71.37 deg    at least 60 deg           met
stab_ctat      pm_ctat           66.41 deg    at least 60 deg           met
startup        startup_en        13.76 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         50.18 dB     at least 25 dB (stretch)  met
kick           kick              2.094e-14 %  at most 1 %               met
ptat           iptat             1.696 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     459.3 mV     at least 50 mV            met
psrr           psrr_worst        46.17 dB     at least 38 dB            met
psrr           psrr_worst_lo     50.32 dB     at least 38 dB            met
startup        quick_startup_en  13.76 us     at most 25 us             met
ramp           quick_ramp_1us    13.88 us     at most 25 us             met
ramp           quick_ramp_10us   20.98 us     at most 25 us             met
core_headroom  core_headroom     121.7 mV     at least 50 mV            met
decap          decap_low         923.2 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap high, 85 C, 1.62 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              873.8 mV     810 to 990 mV             met
main           vref_lo           583.4 mV     540 to 660 mV             met
psrr           psrr_dc           53.07 dB     at least 40 dB            met
ramp           ramp_1us          15.49 us     at most 50 us             met
ramp           ramp_10us         22.79 us     at most 50 us             met
stab_buf       pm_buf            70.7 deg     at least 60 deg           met
stab_ctat      pm_ctat           63.39 deg    at least 60 deg           met
startup        startup_en        15.76 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         53.29 dB     at least 25 dB (stretch)  met
kick           kick              6.664e-08 %  at most 1 %               met
ptat           iptat             2.297 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     333.6 mV     at least 50 mV            met
psrr           psrr_worst        52.49 dB     at least 38 dB            met
psrr           psrr_worst_lo     55.65 dB     at least 38 dB            met
startup        quick_startup_en  15.76 us     at most 25 us             met
ramp           quick_ramp_1us    15.49 us     at most 25 us             met
ramp           quick_ramp_10us   22.79 us     at most 25 us             met
core_headroom  core_headroom     193 mV       at least 50 mV            met
decap          decap_low         932.6 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

ff, res and cap high, 85 C, 1.98 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ================  ===========  ========================  =======
bench          row               figure       limit                     verdict
=============  ================  ===========  ========================  =======
main           vref              875.7 mV     810 to 990 mV             met
main           vref_lo           584.6 mV     540 to 660 mV             met
psrr           psrr_dc           55.45 dB     at least 40 dB            met
ramp           ramp_1us          14.81 us     at most 50 us             met
ramp           ramp_10us         21.41 us     at most 50 us             met
stab_buf       pm_buf            70.29 deg    at least 60 deg           met
stab_ctat      pm_ctat           63.18 deg    at least 60 deg           met
startup        startup_en        14.94 us     at most 50 us             met
startup        startup_slow      0 us         at most 50 us             met
psrr           psrr_100k         55.67 dB     at least 25 dB (stretch)  met
kick           kick              6.763e-08 %  at most 1 %               met
ptat           iptat             2.301 uA     1.2 to 4.8 uA             met
headroom       tail_headroom     688.5 mV     at least 50 mV            met
psrr           psrr_worst        54.08 dB     at least 38 dB            met
psrr           psrr_worst_lo     56.91 dB     at least 38 dB            met
startup        quick_startup_en  14.94 us     at most 25 us             met
ramp           quick_ramp_1us    14.81 us     at most 25 us             met
ramp           quick_ramp_10us   21.41 us     at most 25 us             met
core_headroom  core_headroom     208.6 mV     at least 50 mV            met
decap          decap_low         932.6 pF     at least 450 pF           met
=============  ================  ===========  ========================  =======

stab_buf, 30 mismatch samples, ss, res and cap low, -40 C, 1.62 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

::

    signoff sim crossings/nelda_crossings.toml stab_buf --corner ss_rc_low --at temp=-40 --at vdd=1.62 --samples 30 -j 6 --out build/crossings/samples_stab_buf_ss_rc_low

Wall time 31 s.

======  ============  =========  ===============  =======
row     worst sample  figure     limit            verdict
======  ============  =========  ===============  =======
pm_buf  10            67.07 deg  at least 60 deg  met
======  ============  =========  ===============  =======
