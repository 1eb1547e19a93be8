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

Generated by ``crossings/tables.py`` from the printouts of 20 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_crossings.toml BENCH --corner CORNER``, started between 2026-12-22 20:09 and 2026-12-22 20:12 and finished by 2026-12-22 20:12.

.. table:: conversion

   ====================  ========  ===========  ============  ============  =============
   Corner                ``code``  ``step_mv``  ``droop_mv``  ``power_uw``  ``charge_fc``
   ====================  ========  ===========  ============  ============  =============
   ff_hot_low            407       399.97       0.34828       37.928        13.112
   ss_hot_low            401       400          0.33281       35.948        20.369
   ss_cold_passives_low  401       400          0.24943       33.654        21.375
   ff_hot_passives_high  409       399.98       0.3233        48.599        20.036
   ====================  ========  ===========  ============  ============  =============

.. table:: powerdown

   ====================  ==========  ==============  ===============
   Corner                ``ipd_na``  ``ipd_vdd_na``  ``ipd_vdd5_na``
   ====================  ==========  ==============  ===============
   ff_hot_low            31.28       27.827          3.4527
   ss_hot_low            8.8097      6.111           2.6988
   ss_cold_passives_low  2.3118      1.0456          1.2662
   ff_hot_passives_high  34.447      30.512          3.9351
   ====================  ==========  ==============  ===============

.. table:: noise

   ====================  =============  ====================  =================  ==============  =========================
   Corner                ``noise_lsb``  ``noise_column_lsb``  ``noise_ktc_lsb``  ``noise_gain``  ``pixel_uv_per_electron``
   ====================  =============  ====================  =================  ==============  =========================
   ff_hot_low            0.66857        0.53033               0.40712            16.01           3.8571
   ss_hot_low            0.72902        0.64933               0.33141            9.2263          2.9247
   ss_cold_passives_low  0.45744        0.35708               0.28466            20.65           3.1366
   ff_hot_passives_high  0.59328        0.50963               0.30119            17.807          2.9266
   ====================  =============  ====================  =================  ==============  =========================

.. table:: stability

   ====================  ====================  =============  ==============
   Corner                ``phase_margin_deg``  ``unity_mhz``  ``dc_gain_db``
   ====================  ====================  =============  ==============
   ff_hot_low            99.754                8.3056         28.583
   ss_hot_low            99.244                6.951          32.917
   ss_cold_passives_low  98.042                11.854         34.201
   ff_hot_passives_high  100.1                 6.6153         28.654
   ====================  ====================  =============  ==============

.. table:: startup

   ====================  =============  ===================  ==================
   Corner                ``settle_ns``  ``empty_settle_ns``  ``full_settle_ns``
   ====================  =============  ===================  ==================
   ff_hot_low            213.3          213.3                208.62
   ss_hot_low            277.66         277.66               267.17
   ss_cold_passives_low  214.81         214.81               206.61
   ff_hot_passives_high  251.5          251.5                243.56
   ====================  =============  ===================  ==================

.. table:: Row verdicts

   ========================  ====================  ====================  ====================  ====================
   Row                       ff_hot_low            ss_hot_low            ss_cold_passives_low  ff_hot_passives_high
   ========================  ====================  ====================  ====================  ====================
   ``code400_typical``       missed, 407 LSB       met, 401 LSB          met, 401 LSB          missed, 409 LSB
   ``code400``               missed, 407 LSB       met, 401 LSB          met, 401 LSB          missed, 409 LSB
   ``active_power``          met, 37.9278 uW       met, 35.9482 uW       met, 33.6535 uW       met, 48.5986 uW
   ``powerdown_current``     met, 31.28 nA         met, 8.80973 nA       met, 2.31184 nA       met, 34.4473 nA
   ``noise``                 missed, 0.668574 LSB  missed, 0.729017 LSB  met, 0.45744 LSB      met, 0.593277 LSB
   ``autozero_stability``    met, 99.7542 deg      met, 99.24448 deg     met, 98.04219 deg     met, 100.0982 deg
   ``second_stage_startup``  met, 213.2962 ns      met, 277.658 ns       met, 214.8135 ns      met, 251.5023 ns
   ========================  ====================  ====================  ====================  ====================

Every verdict was judged on the schematic.

.. end column_crossings.crossings

These notes read the tables as first recorded, from the runs of 2026-12-22 (``make -j3 crossings
fullscale``) on the schematic netlists, and are not regenerated with them. The comparator is still
being changed, so they stand for a first run.

- code400 is missed at ff_hot_low (407) and ff_hot_passives_high (409), and met at ss_hot_low
  (401) and ss_cold_passives_low (401). The error is the one listed for ff_hot in
  ``signoff/pending`` (409 in the README's results). The low supplies take off 2 LSB and the high
  passives change nothing. It appears only with fast devices at 125 C, which fits the held-gate
  leakage of the second stage (Design review of the plan, Review of the first whole column,
  finding 13).
- noise is missed at ff_hot_low (0.669 LSB) and ss_hot_low (0.729 LSB). At ss_hot_low the gain
  from the ramp to the first stage's output falls to 9.2, against 16 to 21 at the other crossings,
  and the device terms rise to 0.649 LSB. At ff_hot_passives_high the row is met (0.593 LSB)
  because the high MIM corner lowers the pixel's gain to 2.93 uV per electron and the
  photodiode's kT/C to 0.301 LSB, against 0.662 LSB at ff_hot in the README's results. A fix of
  the noise row must therefore hold at ss_hot_low, where the first stage's gain is lowest, and at
  both passive corners.
- No device term was negative at ff_hot_low or ss_hot_low, so no term was replaced there
  (``noise_replaced_lsb`` of 0).
- Stability (98.0 deg or more), start-up (278 ns or less), power-down current (34.4 nA or less)
  and active power (48.6 uW or less) hold at every crossing.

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

Generated by ``crossings/tables.py`` from the printouts of 3 runs of ``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER crossings/column_crossings.toml BENCH --corner CORNER``, started at 2026-12-22 20:12 and finished by 2026-12-22 20:14.

.. table:: fullscale

   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   Corner   ``code``  ``step_mv``  ``droop_mv``  ``ramp_at_trip_v``  ``column_at_trip_v``  ``charge_fc``  ``search_runs``
   =======  ========  ===========  ============  ==================  ====================  =============  ===============
   tt       900       899.92       0.40982       1.1976              2.7575                56.675         4
   ss_cold  900       899.96       0.28778       1.1964              2.1733                65.161         4
   ff_hot   901       900          0.82707       1.1961              3.3653                40.797         5
   =======  ========  ===========  ============  ==================  ====================  =============  ===============

.. end column_crossings.fullscale

The step converts to 900 at tt and ss_cold and to 901 at ff_hot, all within the 3 LSB that
code400 allows at 400 mV. The ramp trips near 1.20 V at every corner, and the column line falls
to 2.17 V at ss_cold. Note that ff_hot reads 1 LSB high here, while the 400 mV conversion at
ff_hot reads 409 in the README's results (single-corner runs of 2026-12-22). The ff_hot error
does not grow with the step, as finding 13 of that review also says.

Not run
-------

- The offset and wake benches at the crossings, since neither is the shortest bench of a block.
- Any crossing on the extracted comparator. The comparator is not drawn yet, and the same
  targets will be rerun with ``CROSSINGS_CONFIG`` pointing at its configuration.
- The full-scale step at the crossings, and any mismatch sample at the crossings.
- A 1 V step at ss_cold. The full-scale bench converts 0.9 V, which leaves the column line at
  2.17 V there.
