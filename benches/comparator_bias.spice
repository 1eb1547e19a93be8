* SUPPLIES AND REFERENCE
* The 1 uA reference is the bench PMOS mirror of the column benches.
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

* BIAS GENERATOR, LOADED AS IN THE COLUMN
xbias ibias pd vbias vcasc vtail vtailc vdd vdd5 vss vssa bias_generator
cw_vbias vbias vssa 30f
cw_vcasc vcasc vssa 30f
cw_vtail vtail vssa 30f
cw_vtailc vtailc vssa 30f
