* Three column strips side by side: each channel's sink over its comparator, the bus lines shared
.subckt column_tile col0 col1 col2 out0 out1 out2 ramp az pd vtail vtailc vbias vcasc vdd vss vssa
xsource0 col0 vbias vcasc vssa vss column_source
xcomparator0 col0 ramp sum0 sum0 out0 az pd vtail vtailc vdd vss vssa comparator
xsource1 col1 vbias vcasc vssa vss column_source
xcomparator1 col1 ramp sum1 sum1 out1 az pd vtail vtailc vdd vss vssa comparator
xsource2 col2 vbias vcasc vssa vss column_source
xcomparator2 col2 ramp sum2 sum2 out2 az pd vtail vtailc vdd vss vssa comparator
.ends column_tile
