# Comparator layout

`layout/comparator.tcl` draws the comparator of `spice/comparator.spice` (both stages, the
control buffers, Cpix, Cramp, Chold, the band-limiting capacitor on the first stage's output
and the second stage's held capacitor) in Magic, in a strip exactly 20.00 um wide for the
channel's 20 um pitch. Every transistor and capacitor is a cell of the PDK's own generators,
placed one instance per device, and the script draws the wells, taps and wiring itself.
`make layout` writes `build/layout/comparator.gds` and `build/layout/comparator.lef`, and
`make layout-png` renders `doc/comparator.png` from the GDS with KLayout.

![Drawn comparator](../doc/comparator.png)

The strip is 20.0 um by 155.75 um (3115 um2), with its origin at the lower left. Strips are
placed side by side by translation, the column sink sits on the top edge and the counter under
the bottom edge.

## Floorplan

From the bottom edge up:

| Height (um) | Contents |
|---|---|
| 0 to 6.3 | bus band: vss, az, pd, vssa, vtail, vtailc, vdd |
| 6.9 to 30.3 | band-limiting units (west), held units (east), beside the second stage |
| 31.0 to 41.0 | NMOS of the second stage and the control buffers on the substrate (vss) |
| 43.0 to 60.3 | PMOS rows in one n-well across the strip (vdd): buffers and second stage, T-switch halves and the first stage's other PMOS, mirror |
| 59.2 to 118.7 | deep n-well with the first stage's p-well (vssa): T-switch NMOS, input pair, tail cascodes, tail sources |
| 120.7 to 146.8 | capacitor array |
| 147.9 to 155.75 | col line, vssa shields, ramp and vss bands |

The deep n-well runs from x = 3.2 to 16.8 um, so it keeps the 6.3 um deep n-well spacing to
the neighbour's. Its n-well ring is closed by the PMOS rows' n-well below and by 1.43 um
strips at its sides and top, which leaves the p-well 11.5 um wide. The PMOS rows' n-well
touches both side edges and merges with the neighbour's, which is on vdd too. Within 0.7 um of
the side edges there are only the bands and the wells.

## Transistors

Rows are listed from the bottom up. Every row of the first stage is symmetric about the
strip's axis (x = 10 um).

| Row | Devices | Well |
|---|---|---|
| 7 | the held level's diode M13 and its switch M11 | substrate, vss |
| 6 | control buffers' NMOS, second stage's NMOS | substrate, vss |
| 5 | control buffers' PMOS, second stage's PMOS | n-well, vdd |
| 4b | PMOS halves of both T-switches (fb side west, hold side east, mirrored), M21, M23, M24, the replica M12 | n-well, vdd |
| 4 | mirror M3, M4 in halves A B B A between dummies | n-well, vdd |
| T | NMOS halves of both T-switches (mirrored), M22 | p-well, vssa |
| pair b | dummy, M2, M1, dummy (gates below) | p-well, vssa |
| pair a | dummy, M1, M2, dummy (gates above) | p-well, vssa |
| cascode 1, 2 | M5, M7 and M9, M25 between dummies | p-well, vssa |
| tail 1, 2 | M6, M8 beside a dummy, M10, M26 beside a dummy | p-well, vssa |

- The input pair is cross-coupled in two rows, so the halves of M1 (m1a, m1b) and of M2 (m2a,
  m2b) share one centroid in both axes. Row b is the image of row a about the line between
  them, and everything within 2 um of the four gates is symmetric about both axes. The drains
  face each other and the sources face the dummies.
- An n-well band on vdd lies between the pair rows and splits the p-well in two. first and
  mirror change sides on met2 tracks over it, and sum and hold from row b cross on the tracks
  above the T row. The four halves are one generator cell, and so are the
  four mirror halves (m3a, m3b, m4a, m4b).
- Halves and fingers are parallel copies of the schematic's devices, and LVS merges them.
- Met1 runs vertically from the devices, met2 horizontally in the channels between rows, and
  met3 vertically across rows. Met4 carries the long lines: vssa, vtail and vtailc from the
  bus band, quiet, the sum and hold spines from the array, vss from the top band and vdd.
- vssa comes up from the bus band near the east edge, in met2 under the held units' vss bottom
  plates, then in met4 east of the second stage's outputs, and ties the p-well's lower tracks
  and the pair's shields through a met3 riser east of the pair. The met4 vssa line beside the
  sum spine starts above first's last track, so no vssa line runs beside first's trunk.
- az_buffered reaches both T-switches by mirrored trunks at x = 3.1 and 16.9 um, outside the
  deep n-well's p-well. fb_mid (hold_mid) lies between each trunk and fb (hold), and a vssa
  track separates the switches' gate track from the pair's gate tracks.
- first leaves the T row in met4 at x = 5.8 um, over a vdd strip in met3, and reaches the band
  between the pair rows. mirror's trunk is at x = 13.9 um and tail's riser at 14.6 um.
- out passes under the bus lines from az to vtailc in li, and vss lines in met2 and met4 lie
  between out and the vssa feed. The held capacitors' top
  plates reach the second stage's held trunk in met4 over 17 um.

## Capacitor array

All fourteen capacitors are 50 fF units (cap_mim_m3_1, W = L = 5), each its own instance of one
generated cell. The array has two columns and four rows, with no dummies:

| Row | West | East |
|---|---|---|
| 3 | cramp_a | cpix_a |
| 2 | chold_a | chold_b |
| 1 | chold_c | chold_d |
| 0 | cpix_b | cramp_b |

- Cpix, Cramp and Chold share the array's centre in both axes.
- Chold's bottom plates form one vssa sheet over rows 1 and 2 that reaches the side edges. The
  top plates are joined in each column and across the middle, and the hold lane leaves down the
  middle between the units' vssa contact strips and on past the bottom row.
- The sum units' contacts face the side edges. The top row's plates are joined across the
  middle and reach the bottom row in met2 under the vssa sheet. vssa strips in met4 lie between
  the sum and hold rows' top plates.
- col and ramp reach the bottom plates through met2 under the array. col comes down the west
  side to cpix_b and ramp down the east side to cramp_b, each under Chold's sheet.
- sum's met4 stub below cramp_b is widened east to x = 16.8 um, so that the ramp's stray on
  sum is 0.07 fF above the column's (see the design failures).
- The four band-limiting units (cband_a to cband_d) form one column on the west, with vdd on
  their top plates and first on their bottom plates, so the plates' own capacitance adds to the
  band limit. A vdd sheet in met2 under them shields first from the az and pd lines and joins
  the vdd band. The two held units on the east have held over vss.
- Everything above the lower two rows of units is stretched up by 12 um to make room for the
  upper two, and the wires that cross the cut are stretched with it.

## Bands and ports

Every shared line crosses the whole strip in a met2 band at a fixed height, so that it joins
the next strip's by abutment. The LEF gives each port on its band or at its edge.

| Port | Layer | Place (um) |
|---|---|---|
| vss | met2 | bands at y = 0.4 to 1.2 and 146.7 to 147.9 (the top edge) |
| az | met2 | band at y = 1.5 to 1.9 |
| pd | met2 | band at y = 2.2 to 2.6 |
| vssa | met2 | bands at y = 2.9 to 3.7, 144.4 to 144.8 and 146.0 to 146.4 |
| vtail | met2 | band at y = 4.1 to 4.5 |
| vtailc | met2 | band at y = 4.8 to 5.2 |
| vdd | met2 | band at y = 5.5 to 6.3 |
| ramp | met2 | band at y = 145.1 to 145.7, between the top vssa bands |
| col | met3 | top edge, x = 2.7 to 3.3 |
| out | met1 | bottom edge, x = 15.875 to 16.135 |
| sum | met4 | sum spine, x = 3.0 to 3.6, y = 77.3 to 77.9 |
| fb | met4 | beside sum, x = 1.45 to 1.95, y = 76.35 to 76.85 |

fb is 1.05 um from sum, so the column level joins the two with a short met4 strap.

## Results

`signoff run signoff/comparator.toml` on the drawing of four band-limiting units gave SIGNOFF
PASS: DRC in KLayout's deck and Magic's, LVS, LEF, the start-up row (382.3 ns at tt, 433.5 ns
at ss_cold, 332.0 ns at ff_hot, at most 1000 ns) and the no_deep_nwell fault, which LVS
catches. `signoff run signoff/column_tile.toml --only drc,lvs` passed on three strips of the
sink over the comparator.

Couplings in the extraction (`signoff extract signoff/comparator.toml`), in fF:

| From | sum | fb | hold | vssa |
|---|---|---|---|---|
| az_buffered | 0.050 | 0.366 | 0.455 | |
| ramp | 5.669 | | 0.015 | |
| col | 5.642 | | | |
| first | 0.570 | 0.041 | 0.039 | 0.691 |

sum and hold couple 0.37 fF to each other. Neither col nor ramp couples onto first or the held
gate. first carries 50 fF of wiring, 32 fF of it to vdd. The vssa_coupling bench reads 0.908 fF
onto vssa from first, amp, out and the second stage's held, held_mid, held_ref and tie (first
0.691, out 0.129, held_ref 0.058, amp 0.016, held 0.015, held_mid and tie 0), within its 1 fF
row. The floorplan bench reads 0 of the 4 pair halves differing in their surroundings.

The column benches were run with `signoff sim signoff/column.toml BENCH --corner CORNER`. The
comparator and the sink are extracted, and the other blocks are schematics.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion | code (397 to 403) | 400 | 400 | 399 |
| conversion | power_uw (at most 70) | 46.0 | 40.5 | 52.2 |
| release_step | release_step_mv (at most 2) | 0.746 | 0.451 | 0.908 |
| ramp_hold | ramp_hold_mv (at most 0.1) | 0.033 | 0.027 | 0.040 |
| noise | noise_lsb (at most 0.6) | 0.333 | 0.278 | 0.417 |
| stability | phase_margin_deg (at least 60) | 95.1 | | |
| vssa_coupling | vssa_coupling_ff (at most 1) | 2.13 | | |

On the drawing with the pair rows as images of each other (155.75 um tall), the same benches
read codes of 401, 401 and 399 at tt, ss_cold and ff_hot, noise of 0.419 LSB at ff_hot,
release_step 0.546 mV and ramp_hold 0.032 mV at tt, a phase margin of 95.3 degrees at tt and
vssa_coupling 0.908 fF. `signoff sim signoff/comparator.toml startup --corner tt` read 393.7 ns
and `signoff sim signoff/column_tile.toml crosstalk --corner tt` 0.032 LSB.

The ramp's rise between the two trips is read from the conversion bench's waveforms. Before the
trim and the wider stub the strip read codes of 401 at tt and ss_cold and noise of 0.356, 0.297
and 0.450 LSB. The floorplan bench reads widths of 20 um, centroid offsets of 0 and no unequal unit.

The floorplan bench also requires the twelve dummies by name and compares every drawn layer
within 2 um of each pair half's gate and each capacitor unit's plate, in the unit's own frame.
As drawn, no two of the four pair halves and no two of the four Cpix and Cramp units see the same
surroundings (3 of 4 differ in each group), and no Chold unit matches a Cpix or Cramp unit. The
differences are listed in the design failures.

These runs were made with the ramp armed on the same clock edge as the end of autozero. The
sequencer now opens the autozero switches a cycle before the arm step (see the design
failures), and the whole `signoff run signoff/column.toml` on commit 0ff9b3d then read ramp
rises of 400.02, 399.98 and 399.21 mV, codes of 400, 400 and 399, reset trips 883, 906 and
810 ns after the count's start, 40.6 uW at ss_cold and 20.98 nA in power-down. The other figures
of this table read the same to the digits given (the datasheet's results). The crossings were not run
on this drawing.

With two units and the trim the strip read noise of 0.349, 0.291 and 0.440 LSB and codes of
400, 400 and 399. The other benches were not rerun on this drawing.

# Column sink layout

`layout/column_source.tcl` draws the column sink of `xschem/column_source.sch` as one strip of
the 20 um column pitch. It sits at the array edge, directly above the comparator, and strips are
placed side by side by translation, never mirrored. `make layout` writes
`build/layout/column_source.gds` and `build/layout/column_source.lef`.

The strip is exactly 20.0 um wide and 17.4 um tall (348 um2), with its origin at the lower left.

## Devices

The eight units are nfet_g5v0d10v5 cells of the PDK's generator, one instance per device, named
after the schematic (m1 to m8). The four cascodes (W 4, L 2) and the four sources (W 2, L 4)
alternate in two rows, so each kind has its centroid at the middle of the strip in both axes.

| Row | West to east |
|---|---|
| upper (y 10.4 um up) | m1 cascode, m2 source, m4 source, m3 cascode |
| lower (y 3.4 um up) | m6 source, m5 cascode, m7 cascode, m8 source |

- Every cascode is one cell and every source one cell. The upper row is the same cells turned
  over, so that both rows face their gates to the bias bands between them.
- Drains and sources leave the rows away from the gates, onto met2 tracks in the channels above
  and below. Met3 joins the channels: col at x = 3.0 um, mid at x = 17.0 um and vss at
  x = 10.0 um.
- A substrate tap strip (mv p+) runs above the vss band and another above the upper channel.
  Diffusion and its implants stay at least 1.05 um inside the side edges, and the thick-oxide
  layer that Magic adds around them 0.99 um, so two strips' thick oxide are 1.99 um apart.

## Bands and ports

Every band runs the whole width on met2, touching both side edges, so that it joins the next
strip's by abutment. The labels cover whole bands, and the LEF is written with `-pinonly`, so each
LEF pin is exactly its band or the end of the col line. All other metal is an obstruction.

| Port | Layer | Place |
|---|---|---|
| vss | met2 | band, y 0 to 1.2 um, flush with the bottom edge |
| vbias | met2 | band, y 8.2 to 8.8 um |
| vcasc | met2 | band, y 9.2 to 9.8 um |
| col | met3 | 0.6 um wide at x = 3.0 um, the whole height, pins at the top edge (from the pixel column) and the bottom edge (to the comparator's col) |

The vss band abuts the comparator's top vss band, and col meets the comparator's col pin at the
bottom edge. Within 0.7 um of the side edges there is nothing but the three bands.

## Abutment

The sink's abutment is checked in the tile of three strips (below), where three sinks share
vbias, vcasc and vss. During the drawing, three sinks alone at a 20.4 um pitch failed LVS with
14 nets in the layout against 9 in the schematic, as a band that does not reach the edge must.

## Results

`signoff run signoff/column_source.toml -j 2` ended SIGNOFF PASS. DRC found no error in KLayout's
deck or Magic's, LVS matched, the LEF check passed, and LVS caught the planted fault
(`tests/faults/sink_cascode_gate_open.patch`, the gate of cascode M5 left off the vcasc band).
The extraction holds 30.4 fF of wiring capacitance, of which col has 3.3 fF to mid, 4.3 fF to
vss, 1.5 fF to vcasc and 0.5 fF to vbias.

The sink's bench (`benches/column_source.sp`) sweeps the column line from 1.8 to 4.6 V through
the 10 kohm of the selected pixel, with the bias generator's schematic fed by the bench's PMOS
reference mirror. The column's dark level is 3.66 V at tt, 3.07 V at ss_cold and 4.27 V at
ff_hot, and a full-scale signal takes it 1 V lower, so the sweep covers every corner's range with
at least 0.27 V to spare.

| Figure (extracted sink) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lowest current (uA) | at least 3.8 | 4.007 | 3.986 | 4.040 |
| highest current (uA) | at most 4.2 | 4.147 | 4.131 | 4.172 |

The column benches were then run on the extracted sink and the extracted comparator, one bench
at one corner, with `signoff sim signoff/column.toml BENCH --corner CORNER -j 1`. The row driver,
pixel and bias generator are schematics, the bias generator with the 1 uA feed described in the
design failures.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion | code (LSB) | 400 | 400 | 399 |
| conversion | power_uw | 46.0 | 40.6 | 52.0 |
| small_step | error_lsb | | | -0.03 |
| powerdown | ipd_na | | | 20.6 |
| noise | noise_lsb | 0.346 | 0.290 | 0.436 |
| wake | wake_us | 2.02 | | |
| offset | offset_mv (sigma of 30 samples) | 0.0169 | | |
| stability | phase_margin_deg | 96.1 | 96.3 | 96.9 |
| model | inl_lsb | | | 0.317 |

`signoff run signoff/comparator.toml -j 2` still ended SIGNOFF PASS with the new bias
generator, its start-up row reading 336.0, 372.6 and 294.0 ns.

# Tile of three strips

`layout/column_tile.tcl` reads both blocks' GDS, places three strips side by side at the 20 um
pitch by translation, each the column sink on top of the comparator (the sink's bottom vss band
lands on the comparator's top one, and col meets at x = 3.0 um), and joins fb to sum beside
their pins in each strip. It flattens the result without the blocks' own labels and labels each
shared line once, on the middle strip, with col0 to col2 and out0 to out2 per strip, so that LVS
matches only if every band joins across both of the middle strip's edges. The tile is 60.0 um
by 165.3 um.

`signoff/column_tile.toml` takes it through both DRC decks and LVS against
`spice/column_tile.spice` (three channels on shared ramp, az, pd, bias, supply and ground lines),
and through one bench on its extraction (`benches/column_tile.sp`): the three strips in
autozero, each column line on the same source through 10 kohm, must each sink 4 uA within 5%
through the shared bias bands. Its planted fault (`tests/faults/tile_band_cut.patch`) cuts the
vtail band where the first two strips meet, and LVS fails.

# Strip over a row

A row abuts 1280 strips, so each shared band is 25.6 mm long. The floorplan bench reads the
bands of both blocks from the GDS: every shape of a port's net that covers the strip from x = 0
to 20 um, on any layer from li to met5, found through the labels and the via stack (a via3 on a
MIM top plate does not join the met3 under it). Shapes of one net are taken in parallel, and the
resistance comes from Magic's sheet resistances (met1 and met2 0.125 ohm/sq, met3 and met4
0.047, met5 0.029, li 12.8), because the extraction is capacitance only. Row benches import the
same reading (`from floorplan import bands`) to build their line models.

`signoff sim signoff/column.toml floorplan --corner tt` reads, on the strip with the met4 ramp
band and the met5 grid:

| Net | Full-width shapes | Per strip (ohm) | Over the row (ohm) |
|---|---|---|---|
| ramp | met4 2.2 um | 0.427 | 547 |
| vdd | met2 0.8 um, met5 4 um | 0.139 | 177 |
| vss | met2 0.8 and 1.2 um (comparator), met2 1.2 um (sink), met5 4 um | 0.122 | 157 |
| vssa | met2 0.8 um, met4 0.5 and 0.5 um, met5 4 um, met2 0.3 um (sink) | 0.119 | 152 |
| az, pd, vtail, vtailc | met2 0.4 um each | 6.25 | 8000 |
| vbias, vcasc | met2 0.6 um each (sink) | 4.17 | 5333 |

The ramp_band row (at most 600 ohm) is met. The met5 straps of vss and vdd cross the second
stage and the vssa strap the first stage's tail rows, each tapped onto its own met4 line in
every strip, and none crosses the capacitor array.

The column sink's sources return on vssa through a met2 track above its bottom band and a met3
riser at x = 10 um that meets the comparator's vssa stub, while its taps hold the substrate
(the devices' bodies) on the vss band. The row bench (`row_trip`) builds its grid ladder from
these per-strip figures.
