# Column ADC channel with dual CDS on SKY130

A hard macro on SKY130 that converts one pixel column of an automotive camera sensor to a 10-bit
code. A 4T pixel drives the column line, and a single-slope ADC with dual correlated double
sampling converts it: the pixel's reset level is removed on coupling capacitors (analog CDS), and
the comparator's own offset and delay by counting down on the reset level and up on the signal
(digital CDS). One code is 1 mV of column-line step on a 1 V full scale. The pixel and the column
sink run from vdd5 (4.5 to 5.5 V) on g5v0d10v5 devices, the comparator and logic from vdd
(1.62 to 1.98 V), from -40 to 125 C. Between frames the column powers down.

```
 rst tx sel     +------------+    +---------+  col   Cpix          +-------------+   +--------------+
 (1.8 V) ------>| row_driver |--->|  pixel  |---+----||----+- sum ->| first_stage |-->| second_stage |--> out
                | 1.8 V->5 V |    | 4T, 5 V |   |          |        |  inm    inp |   | self-biased  |     |
                +------------+    +---------+   |  ramp --||        +-------------+   +--------------+     v
                                       ^        |      Cramp              ^                          +---------+
                          photodiode --+        |              hold ------+--||-- vssa               | counter |--> d[9:0]
                          (bench)      +---------------+                     Chold                   +---------+
                                       | column_source |                                                  ^
                                       | 4 uA cascoded |                                     +-----------+|
                                       +---------------+                                     | sequencer |+--> pd az rst tx sel
  1 uA reference --> [bias_generator] --> sink and first-stage tail biases                   +-----------+     ramp_arm ramp_run
```

The column line and the ramp couple through two matched 100 fF MIM capacitors onto the summing
node, and a 200 fF MIM capacitor holds the other input at its autozero level, so the comparator
always trips at that one operating point whatever the signal. Cpix, Cramp and Chold, the
band-limiting capacitor (four units) and the held capacitor are built of equal 50 fF units, and Cpix, Cramp and Chold share one centroid. The autozero switches are
T-switches whose middle nodes sit at replicas of the levels they guard, so little leaks onto sum,
hold or the second stage's held gate between the two trips at the typical corner, with slow
devices from -40 to 125 C and with fast devices at 125 C. With fast NMOS and slow PMOS devices
at 125 C the sum-side switch leaks and a conversion reads low, outside code400's tolerance.

The per-column blocks are drawn in one strip of the 20 um channel pitch, twice a 10 um pixel's,
so that a row of channels abuts side by side: the column sink at the array edge, where col
enters from the pixel column, and the comparator below it. Every line that a row of channels
shares (ramp, az, pd, the bias lines, the supplies and grounds) crosses the strip in a
horizontal bus band and joins the next strip's by abutment. A tile of three strips is signed off
through DRC and LVS as its own cell.

![Three strips of the column sink over the comparator](doc/column_tile.png)

## Results

The table is of the drawing at commit 49c12eb, not of the current circuit. Its figures come from
the whole `signoff run` of each configuration in `signoff/` (column, comparator, column_source
and column_tile) on commit 0ff9b3d, 2026-12-23 (their spec/table.md and spec/values.csv), where
all four ended SIGNOFF PASS. The commits from 0ff9b3d to 49c12eb change documents, CI's package
list, how the layout scripts share their wire procedures (the GDS is unchanged shape for shape),
how the bias generator's schematic is drawn (its netlist is unchanged device for device) and two
benches' shared surroundings, and `.ci/run` in a clean clone of commit 49c12eb (12 min 40 s on 8
cores) gave the same figures in every configuration. Since 49c12eb the comparator has been
redrawn and the input's references moved to vssa; "The strip in a row of 1280" below describes
both and gives the figures rerun on the current drawing, and `signoff/pending` holds row_trip.
The comparator and the column sink are simulated from their drawn and extracted layouts (Magic, capacitance only); the row driver, pixel and bias
generator from their schematics, which is why signoff labels the column's rows "on the
schematic". The datasheet, `doc/datasheet.rst`, gives the breakdowns.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| code400_typical (conversion.code) | 397 to 403 LSB, tt | 400 | | | column |
| code400 (conversion.code) | 397 to 403 LSB | 400 | 400 | 399 | column |
| small_step, own row (100 mV step, code less step) | -3 to 3 LSB, ff_hot | | | -1.03 | column |
| exposure_kept, own row (conversion.code) | 397 to 403 LSB, tt | 400 | | | column |
| active_power (conversion.power_uw) | at most 70 uW, tt | 46.1 | | | column |
| column_offset (trip difference at zero light over the coupling ratio, sigma of 30 samples) | at most 0.5 mV | 0.0303 | | | column |
| column_offset_stretch | at most 0.29 mV | 0.0303 | | | column |
| column_change and adc_offset, own printed rows (sigma of 30 samples) | printed | 0.0295, 0.0021 | | | column |
| raw_comparator_offset (ramp at the reset count's balance point, sigma of 30 samples) | printed | 1.06 | | | column |
| noise (.noise estimate) | at most 0.6 LSB | 0.349 | 0.291 | 0.440 | column |
| wake | at most 5 us | 2.02 | 2.02 | 2.02 | column |
| powerdown_current | at most 200 nA, ff_hot | | | 21.0 | column |
| autozero_stability | at least 60 deg | 96.0 | 96.1 | 96.9 | column |
| second_stage_startup (in the column and alone) | at most 1000 ns | 336 | 381 | 291 | column, comparator |
| release_step, own row (sum against hold at the release of autozero) | at most 2 mV | 0.285 | 0.012 | 0.456 | comparator |
| ramp_hold, own row (hold's move for a 400 mV ramp) | at most 0.1 mV | 0.033 | 0.027 | 0.040 | comparator |
| inl (model.inl_lsb, endpoint, 10 to 90% of codes) | at most 2 LSB | 0.068 | 0.056 | 0.304 | model |
| model_agreement (agreement.error_lsb) | at most 1 LSB | 0 | 0 | 1 | model against column |
| comparator and column_source widths, own rows | at most 20 um | 20.0, 20.0 | | | GDS |
| pair and capacitor centroid offsets, own rows | at most 0.05 um | 0, 0 | | | GDS |
| unequal_units, own row | 0 | 0 | | | GDS |
| sink current, own rows (column_source) | 3.8 to 4.2 uA | 4.007 to 4.147 | 3.986 to 4.131 | 4.040 to 4.172 | sink |
| sink current of each strip, own rows (column_tile) | 3.8 to 4.2 uA | 4.019 | 3.997 | 4.052 | tile |
| logic_bench (failed checks of 23235) | 0 | 0 | | | RTL |
| logic_reset (unknown output bits) | 0 | 0 | | | RTL |
| flow_violations | 0 | 0 | | | flow |
| flow_slack_slow (5% derate) | at least 0 ns | 0.390 | | | flow |
| flow_slack_fast (5% derate) | at least 0 ns | 0.146 | | | flow |

"column" is the whole column on transistors with the extracted comparator and sink and the
logic through d_cosim; "comparator" and "sink" a drawn block alone, extracted; "tile" three
abutted strips, extracted; "model" the numpy model with parameters from its block benches at the
same corner; "GDS" the floorplan bench's reading of the drawn blocks; "RTL" the logic in Icarus;
"flow" the stock OpenROAD flow's own reports. In those runs the drawn blocks passed both DRC
decks, LVS and the LEF check, the tile both DRC decks and LVS, and every planted fault was
caught: the bias generator's swapped power-down cut, Cpix drawn as a varactor, the deep n-well
left out, a sink cascode's gate left off its band, a bus band cut between two strips, the
counter's LSB from the half-rate bit, and the model's halved ratio, swapped count order and missing parameter file.
On that drawing the comparator's strip was 20.0 um by 141.9 um (2838 um2); on the current one it
is 20.0 um by 155.75 um (3115 um2, the size in its layout script's LEF). The sink's is 20.0 um by
17.4 um (348 um2) on both, and the logic is 3659 um2 of sky130hd cells. The crossing corners
and a 0.9 V full-scale step, run outside CI on earlier commits, are recorded in `doc/crossings.rst`.

![Drawn comparator](doc/comparator.png)

## The strip in a row of 1280

A sensor row abuts 1280 strips, so the strip is judged as a row as well. Side-edge vssa tracks
keep a strip's fb and hold from its neighbours; the ramp band is 2.2 um of met4 between vssa
shields (547 ohm over the row); vdd, vss and vssa each cross the strip as a 4 um met5 strap
tapped in every strip; every reference of the comparator's input (the pixel, the sink's
sources, Chold, the shields and the bias generator's diodes) is on vssa, and what switches at
the trip or the count returns on vss. The row bench assumes pads every 128 strips, each with
2 nH and 0.1 ohm of bond wire and 200 pF of on-chip decoupling from each ground to vdd, and
returns the rest of the row's currents, the counters' among them, into the grid.

The figures below are from single-bench runs (`signoff sim signoff/column.toml BENCH --corner
CORNER`, and `signoff/column_tile.toml` for the tile) on the drawing of commit 7307ef8,
not from one whole `signoff run` of the column. The whole runs of signoff/comparator.toml,
signoff/column_source.toml and signoff/column_tile.toml on this drawing ended SIGNOFF PASS.

| Row (own) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tile_crosstalk | at most 0.25 LSB | 0.032 | 0.030 | 0.030 |
| vssa_coupling | at most 1 fF | 0.908 | | |
| ramp_band | at most 600 ohm | 547 | | |
| pair_surroundings, cpix_cramp_surroundings, missing_dummies | 0 | 0, 0, 0 | | |
| row_trip (open) | at most 0.25 LSB | 7.50 | | |
| noise | at most 0.6 LSB | | | 0.419 |
| code400 | 397 to 403 | 401 | 401 | 399 |

row_trip is open in `signoff/pending`: the counters' current, taken from the flow's power
report of the whole column logic, bounces vdd and vss by about 60 mV at a column between pads.

## Use

The project needs the machine's tools on the PATH: `ngspice`, `xschem`, `iverilog`, `magic`,
`netgen`, `klayout`, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with
its OpenROAD and Yosys, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), and `signoff`, the
sign-off command that judges the benches against the specification's limits. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds every view that the benches read: the leaf netlists, the logic, and the drawn blocks with their LEF and the tile |
| `make convert` | builds them and runs the typical conversion, printing its code |
| `make test` | builds everything, runs pytest and `signoff run` on each configuration, and prints `signoff/pending` |
| `make layout` | draws the comparator, the column sink and the tile of three strips in Magic into `build/layout/` (GDS, and each block's LEF) |
| `make crossings` | outside CI: each block's shortest bench at the crossing corners, recorded in `doc/crossings.rst` |
| `make fullscale` | outside CI: a 0.9 V step with the full 1152-code signal count at each corner, recorded there too |
| `make layout-png` | redraws the pictures of the drawn blocks and the tile (`doc/comparator.png`, `doc/column_source.png`, `doc/column_tile.png`) with KLayout |
| `make flow` | outside CI: the logic through the stock OpenROAD flow (sky130hd) into `build/flow` |
| `make datasheet` | redraws the datasheet's plots from a whole run's folder and the stages' schematics |

`.ci/run` installs what the tests use and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells: row_driver, pixel, column_source, first_stage, second_stage, bias_generator |
| `spice/` | the SPICE levels above them: comparator, column, and the tile of three channels |
| `layout/` | the Magic scripts of the comparator, the column sink and the tile of three strips, the wire and via procedures that both blocks source (`layout/common/`), and the pictures' generator |
| `rtl/` | counter, sequencer, their top, and the d_cosim wrapper, in SystemVerilog |
| `model/` | the numpy error and noise model of the column |
| `flow/` | the logic's OpenROAD flow: config.mk, its constraints and one short run script |
| `benches/` | ngspice benches, their post scripts, the measurement code, the floorplan bench that reads the drawn GDS, the model's block benches, and the logic's self-checking testbench and reset test (`benches/logic/`) |
| `signoff/` | the sign-off configurations of the column, the drawn comparator, the drawn sink and the tile, the locked limits and the pending list |
| `crossings/` | configurations of the crossing and full-scale runs, kept out of CI, and their table generator |
| `tests/` | pytest cases of the measurement code, the model and the logic and flow readers, their hand-written inputs (`tests/cases/`), and planted faults (`tests/faults/`) |
| `doc/` | datasheet and its plot generator, design review, design failures, crossings and full-scale record |
