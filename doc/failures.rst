Design failures
===============

Each entry is a failure met while designing the column, with its cause and the fix.

Counter window one cycle long
-----------------------------

The first counter registered en on the rising edge and comp apart from it, so its count window
ran one cycle past en. The comparator returns high as soon as the ramp stops at the start of the
hold step, and that return was counted, so d read one or two codes high. en is now folded into
every comp sample, and the window lines up with ramp_run.

Parity lost with a free-running clock
-------------------------------------

Starting the up count on a rising or a falling edge by the held LSB, as read from Um et al.
(Fig. 7), still lost a code on every even reset count, because our clock runs freely and the
window opens with the ramp. The counter now applies every sample of a count one edge later when
the held parity does not suit the next edge, so no sample is dropped.

Code cleared before it was read in back-to-back rows
----------------------------------------------------

With start held high, the next row's reset step clears the counter two cycles after the signal
count ends. The wake run's first row converted a 400 mV step correctly (the trips were 400.5 codes
apart) but its code read 0, because d was the counter itself. The column logic now copies the
count into an output register on the first edge after ready rises and holds it until the next
row ends, so a row's code is read out while the next row converts.

Noise run stopped on a row-driver pull-down
-------------------------------------------

The first noise run failed on a negative term from the row driver's reset-gate pull-down, a
fully-on nfet_g5v0d10v5. The post script knew only the pixel's select device. In a count the
transfer-gate and select-gate pull-downs are fully on as well; their terms are now replaced by
4kT times their measured on-resistance, taken at the column. The reset-gate pull-down is on only
because the .noise operating point holds the floating diffusion in reset, so, like the reset
device, it counts as sampled and removed by CDS.

Held gate drifting at 125 C
---------------------------

At ff_hot the first whole column read 409 for a 400 mV step. The second stage's held gate sat
behind a single lvt switch whose other side is amp, which swings rail to rail in every count.
At 125 C the off switch leaked enough to move the held gate by some 150 mV between the trips,
and the second stage's switching point moved with it. The held gate now sits behind a T-switch.
Its middle node is tied to a replica of the held level (a copy of the input device with its gate
at the quiet level, into a diode copy of the load) by an nfet driven from tie, which rises one
inverter after az_buffered falls, so the tie closes only once both halves are off.

T-switch middle nodes following the pair
----------------------------------------

The middle nodes of the T-switches on sum and hold were tied to the first stage's mirror node,
which moves about 100 mV whenever the pair is steered, so the off halves on hold saw that much
and hold drooped. A replica of the mirror diode, fed by one tail unit at the same current
density, now gives the quiet level that the middle nodes are tied to. It sits at the autozero
level through both counts.

Tie switches too weak at the autozero level
-------------------------------------------

The first try kept the nfet ties and moved them to the quiet level. At about 1.5 V with their
body on vssa they were nearly off, the pfet half of the output switch leaked the middle node up
to 1.86 V, and sum leaked after it: the conversion at ff_hot read 108. The first stage's ties
are now pfets gated by az, which turn on as the nfet halves turn off. A first tie of the held
gate's middle node to the quiet level (1.5 V, against 0.6 V on the held gate) left the held
side of the switch with 0.9 V across it, and the held gate still drifted.

Held gate's tie loading the tail bias line
------------------------------------------

The next try tied the held gate's middle node to vtail, which sits near the held level. The
wake run at ff_hot then showed every bias line moving to a new level when the first row was
selected (vtail from 0.506 V to 0.477 V, vbias by 72 mV). With amp high and az low, the off
pfet half on the amp side leaked tens of nA from vdd into vtail through the tie, and every
column of an array would add its own share. The tie now goes to a local replica of the held
level, which sinks that leakage inside the column.

Noise run on an undefined operating point
-----------------------------------------

Once the T-switches held their nodes well, the .noise operating point put sum and hold at
0.29 V, where only gmin defines a floating node. The pair was off and the estimate read
0.99 LSB at ff_hot. The noise bench now runs the autozero first, reads the levels of sum, hold
and the held gate, and holds each node at its level through a large inductor for the .noise run.

Noise over the limit at ff_hot
------------------------------

With the operating point corrected the estimate read 0.69 LSB at ff_hot, with 0.29 LSB from
each input device and 0.40 LSB of photodiode kT/C. Two 50 fF units on the first stage's output
narrow the comparator's noise bandwidth, and the estimate reads 0.52 LSB at ff_hot. The added
delay is the same in both counts.

Ramp link coupling onto sum
---------------------------

The first drawing ran the link between the two Cramp units in met5 over the lane beside the
sum plates. Extraction gave 0.56 fF more from ramp to sum than from col to sum, about 2 LSB at
code 400, because the transfer is set by the ratio of the two couplings. The link now runs over
the west dummy column, and both couplings extract at 6.04 fF. Moving the Cramp pad onto the
contact strip to make room for a vdd line brought back 0.07 fF of the mismatch, so vdd comes down
in met5 instead.

Layout rule misses in the first drawing
---------------------------------------

Both DRC decks stopped the first drawings on a via pad 0.375 um from a dummy capacitor's top
plate (met4 wide spacing, 0.4 um), on the gaps between separate met1 fingers that shorted the
dummies (met1 spacing), on via2 and via3 stacks whose met3 landing was under the minimum area,
and on gate stubs of two-finger devices that came within 0.075 um of the source strip. The pad
moved 0.1 um, one met1 plate now shorts each dummy, the landings grew, and the stubs start at the
contact edge.

Kit photodiode leaking at 125 C
-------------------------------

The bench photodiode was the kit's n-well diode, whose model leaks about 1 nA at 125 C. At ff_hot
a dark row was not dark (the wake run's dark row read 427 after a 400 mV row), and the leak
inflated the pixel gain that the noise bench measures, and with it the kT/C terms. The bench
photodiode is now a 30 fF MIM capacitor that the light pulse discharges, as a pinned photodiode
holds its charge. The dark row after a 400 mV row now reads 19 at tt and 25 at ff_hot.

Dark step of the threshold-limited transfer
-------------------------------------------

With the charge-source photodiode the conversion bench prints a dark step of 14 to 24 mV. The
shutter's transfer pulse leaves the photodiode still draining weakly through the transfer gate,
and the read's transfer pulse lifts it further, so the floating diffusion falls with no light.
It is most of the wake run's lag figure too. It is printed (dark_mv) and not yet reduced; a longer
shutter transfer pulse shortens it only with the logarithm of its length.

Chattering comparator counted twice
-----------------------------------

A comparator that crosses its trip, falls back for an edge or two and trips again was counted
again on its way back up. The logic bench found this on the counter driven directly: comp high
for 3 edges, low for 1 and high for 3 more read 5 (6 with a 2-edge dip), because a low sample in
the middle of a count moved the later samples onto the other edge type. Transient simulation
carries no noise, so the column benches never showed it. The counter now ends a count at the
first edge that sees comp low, one flag for each clock edge, cleared when the count window
closes, and the logic bench converts such chatter in both directions and both parities.

Floating ramp in the model's pixel decks
----------------------------------------

The first column-drift bench of the model left the ramp input open. It drifted and pulled the
column through Cramp and Cpix, so the drift read 0.33 mV/us at tt where the conversion shows
about 0.08. The ramp is now held at its 0.3 V idle level through the ramp generator's 1 kohm.

Varactor model out of range on the first Newton step
----------------------------------------------------

With Cpix drawn as the kit's varactor, ngspice printed "out of range for cosh" on its first
Newton step. It recovered, but the model bench counts any ngspice error as a failed run, so the
planted fault would have been a crash and not a catch. The model's decks use
``.options noopiter`` (gmin stepping first), and the pixel's DC sweep runs without the
comparator.

Model's reset trip one code early
---------------------------------

The model's comparator runs switched az and the arm step with 0.5 ns edges, where the logic's
bridges give 0.2 ns. Part of the arm step then reached sum before the switches had opened, and
the model read 401 at ss_cold against 400 on transistors. The model's decks now use 0.2 ns
edges.

Column drift on the wrong trip
------------------------------

The model first added the net drift of the two counted windows to the signal trip alone. The
sum was right, but it put the quantization of each count on the wrong phase, and the model read
400 at ff_hot against 399 on transistors. Each window's drift now goes onto its own trip.

Model's signal count too short for a varactor
---------------------------------------------

Under the planted Cpix varactor fault at ff_hot the coupling ratio is about 1.6, and the
model's comparator runs, sized for a ratio near 1, ended before sum tripped. The runs now allow
a ratio of up to 2.

Planted faults against files since redrawn
------------------------------------------

The first whole run after the leaf schematics were redrawn and the counter gained its trip
latch could not plant two faults: the power-down fault's patch named the old bias generator
schematic, and the counter fault's patch the old counter, so both patches failed to apply and
signoff counted them as errors. Both patches were made again against the current files, and
each was checked on a patched copy (powerdown at ff_hot reads 1023 nA, the logic bench 589
failures) before the next whole run.

Sink current off by 16% at ff_hot
---------------------------------

The sink's own bench read 4.13 to 4.28 uA at tt, 3.88 to 4.02 uA at ss_cold and 4.48 to 4.62 uA
at ff_hot over a column line of 1.8 to 4.6 V, against 4 uA within 5%. The sink matched its
replica in the bias generator to 0.2%, so the error came from the replica's feed. Its 0.5 uA copy
of the reference (W 4.4 against the 1 uA diode's W 8) moved from -1.7% at tt to +4.3% at ff_hot,
and the two PMOS units that doubled it sat at 3.8 to 4.4 V against their diode's 1.0 to 1.2 V,
which added another 4 to 5%. The copy is now the diode's own size at 1 uA, the PMOS mirror is
one unit each way at 1 uA, and a cascode diode stacked on the PMOS diode biases a cascode on its
output, so the output works at the diode's Vds. On the extracted sink the bench now reads 3.99
to 4.17 uA over the three corners. The feed draws 0.5 uA more from vdd5, and the conversion's
active power at tt rose from 44.2 to 46.0 uW.

The first version of this fix kept two PMOS units each way and gave the cascodes the mirror's
size (W 2, L 4). Their gate charge on the PMOS gates slowed the branch's settling after
power-down, and powerdown at ff_hot read 22.6 nA against 22.2 nA before. With one pair and
cascodes of W 2, L 1 the gates hold less charge than the old mirror's, and it reads 20.6 nA.

Coupling ratio from an .ac run
------------------------------

The offset bench first measured the coupling ratio with two .ac runs after its transient. The
second analysis voided the run, because the logic's co-simulation (Icarus through d_cosim)
can't be started a second time in one ngspice process ("This VVP simulation has already run and
can not be reused", then mismatched port counts). The ratio is now read inside the transient, by
a 50 MHz probe current on the ramp and then on the column line during the wake.

Coupling ratio read in power-down
---------------------------------

Steps on the ramp and the column line while the column was powered down gave a ratio that
moved by 0.3% with the windows it was read in, and a 50 MHz probe there read 0.2% above the
ratio of trip-point shift to column step. With the first stage off, the floating nodes around
sum relax after each step. Read with the comparator biased, the probe agrees with the
trip-point ratio within 1e-4 (0.99997 against 0.99997 on the nominal sample, 0.99958 against
0.99950 on mismatch sample 7).

Offset ruled by two samples
---------------------------

Before the probes were added, the 30-sample sigma of the offset was 0.161 mV, almost all of it
from samples 2 and 6, whose column line settled about 0.6 mV lower after the transfer (17.580
and 17.535 mV against 18.12 to 18.24 mV for the others). With the probes in the wake, over a
microsecond before the floating diffusion is reset, both read like the rest, so the two values
were numerical: the transfer ends in subthreshold, and the column line's 3.66 V allows 0.37 mV
at reltol 1e-4. With the probes no sample falls off at 1e-4, 2e-5 or 1e-5, and the three runs
agree sample by sample within 0.006 mV rms, so the bench keeps the project's 1e-4 (2e-5 took
a third more time). A lone sample far from the rest in this bench should be rerun at a tighter
reltol before it is believed.

Deep n-well at the strip's side edges
-------------------------------------

A deep n-well that runs to both side edges merges with the neighbour's in a row of strips, but
Magic's full rules check its n-well ring on the strip alone and flag both edges (nwell.5a, the
ring must reach 0.4 um outside the deep n-well). The deep n-well now stays 3.2 um inside each
edge. That leaves a p-well 11.5 um wide, so the input pair, the tail cascodes and the tail
sources take two rows each.

az_bar and az_buffered shorted in met3
--------------------------------------

In the first drawing of the strip the trunk that takes az_bar up to the T-switches' PMOS ran
0.3 um beside the control buffer's az_buffered trunk, and az_buffered's via pad reached into
it. Magic merged the two as one met3 shape, so DRC was clean and LVS found az_bar and
az_buffered as one net. The two trunks now turn off their buffers' drain track at 4.605 and
6.005 um, 0.3 um clear of every neighbour.

Ramp to hold read sum's move
----------------------------

The first ramp-to-hold bench held the comparator away from its trip and subtracted a run with
a flat ramp, and read 0.84 mV at tt against 0.005 mV on the schematic. The ramp's own stray
onto hold was 0.048 fF, but sum and hold were 1.12 fF apart, so the 172 mV that the ramp puts
on sum moved hold as well. That part is shared by the two counts of a conversion and cancels.
Mirrored az_buffered trunks outside the p-well and vssa strips between the array's sum and
hold rows brought sum to hold down to 0.42 fF and the ramp's stray to 0.018 fF, and the bench
now holds sum still with a kit capacitor of Cramp's size driven by an inverted ramp, so it
reads the ramp's stray alone (0.038 mV at tt).

Noise above the first drawing's at ff_hot
-----------------------------------------

The first extraction of the strip read 0.467 LSB at ff_hot, against 0.444 LSB for the first
drawing. The strip puts 28 fF of wiring on sum (21 fF before) and only 25 fF on first (34 fF
before, when first ran over the array), so the coupling ratio is lower and the comparator's
noise bandwidth wider. The noise gain also fell from 17.3 to 14.3, because first no longer
couples 0.78 fF onto hold, a positive feedback that the review asked to remove. Four attempts
followed, each run with `signoff sim signoff/column.toml noise --corner ff_hot`:

- The trunks that joined sum and hold between the two pair rows ran 0.9 um from first's
  trunk. The sum and hold spines now land on both rows' gate tracks, which took first to sum
  from 0.78 to 0.44 fF. The run read 0.4644 LSB.
- first now crosses the pair's gate tracks in met4 over a vssa patch, and the vssa line beside
  the sum spine moved from 1.0 to 2.1 um away. The run read 0.4635 LSB.
- The band-limiting units now have vdd on their top plates and first on their bottom plates,
  whose plate capacitance adds 3 fF to first. The run read 0.4613 LSB.
- A vssa sheet in met2 under those bottom plates shields first from az and pd and brings
  first's wiring to 33 fF, as much as the first drawing's route over the array gave. The run
  read 0.4589 LSB.

The remaining first-to-sum coupling (0.39 fF) is mostly inside the pair's generator cells, and
most of sum's wiring is the vssa shielding that keeps hold and the ramp off it. The row is met
(at most 0.6 LSB) but stays 0.015 LSB above the first drawing's figure.

Three further attempts, on the bias generator with the 1 uA feed, where the strip read
0.356, 0.297 and 0.450 LSB at tt, ss_cold and ff_hot and codes of 401 at tt and ss_cold. Each noise
figure is from `signoff sim signoff/column.toml noise --corner CORNER`, each code from the
conversion bench at the same corner.

- A third 50 fF band-limiting unit on first, in a unit row stretched in above the small
  capacitors, read 0.342, 0.285 and 0.430 LSB. The codes read 400, 403 and 399. The ramp's rise
  between the trips stayed at 400.46 mV at tt and 399.73 mV at ff_hot but went from 401.06 to
  403.00 mV at ss_cold. With 183 fF on first, the first stage lags a ramp by about 300 ns at
  ss_cold. The reset count's ramp crosses balance only 340 ns after it starts, before first
  has caught up with it, while the signal count has tracked for microseconds, so the reset
  trip's delay was 39 ns shorter than the signal trip's (312 against 351 ns). A whole unit is
  too much.
- A trim capacitor of W = L = 3 um (about 19 fF) in its place read 0.3496, 0.2911 and 0.4405
  LSB and codes of 400, 402 and 399 (rise 400.46, 401.74 and 399.74 mV).
- The couplings in the extraction were balanced already (col 5.590 fF and ramp 5.546 fF onto
  sum, col nothing onto hold, ramp 0.018 fF onto hold, neither col nor ramp onto first or the
  held gate). The rise above 400 mV is the column line's own fall between the trips (400.17 to
  400.38 mV against a settled step of 400.00 mV), the 0.04 fF imbalance (0.17 mV) and, at
  ss_cold, the first stage's lag. sum's met4 stub below cramp_b, widened east to 16.8 um, puts
  the ramp's stray 0.07 fF above the column's (5.663 against 5.590 fF), which takes 0.4 mV off
  the rise at every corner. The rise then read 400.02, 401.39 and 399.24 mV, and the codes 400,
  401 and 399.

The ramp's rise spreads 2.15 mV between ss_cold and ff_hot, so a ratio that took ss_cold's rise
under 401 mV would take ff_hot's under 399 mV, below the first drawing's code of 399. The ss_cold code stays at
401 until the first stage's lag at ss_cold is shorter. The lower rise also costs ff_hot a code
on the small step, which reads -1.03 LSB (99 for 100.03 mV) against -0.03 on the strip with
the bias generator before the 1 uA feed, and -1.02 on the first drawing.

Varactor fault left beside the strip
------------------------------------

The band-limiting trim is made room for by stretching everything above the small capacitors
up by 6 um. The first stretch selected only the strip's own 20 um, so the Cpix varactor
fault's two varactors, which are drawn beside the array past the east edge, stayed where they
were while the array moved. The model bench on the patched copy then stopped on a missing hold
vector instead of reading the fault. The stretch now selects past both side edges, and the
fault reads inl = 13.04 LSB at tt again.

Arm step through the autozero switches
--------------------------------------

The sequencer lowered az and armed the ramp on the same clock edge. The comparator's control
buffers and the strip's longer, shielded az_buffered trunks open the autozero switches several
nanoseconds after the edge at ss_cold, and the part of the 64 mV arm step that arrived before
then was absorbed by the closed loop. On the strip the model bench read an injection of
-28.2 mV at ss_cold (-8.0 mV on the first drawing), so the reset count reached balance only
about 340 ns after it started, before the first stage had recovered from the arm step. The reset
trip's delay was then 10 ns shorter than the signal trip's (268.6 against 279.0 ns), the model's
INL read 0.543 LSB at ss_cold (0.052 on the first drawing) and it disagreed with the
transistors by 1 LSB. The sequencer now opens the switches a cycle (20 ns) before the ramp steps
down, and the model's comparator runs do the same. With `signoff sim signoff/column.toml model
--corner ss_cold` the injection then read -4.2 mV, the two delays 279.0 and 279.0 ns and the
INL 0.055 LSB.

Dummies and surroundings not read
---------------------------------

The floorplan bench found the matched units by their instance names and compared only each
unit's own cell. With dummy_pair_ae or dummy_mirror_w deleted every figure stayed 0, and metal
drawn beside one unit in the comparator's own cell was not seen. The bench now stops when any of
the twelve named dummies is missing, and compares every drawn layer of the flattened comparator
within 2 um of each unit's body, read in the unit's own frame. On the drawing, 3 of the 4 pair
halves and 3 of the 4 Cpix and Cramp units differ from each other (GDS heights below).

In the input pair:

- m1a and m2a, mirror images about x = 10 um, reach tracks at different heights: their drains
  at y = 67.5 (first) and 66.5 um (mirror), their gates at 70.85 (sum) and 71.85 um (hold).
  In row b, m1b's drain and gate reach 65.0 and 61.75 um, and m2b's 66.0 and 60.75 um.
- The tail trunk (met3 at x = 9.0 um) and the quiet line (met4 at x = 11.5 um) run over the
  pair with no mirror image at 11.0 and 8.5 um.
- first's met4 crossing and its met3 patch at x = 7.5 um (y = 59.75 to 63.0 um) lie beside m2b,
  and nothing lies at 12.5 um beside m1b.
- Row a has the vssa tap strip at y = 71.35 um beyond its gate contacts. Row b is turned over
  and has only the met2 shields on that side.

In Cpix and Cramp:

- The top row (cramp_a, cpix_a) has Chold's plates below it and col's met1 line at
  y = 137.9 um above it. The bottom row (cpix_b, cramp_b) has Chold's plates above it and sum's
  met2 line at y = 110.0 um below it. Both rows are flipped only east to west, so they can't
  match.
- In the top row, col's met1 line runs from x = 1.0 to 18.4 um with vias at 1.1 and 18.28 um,
  col enters in met3 at x = 3.0 um with nothing at 17.0 um, ramp drops in met3 at x = 1.72 and
  18.9 um, and the vssa shields' tie (met2 at x = 7.98 um) passes cramp_a with nothing at
  12.02 um.
- The vss riser (met2 at x = 17.6 um, y = 109.8 to 137.9 um) passes cpix_a and cramp_b, with
  nothing at 2.4 um.
- Below the bottom row, sum's met2 line ends at x = 3.3 and 16.7 um, its stacks sit at 3.3 and
  13.3 um, its met4 drops are 0.6 um wide at 3.3 um and 0.5 um wide at 13.3 um with the stub
  widened east to 16.8 um, and Chold's met3 tail (x = 7.5 to 12.0 um) with its via3 at 8.0 um
  and the vss riser's via stack and met4 jog at 17.6 um have no mirror image.

The array was redrawn (next entry). The pair_surroundings row stays pending (the entry after).

Capacitor array redrawn for equal surroundings
----------------------------------------------

The bottom row is now the top row turned over north to south (cpix_b at 180 degrees, cramp_b
flipped), so the array is symmetric about the hold bar and about x = 10 um. Every Cpix and
Cramp unit has its bottom-plate via2 at x = 1.72 or 18.28 um with a met2 stub leaving away from
the hold bar, and a met4 stub from its top plate at x = 5.0 or 15.0 um, also away from the hold
bar. sum's rows are joined in met2 above and below the array and down the middle under a vssa
met3 strip that shields it from the hold lane. col and the vssa tie run down the west edge (met2
and met4), ramp and the vss riser down the east edge (met1 and met3), each more than 2 um from
every unit's plate. Each layer is used at one edge only, so a neighbour's lines keep their
spacing. The array moved up 0.8 um to clear the ends of the vssa and vss met4 lines, and the top
edge moved up 2.4 um with its bands in the same order, so the comparator is 145.5 um tall in the
GDS (143.1 before).

Two failures were met on the way:

- The vss riser was first drawn 0.27 um wide at x = 19.68 um. DRC failed met3.1 and met3.3d,
  because metal 3 needs 0.4 um from the unit plates, which are wider than 3 um. It is now
  0.3 um wide from x = 19.7 um to the edge.
- Without the vssa met4 lines beside the hold lane, the extracted sum to hold coupling rose
  from 0.525 to 0.753 fF. The lines at x = 8.52 and 11.0 um now run past the bottom row and,
  as their image, past the top row, and the coupling reads 0.382 fF.

With `signoff extract signoff/comparator.toml`, the wiring capacitances read:

| Net pair or net | Before (fF) | After (fF) |
|---|---|---|
| ramp to sum | 5.636 | 5.669 |
| col to sum | 5.565 | 5.642 |
| ramp to sum less col to sum | 0.071 | 0.027 |
| sum to hold | 0.525 | 0.389 |
| sum, all wiring | 29.12 | 30.53 |
| hold, all wiring | 38.90 | 38.16 |

The after column includes pair row a's rework. The code at 400 mV is unchanged (400, 400 and
399 at tt, ss_cold and ff_hot).

Pair surroundings out of reach at the present row spacing
---------------------------------------------------------

Row a's surroundings are now symmetric about x = 10 um. Its drains (first and mirror) and its
gates (sum and hold) reach tracks at one height, split at the axis. The tail riser is on the
axis, and a stub of quiet at x = 8.5 um stands for the image of quiet's line at 11.5 um. m1a and
m2a then match, and 2 of the 4 halves differ.

Row b can't be made the image of row a with the rows as placed. The windows of the two rows
overlap between them (y = 66.0 to 66.5 um in the GDS), so the whole block from x = 6.45 to
13.55 um and y = 60.5 to 72.0 um would have to be symmetric in both axes. In that block, a via
at a drain track in one row forces one at the same place in the other. first joins m1a (west,
row a) to m1b (east, row b), and mirror joins m2a (east) to m2b (west), so a via pattern that is
symmetric in both axes shorts first to mirror. Each crossing of first, mirror, sum and hold from
one half to the other must therefore lie outside the block. There is no room for it beside the
block. West of x = 6.45 um, the vssa met4 line at x = 6.0 um and its stacks on the shield
tracks, and sum's met4 line at 3.3 um, leave no place for a first riser that is not within
0.5 um of sum.

A crossing band between the rows, clear of both windows, needs about 2 um more between them.
The crossings of sum and hold below row b need about 2 um more below it. That is about 4 um for
the pair, which moves the cascode and tail rows (and the stacks on the vssa line at x = 6.0 um)
up with it.

Ramp band too narrow for a row
------------------------------

The ramp's band is 0.6 um of met2, 4.17 ohm a strip and 5.33 kohm over 1280 strips as the
floorplan bench reads it, against the 600 ohm that the ramp rows assume. It needs at least
2.01 um of met4 or 1.24 um of met5. The ramp_band row stays pending until the band is redrawn.

first coupled onto vssa
-----------------------

The extracted comparator put 12.9 fF of first onto vssa, mostly through the vssa sheet in met2
under the band-limiting units. hold has most of its capacitance to vssa and follows it, so a
row tripping together would kick every hold through the vssa grid. The sheet is now on vdd:
vdd became the top band of the bus band at the bottom edge (vssa moved to vdd's old place), so
the sheet joins it by touching, and its capacitance to first still adds to the band limit.
Measured with `signoff sim signoff/column.toml vssa_coupling --corner tt` after each change:

- The sheet on vdd took first onto vssa from 12.86 to 3.00 fF.
- vssa's met4 feed ran up beside first's trunk at x = 8.7 um and on at x = 6.0 um past the pair.
  It now comes up the east side, in met2 under the held units' vss bottom plates, and ties the
  p-well's lower tracks and the pair's shields through a met3 riser east of the pair. The line
  beside the sum spine starts above first's last track. first then read 1.68 fF. A first try
  in met4 beside the held top plates put 1.04 fF of held onto vssa, and one in met1 put 0.55
  fF of out on it.
- The vssa patch under first's met4 crossing carried 0.20 fF of first and kept only 0.01 fF of
  first off sum, so it was removed.

The total over first, amp, out, held, held_mid, held_ref and tie reads 2.13 fF against the
1 fF row. What is left of first (1.68 fF) is its own wiring in the first stage's p-well, which
is vssa: the pair's drain tracks (0.37 fF for tg(b_first) alone), the trunk across the T row,
and its crossings of ta(vssa) and the pair's shields (0.48 fF). Bringing it under 1 fF needs
first's wiring in the p-well redrawn, which is still open.

Band limit widened on the final timing
--------------------------------------

The third band-limiting unit had been dropped for code 403 at ss_cold while the ramp was
armed on the same edge that ended autozero. With the arm step a cycle later, the band limit was
tried again as four whole units in place of two and the trim, in two unit rows stretched in
above the small capacitors (the strip grows from 141.9 to 147.9 um). With
`signoff sim signoff/column.toml noise --corner CORNER` the noise read 0.333, 0.278 and 0.417
LSB at tt, ss_cold and ff_hot (0.349, 0.291 and 0.440 before), and the conversion bench read
codes of 400, 400 and 399. The start-up bench read 382.3, 433.5 and 332.0 ns.

Column line on the counters' ground
-----------------------------------

The row_trip bench converts a 100, 500 and 900 mV column in a dark row with vdd, vss and vssa
each fed through the drawn grid (metal-2 bands and a 4 um metal-5 grid a net, pads every 128
strips, the column midway) and 2 nH and 0.1 ohm bond wires, the rest of the row standing in as a
dark neighbour's currents scaled by the columns on each ladder node. The counters of the row
draw about 270 mA from vdd into vss while they count, taken from the flow's power report, so vss
at the column sits about 58 mV up until the dark row's reset trip and is back to about 3 mV by
the signal trip of every column that trips later. The column line is still referred to vss
through the floating diffusion's capacitor and the sink and follows it, so the reset trip comes
about 70 codes early while the signal trip does not move. With `signoff sim signoff/column.toml
row_trip` the analog code read 71.25, 68.75 and 67.99 LSB high against ideal grounds at tt,
ss_cold and ff_hot, the 100 mV column the worst and the 900 mV column within 2 LSB of it. The
split runs repeated at tt with the counters' current left out read -0.87 LSB at 100 mV
and -1.49 LSB at 900 mV, the part that the second stages' change of state gives. The fix is the
move of the pixel's and the sink's returns and the tail bias to vssa, with the second stage and
the logic left on vss, and row_trip stays in the pending list until it is made.

Pair rows redrawn as images of each other
-----------------------------------------

Row b is now row a turned over north to south, and the band that the windows left between them
holds every crossing. Row b moved up 1.35 um and row a 4.25 um, and everything above with
row a, so the strip grew from 151.5 to 155.75 um.

- The drains face each other and the sources face the dummies. Each drain leaves its row's
  surroundings in met1 before it meets a track, and the sources of both rows share one met1
  strip each, so first and mirror change sides on met2 tracks in the band.
- Row b's gates leave on split tracks at one height (hold west, sum east), with a vssa track
  above them as the image of row a's, and cross to their own sides on the old tracks above the
  T row. The cascode dummies' taps reach into row a's surroundings, so their image is drawn
  below row b.
- mirror's trunk moved from x = 12.5 to 13.9 um and tail's riser to 14.6 um, east of the pair.

The floorplan bench then read 0 of the 4 pair halves differing.

first on vssa
-------------

The first redraw left 1.49 fF of first on vssa. Probe extractions, with first cut into pieces
that were labelled apart, showed that wire capacitance to the p-well dominates it: about 80 aF
for every um of wire over the well, in any metal, because Magic's fringe term to the substrate
hardly depends on the layer. Moving first to a higher metal alone therefore does not help. The
fixes, in the order tried:

- An n-well band between the pair rows, on vdd through the deep n-well's ring, takes the drain
  tracks and first's crossing off the well. It splits the p-well in two, and both parts have
  their own taps. It lies within the pair's surroundings, so it is drawn symmetric about both
  axes (1.49 to 1.20 fF).
- With the drains beside the vssa dummies, each drain put about 0.2 fF onto a dummy. Turning the
  halves over so that the sources face the dummies took first to 0.72 fF, together with a via
  stack straight onto the T-switch's drain in place of its track across the T row.
- first leaves the T row in met4 at x = 5.8 um over a vdd strip in met3 up to the band. A wider
  strip gained only 0.03 fF, since the rest of that line's share reaches the vssa tracks past
  the strip's edges.

out's share came from its met1 crossing of the vssa band at the bottom edge (0.16 fF of 0.29).
out now passes under the bands from az to vtailc in li, and vss lines lie between out and the
vssa feed (met2 at x = 17.6 um under the held units, met4 at 17.0 um beside out's trunk). With
`signoff sim signoff/column.toml vssa_coupling --corner tt` the total reads 0.908 fF (first
0.691, out 0.129, held_ref 0.058, amp 0.016, held 0.015).

Ramp band's shields too close to the array
------------------------------------------

The first drawing of the met4 ramp band put its lower vssa shield 0.9 um above the top row's
plates. The via stack that ties it to Chold's sheet then sat within the MIM spacing of the
plates (capm.11, capm.2b_a), and the shields' via3 pads reached 0.25 um from the ramp band
(met4.2). The shields are now 0.5 um wide with their vias inside them, and the lower one
starts 1.5 um above the plates.

vss strap's tap on the vssa riser
---------------------------------

The met5 vss strap was first tapped onto the vss met4 line at x = 18.65 um with a via4 pad
1.18 um wide. Once vssa came up the east side in met4 at x = 17.9 um, that pad overlapped it,
and LVS reported vss and vssa shorted. The tap now sits east of the vss line at x = 18.99 um,
0.3 um clear of the riser.
