Step of sum against hold when autozero releases, on the comparator with fb joined to sum
.include spice/comparator.spice

* SUPPLIES, REFERENCE AND BIAS GENERATOR
.include benches/comparator_bias.spice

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
