Design review
=============

The column's architecture was read before design against the specification, hunting one kind
of failure at a time, with concrete cases worked out on paper from the kit's model cards and no
simulation. Each finding below was fixed in the architecture before any circuit was drawn, and
none eased a limit of the specification. A second reading of the architecture and the
specification added case 12. The last column names the bench or test that shows each case now.
Rows that name the logic bench are covered by the conversion at tt until that bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pixel's rst, tx and sel come from 1.8 V logic into a pixel on vdd5 only. Driven
       directly, rst leaves the floating diffusion near 0.7 V, under the follower's threshold;
       buffered on vdd5, a 1.8 V high leaves the pfet on and each buffer draws 20 to 50 uA.
     - high
     - A row_driver leaf with three level shifters (cross-coupled pfet_g5v0d10v5 loads,
       nfet_g5v0d10v5 pull-downs) with no static current, counted in both power figures.
     - conversion (code400_typical, active_power), powerdown
   * - 2
     - The column cannot swing 1 V at ss_cold with a soft nfet reset and a select device in the
       follower's source: the column reset sits near 1.1 V and the top of the column is clipped.
     - high
     - Hard pfet_g5v0d10v5 reset to vdd5, follower source on col, pfet select in the follower's
       drain, threshold-limited transfer; column reset near 3.0 V at ss_cold.
     - code400 at ss_cold; the full-scale run (a 0.9 V step at each corner)
   * - 3
     - The photodiode is never cleared, so the first transfer moves the column with no charge
       and a quarter of each signal stays for the next row.
     - high
     - The photodiode is cleared by a shutter operation that asserts rst and tx together (case 12
       moved this out of the read). Light is collected after it.
     - wake (a 400 mV row, then a dark row read with no shutter, lag_lsb), conversion
   * - 4
     - Floating-diffusion leakage at ff_hot droops a 15 fF node by 2.4 mV over the 5.3 us
       between the trips.
     - high
     - Floating diffusion of 30 fF or more, mostly MIM, with minimum n+ area; the droop is
       printed.
     - conversion (droop_mv), code400 at ff_hot
   * - 5
     - An nfet autozero switch is nearly off at the ss_cold autozero level, which costs phase
       margin, and an unmatched pfet half leaks tens of pA onto sum alone at ff_hot.
     - high
     - Complementary lvt T-switches of 50 kohm or less, middle node tied to the mirror node while
       az is low, the same T-switch on hold; weak-inversion tail.
     - stability (autozero_stability) at every corner, code400 at ff_hot
   * - 6
     - The double-data-rate counter loses parity at the change of direction, so one conversion
       in four reads 2 LSB high.
     - high
     - The first edge of the up count follows the LSB held after the down count (Um et al.,
       "Design and Evaluation of a CMOS Image Sensor with Dual-CDS and Column-parallel SS-ADCs",
       Fig. 7).
     - logic bench (later); conversion at tt
   * - 7
     - A column that never trips counts to +1088, which 11 bits hold as -960, so the clip reads
       a saturated pixel as black.
     - high
     - The up count saturates at +1023.
     - logic bench (later); conversion at tt
   * - 8
     - The comparator output reaches the counter's flops asynchronously, so an edge inside a
       setup-hold window splits the bits at a carry.
     - medium
     - comp is registered on each clock edge before it stops the count, with the same latency
       in both counts.
     - logic bench (later); conversion at tt
   * - 9
     - In power-down with the tail cut, sum left above hold pulls the first-stage output low and
       the second stage keeps its held 1.5 uA, 7.5 times the limit.
     - high
     - pd pulls the first-stage output to vdd, the held gate to vss and the output to a rail;
       the powerdown bench enters power-down from the end of a conversion.
     - powerdown (powerdown_current)
   * - 10
     - With the bench reference following pd, a swapped pd polarity in the bias generator passes
       only leakage and cannot fail its row.
     - medium
     - The reference is a bench PMOS mirror that keeps sourcing in power-down; the bias
       generator opens ibias itself, and the planted fault swaps that cut.
     - the fault's own run (spec:powerdown_current)
   * - 11
     - A fully-on g5v0d10v5 device in the column path gets negative thermal noise from the kit,
       so .noise reads low or nan; the photodiode's reset and transfer kT/C were missing.
     - medium
     - The noise post script replaces such a device's term by 4kT times its on-resistance,
       fails on any other negative or nan term, and adds the kT/C that CDS leaves.
     - noise; tests/test_noise_post.py (a negative term must fail)
   * - 12
     - Every row read cleared the photodiode in its reset step (tx with rst until cycle 20), so
       only the light of the 0.5 us before the hold transfer was converted and exposure could not
       be set. The benches hid it by injecting their charge after that reset.
     - high
     - tx stays low in the read until the hold transfer; a separate shutter operation (rst and tx
       together, tx falling first) starts the exposure. The benches light the photodiode after
       the shutter and before the read starts.
     - the project's own row exposure_kept (conversion at tt, light collected after the shutter
       and before the read: 400 LSB), wake; rtl/sequencer.sv

First whole column
------------------

The first whole column on schematic netlists was then read at its three corners, with the
conversions at ff_hot rerun with the comparator's inner nodes saved. These cases were measured in
those runs, not worked out on paper.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At ff_hot the comparator's trip point moved between the reset trip and the signal trip. The
       second stage's held gate sat behind one lvt switch whose other side, amp, swings rail to
       rail; at 125 C it leaked, the held gate moved from 0.577 V at the reset trip to 0.644 V at
       the signal trip, and a 400 mV step read 409. The error does not scale with the step.
     - high
     - The held gate sits behind a T-switch whose middle node is tied to vtail, near the held
       level, by a tie that closes one inverter after the switch opens.
     - conversion (code400 at ff_hot, 399); the own row small_step (a 100 mV step at ff_hot)
   * - 14
     - The T-switches' middle nodes on sum and hold were tied to the mirror node, which moves
       about 100 mV whenever the pair is steered, so hold drooped by about 4 mV in the hold step
       at ff_hot.
     - high
     - A replica of the mirror diode at the same current density sets a quiet level at the
       autozero level, held through both counts; pfet ties gated by az hold the middle nodes there.
     - conversion (code400 at every corner); offset (column_offset, 30 samples)
   * - 15
     - The kit's n-well photodiode model leaks about 1 nA at 125 C, so at ff_hot a dark row was not
       dark and a step under 100 mV could not be set.
     - high
     - The bench photodiode is a charge source on a 30 fF MIM capacitor; the conversion bench
       prints the dark signal (dark_mv) at each corner.
     - conversion (dark_mv), wake (lag_lsb), small_step at ff_hot
   * - 16
     - The wake figure was the sequencer's fixed wait plus a cycle and showed no margin.
     - medium
     - The wake bench prints the bias lines' settling time (bias_ready_us, bias_settle_us)
       beside wake_us.
     - wake
   * - 17
     - The noise row missed at ff_hot (0.662 LSB), with the photodiode's kT/C and the input pair
       the largest terms.
     - high
     - Two 50 fF units on the first stage's output narrow the comparator's noise bandwidth; the
       photodiode terms stay counted. The noise bench holds sum, hold and the held gate at their
       autozero levels for its operating point.
     - noise at every corner
   * - 18
     - The conversion bench stops at 576 codes, so no run showed a full-scale step.
     - medium
     - ``make fullscale`` converts a 0.9 V step with the full signal count at each corner,
       outside CI.
     - the full-scale run, recorded with the crossings
   * - 19
     - The leaf schematics were grids of devices joined only by net labels. They netlisted, but
       the circuit could not be read from them.
     - medium
     - Each leaf is drawn as a circuit diagram: signal from left to right, supply rails at top and
       bottom, devices joined by wires, the reason for each size beside its device. Only the
       switch phases (az, azb, tie, pd) and the bodies are named rather than wired.
     - the netlists of the redrawn leaves compared with the earlier ones, sorted line by line (equal
       device for device); the datasheet's schematic figures
   * - 20
     - Once the comparator is drawn, sum and fb are one net inside it, so the stability bench's
       probe has nowhere to go; the start-up bench's ``.ic`` named inner nets hierarchically, and
       the command benches would define the comparator twice.
     - high
     - fb is a port of the comparator, joined to sum at the column level; the benches use flat
       names and include no second definition.
     - stability and startup on the extracted comparator
   * - 21
     - A model that tabulates the coupling ratio against sum's voltage sees one value at every
       code, because every trip happens at sum's autozero level. Its INL cannot move, so Cpix
       drawn as a varactor would go unseen.
     - high
     - The model bench measures the charge ratio of Cpix to Cramp with the column at 10, 50 and
       90% of its range below the reset level and sum back at its autozero level, and the model
       integrates the ratio over the column's own swing.
     - model (inl at every corner); the planted Cpix varactor fault, which reads 13 LSB of INL
       at tt
   * - 22
     - agreement.error_lsb as a signed difference meets its lone maximum of 1 LSB only when
       positive, and signoff fails a figure that meets a lone maximum by being negative, so a
       model 1 LSB low would fail.
     - medium
     - The agreement bench prints the size of the difference as error_lsb and the signed one as
       difference_lsb (model less transistors).
     - agreement at every corner; tests/test_model.py with the model above and below the
       transistors, in both orders
   * - 23
     - With one 100 fF unit each, Cpix and Cramp could not share a centroid, yet their ratio alone
       sets the gain.
     - medium
     - Every capacitor is made of equal 50 fF units, each its own instance, in schematic and
       layout alike.
     - code400 on the extracted comparator; LVS of the comparator
   * - 24
     - The crossings ran only on the schematic comparator, with estimated wire loads that ignore
       the capacitor corner.
     - medium
     - The crossings are run again on the extracted comparator, with its own start-up bench, and
       both runs are recorded.
     - ``make crossings`` on both configurations, recorded


Signed-off channel
------------------

The signed-off channel was read once more from its whole run, its extracted comparator and GDS,
and the offset bench's 30 samples recomputed. These cases were measured, not worked out on
paper, and each row's fix landed with the strip of the column pitch.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The gated column offset took out the column line's own change between the two trips, so
       it left out almost all of the pixel's spread.
     - high
     - column_offset gates the ramp's rise to the signal trip less its rise to the reset trip at
       zero light, over the coupling ratio measured in the same sample. The column line's own
       change (column_change_mv) and the channel's part (adc_offset_mv) are printed beside it.
     - offset (column_offset and its stretch row, 30 samples)
   * - 26
     - raw_comparator_offset was the ramp's rise to the reset trip less the arm step, so most of
       it was the comparator's delay times the slope.
     - medium
     - The raw offset is read where sum less hold comes back through the difference that autozero
       left, the comparator's balance point in the reset count, before its delay.
     - offset (raw_comparator_offset, printed)
   * - 27
     - In the first drawing az_buffered ran beside sum for 18 um and coupled 1.63 fF onto sum
       and fb against 0.61 fF onto hold, so sum stepped 7.1 mV against hold when autozero
       released.
     - high
     - Mirrored az_buffered trunks to the fb-side and hold-side switches, outside the p-well,
       with vssa between them and the pair's gates.
     - the project's own row release_step (extracted comparator, every corner, at most 2 mV)
   * - 28
     - Only Cpix and Cramp shared a centroid; Chold sat 6.5 um aside, and first coupled more onto
       hold than onto sum, a positive feedback at the trip.
     - high
     - Two columns of 50 fF units, Cpix and Cramp in the outer rows and Chold in the middle two,
       all on one centre; first kept off the array.
     - floorplan (capacitor_centroid); code400 and offset on the extraction
   * - 29
     - The second stage's held gate ran 70 um over the array and the first stage, with 24 fF of
       wiring coupled to sum, hold and amp.
     - medium
     - The held capacitors sit beside the second stage, on a short route shielded by vss.
     - second_stage_startup; code400 at ff_hot
   * - 30
     - fb was joined to sum at the column level by an ideal short 25 to 30 um from the sum pin.
     - medium
     - The fb pin sits about 1 um from the sum pin, and the tile of three strips draws the join.
     - LVS of the tile (signoff/column_tile.toml)
   * - 31
     - LVS merges parallel devices before it compares sizes, so an unbalanced pair or unequal
       capacitor units would be signed off.
     - medium
     - A floorplan bench reads the GDS and prints the centroid offsets of the input pair and of
       the three capacitors and the number of units drawn unlike their kind.
     - floorplan (pair_centroid, capacitor_centroid, unequal_units)
   * - 32
     - The comparator was 31.0 um wide, so a 1280-column sensor could not tile it at the 20 um
       channel pitch.
     - high
     - The comparator and the column sink are each drawn in a strip 20 um wide that abuts its
       neighbours.
     - floorplan (comparator_width, column_source_width); the tile's DRC and LVS
   * - 40
     - ``make`` built the netlists and the logic but not the layout, so ``signoff sim`` stopped
       on a missing GDS.
     - low
     - The default target builds every view that the benches read, the layouts and their LEF
       too.
     - a fresh clone
   * - 44
     - Strips abut side by side, so shared lines drawn vertically would never meet the next
       strip's, and a ramp line crossing the comparator near sum or hold with 0.25 fF of stray is
       about 1 LSB at code 400.
     - high
     - Every shared line runs across the strip in a horizontal bus band; the ramp's band sits at
       the top of the array between two vssa shields, and the array's col and ramp joins run
       under Chold's vssa plates.
     - the tile of three strips through DRC and LVS, with its band-cut fault; the project's own
       row ramp_hold (at most 0.1 mV); the floorplan bench
   * - 41
     - Every bench tied vss and vssa to one ideal 0 V, so the deep n-well's isolation of the
       first stage from the logic's return was never simulated.
     - medium
     - The row bench gives vss, vssa and vdd their own paths through the drawn grid to pads
       every 128 strips, each with 2 nH and 0.1 ohm of bond wire and on-chip decoupling, and
       returns the rest of the row's currents into them.
     - row_trip (signoff/column.toml)
   * - 47
     - In the tile's extraction one strip's sum coupled 0.597 fF onto its west neighbour's
       hold: the fb trunk in met3 at x = 1.7 um faced the neighbour's hold trunk at x = 18.3 um
       across the edge. Both neighbours stepping 900 mV moved the middle strip's signal trip by
       -1.79, -1.60 and -2.00 mV at tt, ss_cold and ff_hot.
     - high
     - A vssa track in met3 lines each side edge beside the fb and hold trunks, mirrored about
       the strip's axis; the coupling is now 0.013 fF.
     - tile_crosstalk (signoff/column_tile.toml, at most 0.25 LSB)
   * - 48
     - first coupled 12.9 fF onto vssa, mostly through a vssa sheet under the band-limiting
       units, while hold follows vssa; a row tripping together would kick every hold.
     - high
     - The sheet is tied to vdd, and no shield under first, amp, out or the second stage is on
       vssa. vss and vssa reach the pads apart in the row bench.
     - vssa_coupling (at most 1 fF) and row_trip
   * - 49
     - The floorplan bench found units by name and read only their own cells: a deleted dummy
       left every figure at 0, and metal beside one unit in the parent was not seen.
     - medium
     - The bench fails on a missing dummy and compares each matched unit's surroundings within
       2 um, mirrored as drawn, on every layer.
     - floorplan (pair_surroundings, cpix_cramp_surroundings; the pair_dummy_missing fault)
   * - 50
     - The layout notes gave sum and hold as 0.53 fF apart, which is their coupling to each
       other, not the difference of their wiring.
     - low
     - The notes give each net's wiring total and the coupling between them apart.
     - layout/README.md, from the extraction
   * - 52
     - noise at ff_hot read 0.440 LSB against 0.6, and the third band-limiting unit that lowered
       it had been dropped before the arm step moved a cycle later.
     - medium
     - The band limit was tried again on the final timing.
     - noise at ff_hot (goal 0.42 LSB)
   * - 54
     - The bands were 0.4 to 1.2 um of metal 2: the ramp band 5.3 kohm over a row of 1280
       strips and the supply bands 1 to 4 kohm along a row that sinks 5.1 mA.
     - high
     - The ramp band is 2.2 um of met4 (547 ohm over the row) between vssa shields in met4, and
       vdd, vss and vssa each cross the strip as a 4 um met5 strap tapped in every strip, clear
       of the capacitor array.
     - floorplan (ramp_band, each band's resistance printed); row_trip (IR drop printed)
   * - 56
     - After a column trips its second stage draws its held 1.5 uA into vss and its counter
       stops, so vss carries a current that depends on the image, while the column line was
       referred to vss (the floating diffusion, the sink, the tail bias's diode).
     - high
     - Every reference of the input is on vssa: the pixel, the sink's sources, Chold, the edge
       shields, and the bias generator's diodes and their copies. The second stage, the output
       inverter and the logic return on vss, and the sink's bodies sit on the substrate (vss).
     - row_trip (a 100, 500 and 900 mV column in a dark row)
   * - 57
     - Fast NMOS, slow PMOS, 125 C: the sum-side T-switch leaks onto sum between the trips and
       a conversion reads low.
     - medium
     - Stated in the README; the specification names no skewed corner.
     - no bench
