Crossings and full scale
========================

The three locked corners pair slow devices with the cold end, the low supplies and high
passives (ss_cold), and fast devices with the hot end, the high supplies and low passives
(ff_hot). The specification's ranges allow other pairings, and the corners only count as closed
once each block's shortest bench has run at those crossings too (Specification, paragraph on
closing the corners). We run them here, outside CI, together with a full-scale conversion that the
576-code conversion bench cannot show (Design review of the plan, Review of the first whole
column, finding 18).

Corners
-------

The crossing corners are added in ``crossings/column_crossings.toml``, which includes the locked
limits of the column and lists the benches of ``signoff/column.toml`` that are run here. CI never
runs it, because it is kept out of ``signoff/``.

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

=====================  ===================================  =============================================
Variable               Default                              Use
=====================  ===================================  =============================================
``CROSSINGS_CONFIG``   ``crossings/column_crossings.toml``  configuration for ``make crossings``
``CROSSINGS_BENCHES``  conversion powerdown noise           benches run at each crossing
                       stability startup
``CROSSINGS_CORNERS``  the four corners above               corners of ``make crossings``
``FULLSCALE_CONFIG``   ``crossings/column_crossings.toml``  configuration for ``make fullscale``
``FULLSCALE_CORNERS``  tt ss_cold ff_hot                    corners of ``make fullscale``
``CROSSINGS_DOC``      ``doc/crossings.rst``                document whose tables are rewritten
=====================  ===================================  =============================================

The tables are generated and must not be edited by hand. Each sits between ``.. begin NAME.TARGET``
and ``.. end NAME.TARGET`` comments, and a run on another configuration (for example the extracted
comparator with its own start-up bench) gets a block of its own, appended at the end of this
document if it has no place yet, so both records are kept.

Crossing results
----------------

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

Not run
-------

- The offset and wake benches at the crossings, since neither is the shortest bench of a block.
- The full-scale step at the crossings, and any mismatch sample at the crossings.
- A 1 V step at ss_cold. The full-scale bench converts 0.9 V, which leaves the column line at
  2.17 V there.
