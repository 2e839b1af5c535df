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
     - kick, startup_en, startup_slow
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
     - ramp_1us, ramp_10us
   * - nelda_core
     - psrr
     - psrr_dc, psrr_100k (stretch)
   * - nelda_decap
     - decap
     - decap_low

Rows held to the typical corner and the mismatch rows are left out. The row startup_fast_cold judges the same figure against the same limit as startup_en and is not repeated. The row tail_headroom is judged at every crossing, although sign-off holds it to ss_cold.

The figures come from the schematics of nelda_amp, nelda_fbdiv and nelda_decap and from the layout of nelda_core, which signoff extracts with Magic from build/gds/nelda_core.gds. The benches kick and ptat instantiate nelda_startup and nelda_ptat directly and so simulate their schematics. The GDS file was the one already in build/gds, written by layout/nelda_core.py, and ``make build`` was not run again for these figures.

The deck of bench decap has no supply, so it takes no supply sweep and its figure is the same at both supply ends.

Running
-------

``make crossings`` calls ``build/venv/bin/python -m nelda.crossings``, which runs the commands below from the project's root, keeps each command's output in build/crossings/NAME.log and its run folders under build/crossings/NAME, and types the tables out into build/crossings/figures.rst. signoff exits 1 whenever a row misses, which includes the rows held to the typical corner, so only a run without a values.csv is treated as broken.

::

    signoff sim crossings/nelda_crossings.toml startup kick ptat stab_buf headroom stab_ctat main psrr ramp --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high --at temp=-40,85 --at vdd=1.62,1.98 -j 3 --out build/crossings/blocks
    signoff sim crossings/nelda_crossings.toml decap --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high --at temp=-40,85 -j 3 --out build/crossings/decap

``time make crossings`` took 8 min 24 s of wall time and 24 min 34 s of CPU, with at most three ngspice runs at once. The first command took 502 s and the decap command 2 s.

The runs were made at commit b902165, with one uncommitted change under cells/, a comment in cells/nelda_startup.spice. A run at commit bd2ba91, which ran decap once for each corner, gave the same figures. An earlier run, before the start-up's sense pull-up got its cascode (XMC2), gave the same verdicts, and its figures differ from these by at most 0.2 us in startup_en and 0.03 dB in psrr_100k.

The bench ramp was added to the first command after these runs and has not yet been run at every crossing. A run of it alone at ss_rc_low and -40 C settled within 24.8 and 22.7 us after the 1 us ramp and 32.6 and 29.9 us after the 10 us ramp, at 1.62 and 1.98 V. The benches added with the model (model, noise and modes) have not been run at the crossings. The cells and the layout are unchanged since these runs, and of the benches run here only psrr has changed, by two lines that write its sweeps to a file.

Mismatch at one crossing
~~~~~~~~~~~~~~~~~~~~~~~~

The crossing tables hold no mismatch. One bench can be run with mismatch samples at one crossing, by default 30 samples at ss_rc_low, -40 C and 1.62 V, where the tail headroom is least::

    build/venv/bin/python -m nelda.crossings --bench stab_buf --samples 30 --jobs 2

Each sample's figures are read from its run folder, and a sample whose log holds an ngspice error counts as one without figures. For every row judged on the bench, the sample with the least margin is reported, in build/crossings/samples_BENCH_CORNER.rst. The command exits 1 when a row is missed, when a sample gives no figure, or when fewer samples than asked for were run.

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
   * - tail_headroom
     - at least 50 mV
     - 54.7 mV
     - ss_rc_low, -40 C, 1.62 V
     - 75.8 mV (ss_cold)
   * - pm_ctat
     - at least 60 deg
     - 63.7 deg
     - ss_rc_low and ff_hot, 85 C, 1.62 V
     - 63.7 deg (ff_hot)
   * - pm_buf
     - at least 60 deg
     - 65.0 deg
     - ss_rc_low, 85 C, 1.98 V
     - 65.7 deg (ff_hot)
   * - vref
     - 810 to 990 mV
     - 876.4 and 919.8 mV
     - ff_rc_high, 85 C, 1.62 V and ss_rc_low, -40 C, 1.98 V
     - 895.4 mV (ff_hot), 904.7 mV (ss_cold)
   * - psrr_dc
     - at least 40 dB
     - 46.4 dB
     - ff_rc_high, -40 C, 1.62 V
     - 46.9 dB (ss_cold)
   * - startup_en
     - at most 50 us
     - 29.8 us
     - ff_rc_high, -40 C, 1.62 V
     - 32.0 us (ss_cold)

The sign-off point figures in the last column come from the same first command, which also simulates those two points. The buffer's margin is lowest on the 0.6 V range at every crossing.

Tail headroom with low resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Low resistors raise the core's currents, and with them the bias current IBP into the amplifier. At ss_rc_low, -40 C and 1.62 V the ptat bench gives IBP = 1.07 uA against 0.80 uA at ss_cold. The tail then needs a VDSAT of 73.9 mV and keeps a VSD of 128.7 mV, where ss_cold gives 66.6 mV and 142.5 mV (bench headroom, first command above). The passive crossing is therefore the worst case of this row, 4.7 mV above its limit, and sign-off does not simulate it.

Figures
-------

The tables below were typed out by nelda/crossings.py into build/crossings/figures.rst and pasted here. A figure of none would mean that the run gave no value, with the verdict failed.

ss, res and cap high, -40 C, 1.98 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           906.2 mV     810 to 990 mV             met
main       vref_lo        604.3 mV     540 to 660 mV             met
psrr       psrr_dc        47.49 dB     at least 40 dB            met
stab_buf   pm_buf         68.15 deg    at least 60 deg           met
stab_ctat  pm_ctat        67.46 deg    at least 60 deg           met
startup    startup_en     29.61 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      33.73 dB     at least 25 dB (stretch)  met
kick       kick           8.062e-15 %  at most 1 %               met
ptat       iptat          1.656 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  429.3 mV     at least 50 mV            met
decap      decap_low      895.7 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap high, 85 C, 1.62 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           898.6 mV     810 to 990 mV             met
main       vref_lo        599.3 mV     540 to 660 mV             met
psrr       psrr_dc        48.88 dB     at least 40 dB            met
stab_buf   pm_buf         68.01 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.57 deg    at least 60 deg           met
startup    startup_en     21.47 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      32.59 dB     at least 25 dB (stretch)  met
kick       kick           2.276e-08 %  at most 1 %               met
ptat       iptat          2.246 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  301.2 mV     at least 50 mV            met
decap      decap_low      916.8 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap high, 85 C, 1.98 V (ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           899.9 mV     810 to 990 mV             met
main       vref_lo        600.1 mV     540 to 660 mV             met
psrr       psrr_dc        49.6 dB      at least 40 dB            met
stab_buf   pm_buf         67.68 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.56 deg    at least 60 deg           met
startup    startup_en     19.7 us      at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      34.06 dB     at least 25 dB (stretch)  met
kick       kick           2.347e-08 %  at most 1 %               met
ptat       iptat          2.25 uA      1.2 to 4.8 uA             met
headroom   tail_headroom  656.2 mV     at least 50 mV            met
decap      decap_low      916.8 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap low, -40 C, 1.62 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           892.2 mV     810 to 990 mV             met
main       vref_lo        595 mV       540 to 660 mV             met
psrr       psrr_dc        46.81 dB     at least 40 dB            met
stab_buf   pm_buf         66.48 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.74 deg    at least 60 deg           met
startup    startup_en     22.46 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      33.32 dB     at least 25 dB (stretch)  met
kick       kick           1.546e-14 %  at most 1 %               met
ptat       iptat          2.272 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  83.98 mV     at least 50 mV            met
decap      decap_low      874.8 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap low, -40 C, 1.98 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           893.7 mV     810 to 990 mV             met
main       vref_lo        596 mV       540 to 660 mV             met
psrr       psrr_dc        47.77 dB     at least 40 dB            met
stab_buf   pm_buf         65.72 deg    at least 60 deg           met
stab_ctat  pm_ctat        66.05 deg    at least 60 deg           met
startup    startup_en     20.63 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      36.63 dB     at least 25 dB (stretch)  met
kick       kick           1.561e-14 %  at most 1 %               met
ptat       iptat          2.279 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  437.4 mV     at least 50 mV            met
decap      decap_low      874.8 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap low, 85 C, 1.62 V (ff_hot)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           894.1 mV     810 to 990 mV             met
main       vref_lo        596.2 mV     540 to 660 mV             met
psrr       psrr_dc        56.54 dB     at least 40 dB            met
stab_buf   pm_buf         66.05 deg    at least 60 deg           met
stab_ctat  pm_ctat        63.69 deg    at least 60 deg           met
startup    startup_en     15.35 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      36.32 dB     at least 25 dB (stretch)  met
kick       kick           4.975e-08 %  at most 1 %               met
ptat       iptat          3.072 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  305.9 mV     at least 50 mV            met
decap      decap_low      884.3 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap low, -40 C, 1.62 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           918.4 mV     810 to 990 mV             met
main       vref_lo        612.5 mV     540 to 660 mV             met
psrr       psrr_dc        46.39 dB     at least 40 dB            met
stab_buf   pm_buf         65.99 deg    at least 60 deg           met
stab_ctat  pm_ctat        64.58 deg    at least 60 deg           met
startup    startup_en     24.19 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      31.47 dB     at least 25 dB (stretch)  met
kick       kick           5.858e-15 %  at most 1 %               met
ptat       iptat          2.22 uA      1.2 to 4.8 uA             met
headroom   tail_headroom  54.73 mV     at least 50 mV            met
decap      decap_low      847.3 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap low, -40 C, 1.98 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           919.8 mV     810 to 990 mV             met
main       vref_lo        613.4 mV     540 to 660 mV             met
psrr       psrr_dc        48.48 dB     at least 40 dB            met
stab_buf   pm_buf         65.17 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.07 deg    at least 60 deg           met
startup    startup_en     22.11 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      36.32 dB     at least 25 dB (stretch)  met
kick       kick           5.989e-15 %  at most 1 %               met
ptat       iptat          2.225 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  407.8 mV     at least 50 mV            met
decap      decap_low      847.3 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap low, 85 C, 1.62 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           916.2 mV     810 to 990 mV             met
main       vref_lo        611 mV       540 to 660 mV             met
psrr       psrr_dc        47.53 dB     at least 40 dB            met
stab_buf   pm_buf         65.39 deg    at least 60 deg           met
stab_ctat  pm_ctat        63.68 deg    at least 60 deg           met
startup    startup_en     16.81 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      33.23 dB     at least 25 dB (stretch)  met
kick       kick           1.702e-08 %  at most 1 %               met
ptat       iptat          3.004 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  273.5 mV     at least 50 mV            met
decap      decap_low      868.4 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ss, res and cap low, 85 C, 1.98 V (ss_rc_low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           917.4 mV     810 to 990 mV             met
main       vref_lo        611.8 mV     540 to 660 mV             met
psrr       psrr_dc        50.2 dB      at least 40 dB            met
stab_buf   pm_buf         65 deg       at least 60 deg           met
stab_ctat  pm_ctat        63.69 deg    at least 60 deg           met
startup    startup_en     15.21 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      36.85 dB     at least 25 dB (stretch)  met
kick       kick           1.736e-08 %  at most 1 %               met
ptat       iptat          3.009 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  628.2 mV     at least 50 mV            met
decap      decap_low      868.4 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap high, -40 C, 1.62 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           878.4 mV     810 to 990 mV             met
main       vref_lo        585.8 mV     540 to 660 mV             met
psrr       psrr_dc        46.36 dB     at least 40 dB            met
stab_buf   pm_buf         69.32 deg    at least 60 deg           met
stab_ctat  pm_ctat        67.89 deg    at least 60 deg           met
startup    startup_en     29.79 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      31.92 dB     at least 25 dB (stretch)  met
kick       kick           2.068e-14 %  at most 1 %               met
ptat       iptat          1.69 uA      1.2 to 4.8 uA             met
headroom   tail_headroom  105.2 mV     at least 50 mV            met
decap      decap_low      923.2 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap high, -40 C, 1.98 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           880.1 mV     810 to 990 mV             met
main       vref_lo        586.9 mV     540 to 660 mV             met
psrr       psrr_dc        46.76 dB     at least 40 dB            met
stab_buf   pm_buf         68.7 deg     at least 60 deg           met
stab_ctat  pm_ctat        68.11 deg    at least 60 deg           met
startup    startup_en     27.6 us      at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      34.01 dB     at least 25 dB (stretch)  met
kick       kick           2.091e-14 %  at most 1 %               met
ptat       iptat          1.696 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  458.9 mV     at least 50 mV            met
decap      decap_low      923.2 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap high, 85 C, 1.62 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           876.4 mV     810 to 990 mV             met
main       vref_lo        584.5 mV     540 to 660 mV             met
psrr       psrr_dc        50.15 dB     at least 40 dB            met
stab_buf   pm_buf         68.65 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.51 deg    at least 60 deg           met
startup    startup_en     19.66 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      34.51 dB     at least 25 dB (stretch)  met
kick       kick           6.685e-08 %  at most 1 %               met
ptat       iptat          2.297 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  333.7 mV     at least 50 mV            met
decap      decap_low      932.6 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======

ff, res and cap high, 85 C, 1.98 V (ff_rc_high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =============  ===========  ========================  =======
bench      row            figure       limit                     verdict
=========  =============  ===========  ========================  =======
main       vref           877.9 mV     810 to 990 mV             met
main       vref_lo        585.4 mV     540 to 660 mV             met
psrr       psrr_dc        49.76 dB     at least 40 dB            met
stab_buf   pm_buf         68.34 deg    at least 60 deg           met
stab_ctat  pm_ctat        65.48 deg    at least 60 deg           met
startup    startup_en     18.18 us     at most 50 us             met
startup    startup_slow   0 us         at most 50 us             met
psrr       psrr_100k      35.48 dB     at least 25 dB (stretch)  met
kick       kick           6.704e-08 %  at most 1 %               met
ptat       iptat          2.301 uA     1.2 to 4.8 uA             met
headroom   tail_headroom  688.6 mV     at least 50 mV            met
decap      decap_low      932.6 pF     at least 450 pF           met
=========  =============  ===========  ========================  =======
