Three abutted strips in autozero: every channel's sink current through the shared bias bands
.include spice/column_tile.spice
.include benches/comparator_supplies.spice

* COLUMN LINES
* Each strip's column line hangs on the same 3.5 V source through the 10 kohm of a selected
* pixel's follower, so a sink that a bias band fails to reach shows as a missing drop.
rcol0 col_source col0 10k
rcol1 col_source col1 10k
rcol2 col_source col2 10k
ccol0 col0 0 1.5p
ccol1 col1 0 1.5p
ccol2 col2 0 1.5p
cout0 out0 0 5f
cout1 out1 0 5f
cout2 out2 0 5f

xtile col0 col1 col2 out0 out1 out2 ramp az pd vtail vtailc vbias vcasc vdd vss vssa column_tile

.control
tran 2n 4u
let sink0 = (v(col_source) - v(col0))/10k
let sink1 = (v(col_source) - v(col1))/10k
let sink2 = (v(col_source) - v(col2))/10k
meas tran current0 find sink0 at=4u
meas tran current1 find sink1 at=4u
meas tran current2 find sink2 at=4u
let current_min_ua = 1e6*min(min(current0, current1), current2)
let current_max_ua = 1e6*max(max(current0, current1), current2)
print current_min_ua current_max_ua
.endc
.end
