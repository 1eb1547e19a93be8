Column ADC channel: datasheet
=============================

The channel converts one pixel column of an automotive camera sensor to a 10-bit code. It is a
hard macro on SKY130 that contains the row driver, a 4T pixel, a 4 uA cascoded column sink, a
cascode bias generator with power-down, an AC-coupled two-stage comparator with autozero, and
the logic: a double-data-rate up/down counter and the row sequencer. The ramp is shared by all
columns and comes from outside.

A row is converted by dual correlated double sampling. The pixel's reset level is stored on the
coupling capacitors during autozero (analog CDS), the counter counts down while the ramp rises
to the reset trip and up while it rises to the signal trip, and the difference is the code
(digital CDS). The comparator therefore trips at its autozero level in both counts, so its
offset and delay cancel. One code is 1 mV of column-line step on a 1 V full scale.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 52

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk
     - in
     - vdd logic
     - 50 MHz clock. The counter advances on both edges.
   * - rst_n
     - in
     - vdd logic
     - Asynchronous reset, low active. The sequencer starts asleep.
   * - start
     - in
     - vdd logic
     - Starts a row read when the sequencer is idle.
   * - shutter
     - in
     - vdd logic
     - Clears the photodiode (rst and tx together) when idle. It has priority over start.
   * - sleep
     - in
     - vdd logic
     - Powers the analog blocks down. It is taken only between rows, so a read always finishes.
   * - ramp
     - in
     - analog, vdd
     - Shared ramp, 1 mV for each clock edge (0.1 V/us), through the ramp generator's 1 kohm.
   * - ramp_arm, ramp_run
     - out
     - vdd logic
     - Controls of the shared ramp generator: step 64 codes down, then rise.
   * - ibias
     - in
     - analog
     - 1 uA reference current into the bias generator.
   * - d[9:0]
     - out
     - vdd logic
     - Code of the last row, copied when ready rises and held until the next row ends.
   * - ready
     - out
     - vdd logic
     - High while the sequencer is idle.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Comparator, bias generator, row driver's low side and logic.
   * - vssa
     - supply
     - 0 V
     - First stage's ground, kept apart from the logic's return.
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - Pixel, column sink, row driver's level shifters and the bias generator's sink branch
       (g5v0d10v5 devices).

Temperature range is -40 to 125 C.

Row timing
----------

Every step is counted in 20 ns clock cycles by the sequencer. The controls change on the rising
edge that enters a step.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Step
     - Cycles
     - What happens
   * - wake
     - 100
     - After sleep falls, pd is released and the bias lines settle (2.0 us) before idle.
   * - shutter
     - 25
     - rst high for the whole step and tx for its first 20 cycles clear the photodiode.
       Light is collected from the end of this step to the hold step of the read.
   * - reset
     - 25
     - sel, rst and az high. The floating diffusion is reset to vdd5 and the counter cleared.
   * - autozero
     - 25
     - sel and az high. The comparator's two inputs store the column's reset level.
   * - arm
     - 10
     - az falls as the step starts, and the ramp steps 64 codes down one cycle later, once the
       autozero switches are open, so the comparator starts on the right side of its trip.
   * - reset count
     - 64
     - The ramp rises 128 codes and the counter counts down until the reset trip.
   * - hold
     - 50
     - The ramp returns to its armed level. tx is high from cycle 5 for 25 cycles and moves the
       photodiode's charge onto the floating diffusion.
   * - signal count
     - 576
     - The ramp rises 1152 codes and the counter counts up until the signal trip.
   * - done
     - 1
     - The code is copied to d as ready rises.

A read takes 751 cycles (15.0 us). The transistor benches stop the signal count at 288 cycles
(576 codes) to keep the runs short. A full-scale read with the whole count is a separate run
(`Dark signal, lag and full scale`_).

Results
-------

The tables below are of the drawing at commit 49c12eb, not of the current circuit. Their figures
come from the whole ``signoff run`` of each configuration in ``signoff/`` (column, comparator,
column_source and column_tile) on commit 0ff9b3d, 2026-12-23 (their spec/table.md,
spec/values.csv and the benches' printouts), where all four ended SIGNOFF PASS with an empty
pending list. The commits from 0ff9b3d to 49c12eb change documents, CI's package list, how the
layout scripts share their wire procedures (the GDS is unchanged shape for shape), how the bias
generator's schematic is drawn (its netlist is unchanged device for device) and two benches'
shared surroundings, and ``.ci/run`` in a clean clone of commit 49c12eb gave the same figures in
every configuration. Since 49c12eb the comparator has been redrawn and the input's references
moved to vssa; the README's section "The strip in a row of 1280" describes both and gives the
figures rerun on the current drawing, and the pending list now holds row_trip. The source column
says where each figure comes from: the whole column on transistors and the logic through
d_cosim, with the comparator and the column sink drawn and extracted (Magic, capacitance only)
and the row driver, pixel and bias generator on their schematics; a drawn block alone, extracted; the
numpy model with parameters from block benches on the same netlists; the GDS; the RTL in
Icarus; or the OpenROAD flow's own reports. signoff labels the column's rows "on the
schematic", because three of its five blocks are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 9 9 25

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - code400_typical (conversion.code)
     - 397 to 403 LSB, tt
     - 400
     -
     -
     - column
   * - code400 (conversion.code)
     - 397 to 403 LSB
     - 400
     - 400
     - 399
     - column
   * - column_offset (offset_mv, sigma of 30 samples)
     - at most 0.5 mV
     - 0.0303
     -
     -
     - column
   * - column_offset_stretch
     - at most 0.29 mV
     - 0.0303
     -
     -
     - column
   * - raw_comparator_offset (raw_offset_mv, sigma of 30 samples)
     - printed
     - 1.06 mV
     -
     -
     - column
   * - noise (.noise estimate)
     - at most 0.6 LSB
     - 0.349
     - 0.291
     - 0.440
     - column
   * - wake
     - at most 5 us
     - 2.02
     - 2.02
     - 2.02
     - column
   * - powerdown_current
     - at most 200 nA, ff_hot
     -
     -
     - 20.98
     - column
   * - active_power
     - at most 70 uW, tt
     - 46.05
     -
     -
     - column
   * - autozero_stability (phase margin)
     - at least 60 deg
     - 96.0
     - 96.1
     - 96.9
     - column
   * - second_stage_startup
     - at most 1000 ns
     - 336
     - 381
     - 291
     - column; comparator alone
   * - inl (model.inl_lsb)
     - at most 2 LSB
     - 0.068
     - 0.056
     - 0.304
     - model
   * - model_agreement (agreement.error_lsb)
     - at most 1 LSB
     - 0
     - 0
     - 1
     - model against the column
   * - logic_bench (logic.failures)
     - 0
     - 0 of 23235
     -
     -
     - RTL in Icarus
   * - logic_reset (logic.reset_unknowns)
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - flow_violations
     - 0
     - 0
     -
     -
     - OpenROAD flow reports
   * - flow_slack_slow
     - at least 0 ns
     - 0.390
     -
     -
     - OpenROAD flow, slow corner
   * - flow_slack_fast
     - at least 0 ns
     - 0.146
     -
     -
     - OpenROAD flow, fast corner
   * - exposure_kept, own row (conversion.code)
     - 397 to 403 LSB, tt
     - 400
     -
     -
     - column
   * - small_step, own row (100 mV step, code less step)
     - -3 to 3 LSB, ff_hot
     -
     -
     - -1.03
     - column
   * - column_change, own printed row (sigma of 30 samples)
     - printed
     - 0.0295 mV
     -
     -
     - column
   * - adc_offset, own printed row (sigma of 30 samples)
     - printed
     - 0.0021 mV
     -
     -
     - column
   * - release_step, own row (sum against hold at the release of autozero)
     - at most 2 mV
     - 0.285
     - 0.012
     - 0.456
     - comparator in its bench
   * - ramp_hold, own row (hold's move for a 400 mV ramp)
     - at most 0.1 mV
     - 0.033
     - 0.027
     - 0.040
     - comparator in its bench
   * - comparator_width and column_source_width, own rows
     - at most 20 um
     - 20.0, 20.0
     -
     -
     - floorplan (GDS)
   * - pair_centroid and capacitor_centroid, own rows
     - at most 0.05 um
     - 0, 0
     -
     -
     - floorplan (GDS)
   * - unequal_units, own row
     - 0
     - 0
     -
     -
     - floorplan (GDS)
   * - sink_current_low and sink_current_high, own rows (column_source)
     - 3.8 to 4.2 uA
     - 4.007 to 4.147
     - 3.986 to 4.131
     - 4.040 to 4.172
     - sink alone
   * - tile_sink_low and tile_sink_high, own rows (column_tile)
     - 3.8 to 4.2 uA
     - 4.019
     - 3.997
     - 4.052
     - tile of three strips

The drawn comparator and column sink each pass both DRC decks, LVS and the LEF check, and the
tile of three strips passes both DRC decks and LVS. Every planted fault was caught in the same
runs: the bias generator's swapped power-down cut (powerdown_current), Cpix drawn as a varactor
(inl), the counter's LSB from the half-rate bit (logic_bench), the model's three (ratio halved,
count order swapped, parameter file missing, each by tests/test_model.py), the deep n-well left
out of the comparator, a cascode gate of the sink left off its bias band, and the vtail band cut
between two strips of the tile (each by LVS).

model_agreement compares whole codes, and at ff_hot the model's analog code (399.48) and the
transistors' ramp rise between the trips (399.21 mV) lie on either side of a code boundary,
so it reads 1 LSB where the first drawing read 0.

Area
----

The per-column blocks are drawn in strips of the 20 um channel pitch, which abut side by side
along the row. The column sink sits at the array edge and the comparator below it. Sizes are
read from the GDS by the floorplan bench, areas from LVS, in the run of the drawing at commit
49c12eb that the Results give. On the current drawing the comparator is 20.0 um by 155.75 um
(3115 um2, its LEF), so the strip is 173.15 um tall and the tile of three strips 10389 um2 (the
tile's layout script).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Part
     - Width (um)
     - Height (um)
     - Area (um2)
     - Source
   * - comparator, drawn
     - 20.0
     - 141.9
     - 2838
     - ``layout/comparator.tcl``; floorplan and comparator.area_um2 of the run
   * - column sink, drawn
     - 20.0
     - 17.4
     - 348
     - ``layout/column_source.tcl``; floorplan and column_source.area_um2
   * - strip of one channel (sink over comparator)
     - 20.0
     - 159.3
     - 3186
     - the two blocks stacked
   * - tile of three strips
     - 60.0
     - 159.3
     - 9558
     - ``layout/column_tile.tcl``; column_tile.area_um2
   * - logic, standard cells
     -
     -
     - 3659 (490 cells)
     - flow.area_um2 of the run, sky130hd
   * - logic, die of the flow
     -
     -
     - 11368
     - flow.die_area_um2 of the run, at 30% core utilisation

The pixel, the bias generator and the row driver are not drawn yet, and the counter has not
been placed in a strip of the pitch.

Power
-----

Mean power from each supply over one row, from select to the end of the signal count, taken
from the conversion bench's supply currents (``make datasheet`` prints it with
``doc/plots.py --power``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - vdd (uW)
     - vdd5 (uW)
     - total (uW)
   * - tt
     - 12.5
     - 33.5
     - 46.1
   * - ss_cold
     - 11.1
     - 29.5
     - 40.6
   * - ff_hot
     - 14.2
     - 38.0
     - 52.2

By design at autozero, vdd carries the first stage's 3 uA tail and its 1 uA replica, the second
stage's 1.5 uA and its 1.5 uA replica, and the 1 uA reference into ibias. vdd5 carries the 4 uA
column sink through the pixel, and the bias generator's 1 uA copy of the reference, its 1 uA
sink branch and the 1 uA that feeds the sink's replica. The second stage's current falls while its input swings during the counts, so the
mean on vdd is below the sum at autozero. On vdd5 the mean is about 0.8 uA above the sum of the design
currents, which we have not broken down by branch.

In power-down the column draws 21.0 nA at ff_hot (18.6 nA from vdd, 2.4 nA from vdd5), from the
powerdown bench.

Noise
-----

The noise bench gives the input-referred noise over both counts as a .noise estimate at the
comparator's trip point, weighted by the digital CDS between the two trips, with the kT/C terms
of the photodiode that CDS leaves added. ngspice has no periodic noise analysis, so this is an
estimate and not a transient noise run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part (LSB rms)
     - tt
     - ss_cold
     - ff_hot
   * - pixel, sink, bias and comparator
     - 0.224
     - 0.189
     - 0.293
   * - photodiode kT/C left by CDS
     - 0.268
     - 0.221
     - 0.329
   * - fully-on 5 V switches, 4kTR
     - 0.013
     - 0.010
     - 0.018
   * - sampled and held terms
     - 0.020
     - 0.017
     - 0.025
   * - total, root sum of squares
     - 0.349
     - 0.291
     - 0.440

The largest single device at tt is the pixel's source follower (0.146 LSB), then each of the
four halves of the first stage's input pair (0.063 LSB).

.. image:: datasheet_noise.png

Offset
------

The offset bench reads one row at zero light in each of 30 mismatch samples and gives the
offset after dual CDS as the ramp's rise to the signal trip less its rise to the reset trip,
divided by the coupling ratio of the same sample to refer it to the column line. The pixel's
own step between the two trips (the dark signal below) stays in it, as it does in the code.
Beside it the bench prints two parts:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - offset_mv
     - ramp's rise to the signal trip less its rise to the reset trip, over the coupling ratio
   * - column_change_mv
     - the column line's own fall from the reset trip to the signal trip
   * - adc_offset_mv
     - offset_mv less column_change_mv, the channel's own part
   * - raw_offset_mv
     - ramp at the reset count's balance point less the armed level and the 64 mV arm step
   * - coupling_ratio
     - ramp's rise per volt of column-line step that leaves the comparator's input unchanged

The coupling ratio is the charge ratio of Cpix to Cramp as the column line sees it. During the
wake, while sum and hold float with the comparator biased, a 50 MHz current drives first the
ramp and then the column line, and sum less hold is solved for its share of each. While the
bench was designed, on the first drawing of the comparator, the nominal sample gave 0.99996,
within 1e-4 of the ratio of trip-point shift to column step between a dark read and a 94 mV
read. In the run above the 30 samples' ratios lay between 0.99741 and 1.00079 (sigma 0.00095).

Over the same 30 samples the offset after dual CDS averaged 18.20 mV with a sigma of 0.0303 mV.
Almost all of it is the pixel's own step between the trips (mean 18.19 mV, sigma 0.0295 mV);
the channel's own part is 0.0123 mV on average with a sigma of 0.0021 mV.

The balance point is where sum less hold rises back through the difference that autozero left
on them, so the comparator's delay (about 27 mV of ramp at tt) is not in raw_offset_mv. The
first stage's own offset, which autozero stores on sum and hold, is not in it either.

Dark signal, lag and full scale
-------------------------------

- Dark signal: with no light, the column line still steps by 18.2 mV at tt, 14.4 mV at ss_cold
  and 23.8 mV at ff_hot (conversion.dark_mv). The transfer is threshold-limited, and the
  floating diffusion's reset feedthrough and the transfer gate's charge remain. It is printed and
  not reduced.
- Image lag: a dark row read right after a 400 mV row, with no shutter between, reads 19 LSB at
  tt, 15 at ss_cold and 25 at ff_hot (wake.lag_lsb). Less the dark step above, about 1 LSB of
  the 400 mV row is left behind.
- Full scale: ``make fullscale`` converts a 0.9 V step with the whole 1152-code signal count on
  the extracted comparator. It read 900, 900 and 898 at tt, ss_cold and ff_hot, recorded in
  ``doc/crossings.rst`` (run of 2026-12-22 on commit 0ec89be; later commits changed the counter's trip
  latch, redrew the schematics with the same netlists, redrew the comparator in a strip of the
  pitch, drew the sink, changed the bias generator's sink feed and delayed the arm step by a
  cycle, and the run was not repeated).
- Column drift between the trips adds 0.24 mV at tt and 0.37 mV at ff_hot to a 400 mV code
  (conversion.droop_mv).

Logic
-----

The self-checking testbench (``benches/logic/column_logic_tb.sv``) runs the RTL in Icarus
against a reference model of the counter and the sequencer written in the testbench. In the run
above it made 23235 checks with no failure: every reset trip from 0 to 128 edges against signal
trips of 0, 1, 2, 3, 511, 512, 1023, 1024, 1088 and none, the comparator's edge moved across
both clock edges in 1 ns steps, a comparator that chatters at its trip, RST, UD, HLD and
Counter_en alone and together, 300 seeded random rows and 200 seeded random counts, and the
sequencer's steps, lengths and order with shutter, sleep and wake. The reset test
(``benches/logic/reset_tb.sv``) found no unknown output bit in 352 checks after reset, with the
other inputs unknown and the clock stopped, unknown or running.

Icarus sends an unknown case selector to the default branch, so a state register left without
reset would not show in the reset test. A gate-level reset run would, and has not been made.

Transfer and linearity
----------------------

The model (``model/column_model.py``) predicts the code of a column-line step from the charge
balance at the comparator's trip: the ramp's rise per count edge, the arm step, the charge of the
autozero switches, the coupling ratio Cpix/Cramp integrated over the column's swing, the
comparator's delay in each count, the column's drift in each counted window, and the floor of
each double-data-rate count. The model bench measures its parameters at each corner on the same
netlists as the column benches.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - INL, largest magnitude, endpoint line through codes 102 and 921 (LSB)
     - 0.068
     - 0.056
     - 0.304
   * - DNL, largest magnitude (LSB)
     - 0.0003
     - 0.0003
     - 0.0018
   * - gain (codes per mV)
     - 0.9998
     - 0.9997
     - 0.9978
   * - Cpix/Cramp, equal at 10, 50 and 90% of the range
     - 0.99937
     - 0.99944
     - 0.99861
   * - charge injection at the end of autozero (mV at the ramp)
     - -3.2
     - -4.3
     - -1.2
   * - comparator delay, reset and signal counts (ns)
     - 272.0, 272.1
     - 310.0, 310.1
     - 179.6, 175.5
   * - pixel transfer: source follower gain
     - 0.887
     - 0.886
     - 0.880
   * - pixel transfer: curvature (1/V)
     - 0.0013
     - 0.0043
     - -0.0021
   * - pixel range below reset (mV)
     - 3349
     - 2797
     - 3910
   * - code of the 400 mV step: model, transistors
     - 400, 400
     - 400, 400
     - 400, 399

The MIM capacitors have no voltage coefficient in ngspice, so the three ratios are equal and the
INL comes from the column's drift, which grows with the signal window, and from the delay's
change with the overdrive history. Both are largest at ff_hot. The injection and the delays
shift both trips alike, so digital CDS removes them. With Cpix drawn as the kit's varactor (the
planted fault) the model reads 13.0 LSB of INL at tt and 13.2 at ss_cold in the same run, but
only 1.8 at ff_hot, where the kit's varactor varies little over the column's range at 125 C.

.. image:: datasheet_transfer.png

One conversion
--------------

.. image:: datasheet_conversion.png

The column line, the ramp, and the comparator's output with az, from the conversion bench at tt
(400 mV step, comparator extracted). The dotted lines mark the reset and the signal trips.

Layout and schematics
---------------------

.. image:: column_tile.png

Three strips abutted (``layout/column_tile.tcl``), each the column sink over the comparator.
Every shared line crosses the strips in a horizontal bus band: the bias, control and supply
bands at the comparator's foot, the ramp between vssa shields with vss at its head, and vbias,
vcasc and vss in the sink. The tile passes both DRC decks and LVS against three channels that
share those lines.

.. image:: comparator.png

The comparator (``layout/comparator.tcl``), from the bottom: its bus bands, the band-limiting
and held capacitors beside the second stage, the second stage and control buffers, the PMOS rows,
the first stage's NMOS in a deep n-well, and the capacitor array of 50 fF units with Cpix,
Cramp and Chold on one centroid.

.. image:: column_source.png

The column sink (``layout/column_source.tcl``): four cascode and four source units interleaved
in two rows, between its bias bands.

.. image:: first_stage.png

.. image:: second_stage.png

The first stage (differential pair with a cascoded 3 uA tail, its autozero T-switches and the
replica that sets their middle nodes) and the self-biased second stage (held load gate behind a
T-switch, with its own replica), from ``xschem/``.

The plots are made by ``make datasheet`` from the folder of a whole ``signoff run``
(``doc/plots.py`` and the Makefile's schematic rule); the PNGs are generated files.
