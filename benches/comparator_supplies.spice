* Surroundings of the comparator benches: supplies, the bench reference, the bias generator,
* the control inputs for autozero and the column line and ramp at their autozero levels.
.include benches/comparator_bias.spice

* CONTROLS: AUTOZERO CLOSED, POWERED UP
vaz az_source 0 {vdd}
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* COLUMN LINE AND RAMP AT THEIR AUTOZERO LEVELS
* The selected pixel's follower drives the line with about 10 kohm at 4 uA; the ramp
* generator's output is 1 kohm, as in the conversion benches.
vcol col_source 0 3.5
rcol col_source col 10k
ccolumn_line col 0 1.5p
vramp ramp_source 0 0.3
rramp ramp_source ramp 1k
