Crossings and full scale
========================

The three locked corners pair slow devices with the cold end, the low supplies and high
passives (ss_cold), and fast devices with the hot end, the high supplies and low passives
(ff_hot). The specification's ranges allow other pairings, and the corners only count as closed
once each block's shortest bench has run at those crossings too (Specification, paragraph on
closing the corners). We run them here, outside CI, together with a full-scale conversion that the
576-code conversion bench cannot show (Design review, First whole column, case 18).

Corners
-------

The crossing corners are kept in ``crossings/corners.toml``. The configurations in
``crossings/`` include it beside the locked limits of the column or the comparator, and list the
benches of ``signoff/column.toml`` or ``signoff/comparator.toml`` that are run here. CI never runs
them, because they are kept out of ``signoff/``.

====================  =======  =======  ========  ===========  =========================
Corner                Process  vdd (V)  vdd5 (V)  Temperature  res and cap
====================  =======  =======  ========  ===========  =========================
ff_hot_low            ff       1.62     4.5       125 C        low, as at ff_hot
ss_hot_low            ss       1.62     4.5       125 C        high, as at ss_cold
ss_cold_passives_low  ss       1.62     4.5       -40 C        low
ff_hot_passives_high  ff       1.98     5.5       125 C        high
====================  =======  =======  ========  ===========  =========================

The first two are fast and slow devices hot at the low supplies, where leakage is highest and
headroom least. For passives against transistors, each locked extreme keeps its own temperature
and supplies and takes the other passive corner, so a difference from ss_cold or ff_hot comes from
the resistors and MIM capacitors alone. Slow and cold is the locked ss_cold corner itself and is
not repeated.

Benches
-------

Each block is covered by its shortest bench:

==================================================  ==========  ==========================================
Block                                               Bench       Rows it prints
==================================================  ==========  ==========================================
row driver, pixel, column sink, bias generator      conversion  code400_typical, code400, active_power
the same blocks with every branch cut               powerdown   powerdown_current
first stage                                         stability   autozero_stability
second stage                                        startup     second_stage_startup
comparator with its noise                           noise       noise
==================================================  ==========  ==========================================

``signoff sim --corner`` judges every row of a bench at the corner given, so rows that the
specification states at one corner only (code400_typical and active_power at tt,
powerdown_current at ff_hot) are printed at the crossings against the same bars. They are
recorded as a reference and bind nothing there.

Running
-------

``make crossings`` runs each bench at each crossing, one ``signoff sim`` with one core and its own
output folder each, so ``make -j3`` keeps three runs going. ``make fullscale`` does the same for the
full-scale bench at tt, ss_cold and ff_hot. Each run leaves its printout, command, start and end
time and exit status in ``build/crossings/NAME/BENCH.CORNER.log``, where NAME is the
configuration's file name. Once every run has finished, ``crossings/tables.py`` rewrites the
tables below from those printouts, and the target then fails if any run gave no figure (a crash,
a time-out or a row that was not measured). A missed row is a result, not a failure of the target.

=====================  =========================================  =============================================
Variable               Default                                    Use
=====================  =========================================  =============================================
``CROSSINGS_CONFIG``   ``crossings/column_drawn_crossings.toml``   configuration for ``make crossings``
``CROSSINGS_BENCHES``  conversion powerdown noise                 benches run at each crossing
                       stability startup
``CROSSINGS_CORNERS``  the four corners above                     corners of ``make crossings``
``FULLSCALE_CONFIG``   ``crossings/column_drawn_crossings.toml``   configuration for ``make fullscale``
``FULLSCALE_CORNERS``  tt ss_cold ff_hot                          corners of ``make fullscale``
``CROSSINGS_DOC``      ``doc/crossings.rst``                      document whose tables are rewritten
=====================  =========================================  =============================================

The tables are generated and are never edited in place. Each sits between ``.. begin NAME.TARGET``
and ``.. end NAME.TARGET`` comments, and a run on another configuration (for example the extracted
comparator with its own start-up bench) gets a block of its own, appended at the end of this
document if it has no place yet, so both records are kept.

Crossings on the schematic
--------------------------

These runs use ``crossings/column_crossings.toml``, with every block on its schematic.

.. begin column_crossings.crossings

Generated by ``crossings/tables.py`` from the printouts of 20 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_crossings.toml BENCH --corner CORNER``, started between 2026-12-22 20:40 and 2026-12-22 20:44 and finished by 2026-12-22 20:44.

.. table:: conversion

   ====================  ========  ===========  ============  ============  =============
   Corner                ``code``  ``step_mv``  ``droop_mv``  ``power_uw``  ``charge_fc``
   ====================  ========  ===========  ============  ============  =============
   ff_hot_low            399       400          0.32814       40.91         21.748
   ss_hot_low            400       399.99       0.32755       39.842        29.161
   ss_cold_passives_low  400       400          0.24921       37.677        21.426
   ff_hot_passives_high  399       399.98       0.30266       52.098        28.754
   ====================  ========  ===========  ============  ============  =============

.. table:: powerdown

   ====================  ==========  ==============  ===============
   Corner                ``ipd_na``  ``ipd_vdd_na``  ``ipd_vdd5_na``
   ====================  ==========  ==============  ===============
   ff_hot_low            20.012      16.561          3.451
   ss_hot_low            10.645      7.9449          2.7001
   ss_cold_passives_low  4.0028      2.7367          1.2662
   ff_hot_passives_high  25.685      21.751          3.9342
   ====================  ==========  ==============  ===============

.. table:: noise

   ====================  =============  ====================  =================  ==============  =========================
   Corner                ``noise_lsb``  ``noise_column_lsb``  ``noise_ktc_lsb``  ``noise_gain``  ``pixel_uv_per_electron``
   ====================  =============  ====================  =================  ==============  =========================
   ff_hot_low            0.46664        0.33483               0.32503            15.555          3.12
   ss_hot_low            0.4022         0.27443               0.29404            22.102          2.4023
   ss_cold_passives_low  0.33593        0.22659               0.24762            21.103          3.104
   ff_hot_passives_high  0.42534        0.30386               0.29701            17.021          2.4281
   ====================  =============  ====================  =================  ==============  =========================

.. table:: stability

   ====================  ====================  =============  ==============
   Corner                ``phase_margin_deg``  ``unity_mhz``  ``dc_gain_db``
   ====================  ====================  =============  ==============
   ff_hot_low            97.485                5.6485         28.581
   ss_hot_low            95.948                4.5252         32.917
   ss_cold_passives_low  96.14                 8.0863         34.201
   ff_hot_passives_high  97.681                4.3499         28.653
   ====================  ====================  =============  ==============

.. table:: startup

   ====================  =============  ===================  ==================
   Corner                ``settle_ns``  ``empty_settle_ns``  ``full_settle_ns``
   ====================  =============  ===================  ==================
   ff_hot_low            255.94         255.94               244.26
   ss_hot_low            343.49         343.49               318.5
   ss_cold_passives_low  258.7          258.7                243.58
   ff_hot_passives_high  313.24         313.24               294.05
   ====================  =============  ===================  ==================

.. table:: Row verdicts

   ========================  =================  =================  ====================  ====================
   Row                       ff_hot_low         ss_hot_low         ss_cold_passives_low  ff_hot_passives_high
   ========================  =================  =================  ====================  ====================
   ``code400_typical``       met, 399 LSB       met, 400 LSB       met, 400 LSB          met, 399 LSB
   ``code400``               met, 399 LSB       met, 400 LSB       met, 400 LSB          met, 399 LSB
   ``active_power``          met, 40.9104 uW    met, 39.8415 uW    met, 37.677 uW        met, 52.0979 uW
   ``powerdown_current``     met, 20.0118 nA    met, 10.645 nA     met, 4.00285 nA       met, 25.685 nA
   ``noise``                 met, 0.466643 LSB  met, 0.402204 LSB  met, 0.335931 LSB     met, 0.425336 LSB
   ``autozero_stability``    met, 97.48462 deg  met, 95.94769 deg  met, 96.14002 deg     met, 97.68146 deg
   ``second_stage_startup``  met, 255.9384 ns   met, 343.485 ns    met, 258.6962 ns      met, 313.2369 ns
   ========================  =================  =================  ====================  ====================

Every verdict was judged on the schematic.

.. end column_crossings.crossings

These notes read the tables above, from ``make -j3 crossings fullscale`` on 2026-12-22 (20:40
to 20:46) on the schematic netlists with the comparator's held-gate and T-switch fixes, the
band-limiting capacitors and the charge-source photodiode. They are not regenerated with the
tables.

- Every row printed at the crossings is met. code400 reads 399 or 400, noise 0.47 LSB or less,
  the phase margin 95.9 deg or more, start-up 344 ns or less (ss_hot_low), power-down current
  25.7 nA or less and active power 52.1 uW or less.
- No device term of the noise run was negative at ff_hot_low or ss_hot_low, so no term was
  replaced there.

The first run of the same targets, on 2026-12-22 from 20:09 to 20:14 and before those fixes,
missed code400 at ff_hot_low (407) and ff_hot_passives_high (409), the held-gate leakage of the
second stage at 125 C, and noise at ff_hot_low (0.669 LSB) and ss_hot_low (0.729 LSB). The noise
figures of that run stood on an operating point in which sum and hold floated, so the gain from
the ramp to the first stage's output fell to 9.2 at ss_hot_low. Both faults are described in
doc/failures.rst.

Full-scale conversion
---------------------

The full-scale bench (``benches/fullscale.py``) converts a 0.9 V column-line step with the whole
1152-code signal count, on the full build of the logic (``build/logic/column_logic.vvp``) in place
of the 288-cycle bench build. As in the conversion bench, the photodiode charge is found by a
secant search on runs that stop after the hold step, and the full read is repeated until its
step lies within 0.2 mV of 900 mV. Besides the code it prints the ramp and the column line at
the signal trip, which show the swing that the 400 mV conversion never reaches. One corner took
about 2 minutes of one core here.

.. begin column_crossings.fullscale

Generated by ``crossings/tables.py`` from the printouts of 3 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_crossings.toml BENCH --corner CORNER``, started at 2026-12-22 20:44 and finished by 2026-12-22 20:46.

.. table:: fullscale

   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   Corner   ``code``  ``step_mv``  ``droop_mv``  ``ramp_at_trip_v``  ``column_at_trip_v``  ``charge_fc``  ``search_runs``
   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   tt       900       899.92       0.40505       1.2115              2.7575                56.695         4
   ss_cold  900       899.91       0.28612       1.2021              2.1734                65.252         4
   ff_hot   898       900          0.81072       1.2033              3.3653                49.465         5
   =======  ========  ===========  ============  ==================  ====================  =============  ===============

.. end column_crossings.fullscale

The step converts to 900 at tt and ss_cold and to 898 at ff_hot, within the 3 LSB that code400
allows at 400 mV. The ramp trips near 1.20 V at every corner, and the column line falls to
2.17 V at ss_cold. The first run (20:09, before the comparator's fixes) read 900, 900 and 901.

Crossings on the extracted comparator
-------------------------------------

Once the comparator was drawn, the same runs were made again on its extracted netlist (Magic,
capacitance only) with ``make -j4 crossings fullscale``, whose default configuration is now
``crossings/column_drawn_crossings.toml``, and its own start-up bench on the comparator alone ran
with ``make crossings CROSSINGS_CONFIG=crossings/comparator_crossings.toml
CROSSINGS_BENCHES=startup``. Both configurations take their corners from
``crossings/corners.toml``. signoff labels a verdict "on the schematic" while any listed block is
a schematic; in these runs the row driver, pixel, column sink and bias generator are schematics
and the comparator is extracted.

- Every row is met at every crossing: code400 reads 399 or 400, noise 0.44 LSB or less, the phase
  margin 95.5 deg or more, start-up 395 ns or less (ss_hot_low), power-down current 29.7 nA or
  less.
- The full-scale step reads 900, 900 and 898 at tt, ss_cold and ff_hot, as on the schematic.
- The start-up bench on the comparator alone gives the same settling times as in the column's
  configuration, within 0.05 ns.

The start-up bench reaches the held gate by its flat name, so since the comparator was drawn it
runs on the extracted netlist only. The schematic configuration no longer lists it, and its
start-up figures above are those of the schematic run.

.. begin column_drawn_crossings.crossings

Generated by ``crossings/tables.py`` from the printouts of 20 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_drawn_crossings.toml BENCH --corner CORNER``, started between 2026-12-22 21:48 and 2026-12-22 21:52 and finished by 2026-12-22 21:52.

.. table:: conversion

   ====================  ========  ===========  ============  ============  =============
   Corner                ``code``  ``step_mv``  ``droop_mv``  ``power_uw``  ``charge_fc``
   ====================  ========  ===========  ============  ============  =============
   ff_hot_low            399       400.01       0.31129       40.818        21.747
   ss_hot_low            400       399.98       0.32433       39.8          29.058
   ss_cold_passives_low  400       399.99       0.24591       37.582        21.382
   ff_hot_passives_high  400       400.01       0.29067       52.05         28.756
   ====================  ========  ===========  ============  ============  =============

.. table:: powerdown

   ====================  ==========  ==============  ===============
   Corner                ``ipd_na``  ``ipd_vdd_na``  ``ipd_vdd5_na``
   ====================  ==========  ==============  ===============
   ff_hot_low            21.064      17.612          3.4514
   ss_hot_low            10.915      8.2136          2.7009
   ss_cold_passives_low  4.8388      3.5727          1.2661
   ff_hot_passives_high  29.694      25.758          3.9354
   ====================  ==========  ==============  ===============

.. table:: noise

   ====================  =============  ====================  =================  ==============  =========================
   Corner                ``noise_lsb``  ``noise_column_lsb``  ``noise_ktc_lsb``  ``noise_gain``  ``pixel_uv_per_electron``
   ====================  =============  ====================  =================  ==============  =========================
   ff_hot_low            0.44022        0.2969                0.32502            17.022          3.12
   ss_hot_low            0.38608        0.25018               0.29405            23.152          2.4024
   ss_cold_passives_low  0.32265        0.20654               0.24762            21.513          3.104
   ff_hot_passives_high  0.405          0.27486               0.29703            18.377          2.4282
   ====================  =============  ====================  =================  ==============  =========================

.. table:: stability

   ====================  ====================  =============  ==============
   Corner                ``phase_margin_deg``  ``unity_mhz``  ``dc_gain_db``
   ====================  ====================  =============  ==============
   ff_hot_low            96.8                  4.7798         29.401
   ss_hot_low            95.517                3.9153         32.975
   ss_cold_passives_low  95.894                6.6746         33.379
   ff_hot_passives_high  97.032                3.8201         29.467
   ====================  ====================  =============  ==============

.. table:: startup

   ====================  =============  ===================  ==================
   Corner                ``settle_ns``  ``empty_settle_ns``  ``full_settle_ns``
   ====================  =============  ===================  ==================
   ff_hot_low            294.67         294.67               274.5
   ss_hot_low            394.99         394.99               359.68
   ss_cold_passives_low  306.9          306.9                280.62
   ff_hot_passives_high  351.27         351.27               321.84
   ====================  =============  ===================  ==================

.. table:: Row verdicts

   ========================  =================  =================  ====================  ====================
   Row                       ff_hot_low         ss_hot_low         ss_cold_passives_low  ff_hot_passives_high
   ========================  =================  =================  ====================  ====================
   ``code400_typical``       met, 399 LSB       met, 400 LSB       met, 400 LSB          met, 400 LSB
   ``code400``               met, 399 LSB       met, 400 LSB       met, 400 LSB          met, 400 LSB
   ``active_power``          met, 40.8184 uW    met, 39.8004 uW    met, 37.5818 uW       met, 52.0498 uW
   ``powerdown_current``     met, 21.0637 nA    met, 10.9146 nA    met, 4.8388 nA        met, 29.6938 nA
   ``noise``                 met, 0.440215 LSB  met, 0.386082 LSB  met, 0.322654 LSB     met, 0.405003 LSB
   ``autozero_stability``    met, 96.80026 deg  met, 95.51656 deg  met, 95.89405 deg     met, 97.03184 deg
   ``second_stage_startup``  met, 294.6667 ns   met, 394.9937 ns   met, 306.9021 ns      met, 351.2689 ns
   ========================  =================  =================  ====================  ====================

Every verdict was judged on the schematic.

.. end column_drawn_crossings.crossings

.. begin column_drawn_crossings.fullscale

Generated by ``crossings/tables.py`` from the printouts of 3 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_drawn_crossings.toml BENCH --corner CORNER``, started at 2026-12-22 21:52 and finished by 2026-12-22 21:55.

.. table:: fullscale

   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   Corner   ``code``  ``step_mv``  ``droop_mv``  ``ramp_at_trip_v``  ``column_at_trip_v``  ``charge_fc``  ``search_runs``
   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   tt       900       899.91       0.40042       1.2304              2.7576                56.695         4
   ss_cold  900       899.91       0.28276       1.22                2.1734                65.252         4
   ff_hot   898       900          0.77848       1.2272              3.3653                49.465         5
   =======  ========  ===========  ============  ==================  ====================  =============  ===============

.. end column_drawn_crossings.fullscale

.. begin comparator_crossings.crossings

Generated by ``crossings/tables.py`` from the printouts of 4 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/comparator_crossings.toml BENCH --corner CORNER``, started at 2026-12-22 21:55 and finished by 2026-12-22 21:55.

.. table:: startup

   ====================  =============  ===================  ==================
   Corner                ``settle_ns``  ``empty_settle_ns``  ``full_settle_ns``
   ====================  =============  ===================  ==================
   ff_hot_low            294.64         294.64               274.49
   ss_hot_low            394.97         394.97               359.67
   ss_cold_passives_low  306.87         306.87               280.59
   ff_hot_passives_high  351.26         351.26               321.83
   ====================  =============  ===================  ==================

.. table:: Row verdicts

   ========================  ================  ================  ====================  ====================
   Row                       ff_hot_low        ss_hot_low        ss_cold_passives_low  ff_hot_passives_high
   ========================  ================  ================  ====================  ====================
   ``second_stage_startup``  met, 294.6384 ns  met, 394.9737 ns  met, 306.8693 ns      met, 351.2594 ns
   ========================  ================  ================  ====================  ====================

.. end comparator_crossings.crossings

Not run
-------

- The offset and wake benches at the crossings, since neither is the shortest bench of a block.
- The full-scale step at the crossings, and any mismatch sample at the crossings.
- A 1 V step at ss_cold. The full-scale bench converts 0.9 V, which leaves the column line at
  2.17 V there.
