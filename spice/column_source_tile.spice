* Three column sinks abutted at the 20 um pitch: shared bias and ground bands, one col each

.subckt column_source_tile col_0 col_1 col_2 vbias vcasc vss
x0 col_0 vbias vcasc vss column_source
x1 col_1 vbias vcasc vss column_source
x2 col_2 vbias vcasc vss column_source
.ends column_source_tile
