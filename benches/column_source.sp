Column sink alone: its current over the column line's range, fed by the bias generator
.include benches/comparator_supplies.spice

* SINK UNDER TEST
xsink col vbias vcasc vssa vss column_source

* COLUMN RANGE
* The dark level is 3.66 V at tt, 3.07 V at ss_cold and 4.27 V at ff_hot (the noise bench's
* col_dark), and a full-scale signal takes the line 1 V below it. The line sweeps from 1.8 to
* 4.6 V, so it covers every corner's range with at least 0.27 V to spare; vcol sits 40 mV above
* it across the pixel's 10 kohm.
.control
dc vcol 1.84 4.64 0.01
let sink = -i(vcol)
meas dc sink_min min sink
meas dc sink_max max sink
let col_low = v(col)[0]
let col_high = v(col)[length(v(col))-1]
let current_min_ua = sink_min*1e6
let current_max_ua = sink_max*1e6
let error_pct = 100*max(abs(sink_min - 4u), abs(sink_max - 4u))/4u
print col_low col_high
print current_min_ua current_max_ua error_pct
.endc
.end
