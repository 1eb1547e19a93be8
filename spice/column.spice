* Column ADC channel: row driver, pixel, column sink, bias generator and comparator wired

.subckt column ramp ibias pd az rst tx sel photodiode col out vdd vdd5 vss vssa

* PIXEL SIDE
xrow rst tx sel reset_gate transfer_gate select_gate vdd vdd5 vss row_driver
xpixel reset_gate transfer_gate select_gate photodiode col vdd5 vssa pixel
xsink col vbias vcasc vssa vss column_source

* BIAS
xbias ibias pd vbias vcasc vtail vtailc vdd vdd5 vss vssa bias_generator

* COMPARATOR
xcomparator col ramp sum sum out az pd vtail vtailc vdd vss vssa comparator

* ESTIMATED WIRE LOADS
* Row lines are counted for one pixel; bias lines run the height of the column block.
cw_reset reset_gate vss 5f
cw_transfer transfer_gate vss 5f
cw_select select_gate vss 5f
cw_vbias vbias vssa 30f
cw_vcasc vcasc vssa 30f
cw_vtail vtail vssa 30f
cw_vtailc vtailc vssa 30f

.ends column
