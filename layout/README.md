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
