Step of sum against hold when autozero releases, on the comparator with fb joined to sum
.include spice/comparator.spice

* SUPPLIES, REFERENCE AND BIAS GENERATOR, as in the other comparator benches
vvdd vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vvss vss 0 0
vvssa vssa 0 0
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

* CONTROLS
* Autozero from power-up, released at 2 us with the logic's 1 ns edge.
vaz az_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* COLUMN LINE AND RAMP AT THEIR AUTOZERO LEVELS
vcol col_source 0 3.5
rcol col_source col 10k
ccolumn_line col 0 1.5p
vramp ramp_source 0 0.3
rramp ramp_source ramp 1k

* COMPARATOR, fb joined to sum as at the column level
xcomparator col ramp sum sum out az pd vtail vtailc vdd vss vssa comparator
ccomp out 0 5f

.control
tran 1n 2.6u
* The step is read 10 ns before az starts to fall and 500 ns after, when the switches'
* charge has settled on both capacitors.
meas tran sum_before find v(sum) at=1.99u
meas tran hold_before find v(xcomparator.hold) at=1.99u
meas tran sum_after find v(sum) at=2.5u
meas tran hold_after find v(xcomparator.hold) at=2.5u
let release_step_mv = abs((sum_after - hold_after) - (sum_before - hold_before))*1000
print release_step_mv
.endc
.end
