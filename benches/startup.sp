Start-up of the self-biased second stage in autozero, from an empty and from a full hold capacitor
.include spice/comparator.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vvss vss 0 0
vvssa vssa 0 0

* ONE COMPARATOR WITH ITS BIAS GENERATOR AND BENCH REFERENCE
* Two copies run side by side, one started from each extreme of the held gate.
.subckt startup_copy az pd out vdd vdd5 vss vssa
iref ref_gate 0 1u
xref_in ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xref_out ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cw_ibias ibias 0 50f
xbias ibias pd vbias vcasc vtail vtailc vdd vdd5 vss bias_generator
cw_vbias vbias vss 30f
cw_vcasc vcasc vss 30f
cw_vtail vtail vss 30f
cw_vtailc vtailc vss 30f
* The selected pixel drives the column line with about 10 kohm; the ramp comes through 1 kohm.
vcol col_source 0 3.5
rcol col_source col 10k
ccolumn_line col 0 1.5p
vramp ramp_source 0 0.3
rramp ramp_source ramp 1k
xcomparator col ramp out az pd vtail vtailc vdd vss vssa comparator
* the logic's comparator input
ccomp out 0 5f
.ends startup_copy

* CONTROLS: POWERED UP, AUTOZERO CLOSED FROM THE START
vaz az_source 0 {vdd}
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

xempty az pd out_empty vdd vdd5 vss vssa startup_copy
xfull az pd out_full vdd vdd5 vss vssa startup_copy
.ic v(xempty.xcomparator.xsecond.held)=0 v(xempty.xcomparator.hold)=0
.ic v(xfull.xcomparator.xsecond.held)={vdd} v(xfull.xcomparator.hold)={vdd}

.control
tran 1n 4u
* Settled means within 2 mV of the level at 4 us, for the held gate and for the first stage's
* output, which the second stage's input device copies; the larger of the two errors counts.
meas tran empty_held_end find v(xempty.xcomparator.xsecond.held) at=4u
meas tran empty_first_end find v(xempty.xcomparator.first) at=4u
meas tran full_held_end find v(xfull.xcomparator.xsecond.held) at=4u
meas tran full_first_end find v(xfull.xcomparator.first) at=4u
let empty_held_error = abs(v(xempty.xcomparator.xsecond.held) - empty_held_end)
let empty_first_error = abs(v(xempty.xcomparator.first) - empty_first_end)
let empty_error = (empty_held_error + empty_first_error + abs(empty_held_error - empty_first_error))/2
let full_held_error = abs(v(xfull.xcomparator.xsecond.held) - full_held_end)
let full_first_error = abs(v(xfull.xcomparator.first) - full_first_end)
let full_error = (full_held_error + full_first_error + abs(full_held_error - full_first_error))/2
meas tran empty_settle when empty_error=2m cross=last
meas tran full_settle when full_error=2m cross=last
let empty_settle_ns = empty_settle*1e9
let full_settle_ns = full_settle*1e9
let settle_ns = (empty_settle_ns + full_settle_ns + abs(empty_settle_ns - full_settle_ns))/2
print empty_settle_ns full_settle_ns
print settle_ns
.endc
.end
