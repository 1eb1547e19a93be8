# Comparator layout

`layout/comparator.tcl` draws the comparator of `spice/comparator.spice` (both stages, the
control buffers, Cpix, Cramp, Chold, the band-limiting capacitor on the first stage's output
and the second stage's held capacitor) in Magic. Every
transistor and capacitor is a cell of the PDK's own generators, placed one instance per
device, and the script draws the wells, taps and wiring itself. `make layout` writes
`build/layout/comparator.gds`, and `make layout-png` renders `doc/comparator.png` from it with
KLayout.

![Drawn comparator](../doc/comparator.png)

The cell is 31.0 um wide and 91.1 um tall. The capacitor array takes the top 46 um and the
transistors the bottom 45 um.

## Capacitor array

All twelve capacitors are 50 fF units (cap_mim_m3_1, W = L = 5), each its own instance, in an
array of four columns and seven rows. The outer columns and the bottom row are dummies, and
the band-limiting units close the ring at the top.

| Row | West | Sum column | Hold column | East |
|---|---|---|---|---|
| 0 | dummy, vss | band limit | band limit | dummy, vssa |
| 1 | dummy, vss | held gate | held gate | dummy, vssa |
| 2 | dummy, vss | Cramp | Chold | dummy, vssa |
| 3 | dummy, vss | Cpix | Chold | dummy, vssa |
| 4 | dummy, vss | Cpix | Chold | dummy, vssa |
| 5 | dummy, vss | Cramp | Chold | dummy, vssa |
| 6 | dummy, vss | dummy, sum | dummy, hold | dummy, vssa |

- Cpix and Cramp share one centroid in the sum column (R P P R), and Chold sits beside them on
  the same rows.
- Top plates are on sum, hold, first and the held gate. Bottom plates of one net are joined
  in met3. The dummies' two plates are shorted, so LVS drops them.
- first leaves over the top of the array and comes down the east lane in met4, and the band
  limit's vdd comes down in met5 over the west dummies.
- The two Cramp units are joined in met5 over the west dummies. Over the lane beside the sum
  plates the link adds 0.56 fF from ramp to sum that Cpix does not see, a 0.5% error in the
  coupling ratio. As drawn, col to sum and ramp to sum extract at 6.04 fF each.
- The MIM spacing to unrelated met3 (1.34 um) sets the pitch at 6.54 um between units and
  8.0 um across a bottom-plate contact, so the array alone is 31 um wide.

## Transistors

The six rows are listed from the array down. The first stage's NMOS sit in a p-well (vssa)
inside a deep n-well, whose n-well ring is widened over rows 4 and 5 for every PMOS. Row 6
is on the substrate (vss).

| Row | Devices | Well |
|---|---|---|
| 1 | input pair (M1 and M2 in two halves each, A B B A, between dummies) and the NMOS halves of both T-switches | p-well, vssa |
| 2 | tail cascodes M5, M7, M9 and the replica's M25 (two fingers each) between dummies | p-well, vssa |
| 3 | tail sources M6, M8, M10 and the replica's M26 between dummies, and M22 | p-well, vssa |
| 4 | mirror (M3 and M4 in two halves each, A B B A, between dummies) and the PMOS halves of both T-switches | n-well, vdd |
| 5 | control buffers' PMOS, second stage's PMOS (with the replica M12), M21, M23, M24 | n-well, vdd |
| 6 | control buffers' NMOS, second stage's NMOS (with the replica diode M13) | substrate, vss |

- The fb side (M11 to M15) and the hold side (M16 to M20) of the T-switches mirror each other
  about the pair's axis, and sum and hold come down the array in mirrored met4 spines onto
  tracks of equal length over the pair.
- Halves and fingers are parallel copies of the schematic's devices, and LVS merges them, so
  no schematic changed.
- Met1 runs vertically from the devices, met2 horizontally in the channels between rows, and
  met3 vertically over the rows. Met4 carries the spines from the array, and met5 only the
  Cramp link and the band limit's vdd.

## Ports

| Port | Layer | Place |
|---|---|---|
| col | met4 | bottom-plate contact of the upper Cpix unit |
| ramp | met5 | the Cramp link over the west dummies |
| sum | met4 | sum spine below the array |
| fb | met3 | trunk at x = 2.3 um |
| out | met3 | trunk at x = 16.5 um, row 6 |
| az, pd | met1 | gate line of the first control inverter of each |
| vtail, vtailc | met2 | east edge |
| vdd | met2 | track between rows 4 and 5 |
| vss | met1 | bottom rail |
| vssa | met3 | trunk at the east edge, down from the east dummies |

## Results

`signoff run signoff/comparator.toml`, run on 2026-12-22, gave SIGNOFF PASS with
comparator.area_um2 = 2824. DRC found no error in KLayout's deck or Magic's, LVS matched, and
LVS caught the planted fault (`tests/faults/no_deep_nwell.patch`) as vss and vssa shorted
through the substrate. Its start-up row, on the comparator alone, read 335.1 ns at tt,
371.8 ns at ss_cold and 293.2 ns at ff_hot (at most 1000 ns).

The column benches were run on 2026-12-22, one bench at one corner, with
`signoff sim signoff/column.toml BENCH --corner CORNER`. The comparator is extracted and the
other blocks are schematics.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion | code (LSB) | 400 | 400 | 399 |
| conversion | power_uw | 44.2 | 37.6 | 52.4 |
| small_step | error_lsb | | | -0.04 |
| stability | phase_margin_deg | 96.1 | 96.3 | 97.0 |
| startup | settle_ns | 335.1 | 371.8 | 293.2 |

The area is 2.4 times the architecture's 20 um by 60 um. Most of the excess is the dummy ring
(16 of the array's 28 units) at the pitch that the MIM spacing sets.

The noise bench gave no figure on the extracted comparator, since `benches/noise.sp` probes
`xsecond.held` and `xsecond.amp` by their hierarchical names. With the flat names
(`xsecond_held`, `xsecond_amp`) in a copy of the deck it read 0.352 LSB at tt.

Not run on the extracted comparator: the whole `signoff run signoff/column.toml`, the offset,
powerdown and wake benches, noise at ss_cold and ff_hot, and the crossings.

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

`layout/column_source_tile.tcl` places three strips side by side at the 20 um pitch
(`build/layout/column_source_tile.gds`, 60 um by 17.4 um), and the sink's configuration checks
it with both DRC decks and LVS against `spice/column_source_tile.spice`, three sinks on shared
vbias, vcasc and vss with a col each. Each band is labelled once, in the middle strip, so LVS
matches only if the bands join across both edges. The tile passes both. With the strips drawn at
a 20.4 um pitch instead, LVS fails with 14 nets in the layout against 9 in the schematic.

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
