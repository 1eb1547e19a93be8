* fb is the first stage's feedback input, brought out so that the autozero loop can be broken
* for AC; the column level joins it to sum.
.subckt comparator col ramp sum fb out az pd vtail vtailc vdd vss vssa

* COUPLING AND HOLD CAPACITORS
* Equal 50 fF units, top plates (c0) on sum and hold, so that Cpix and Cramp share a centroid.
xcpix_a sum col sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcpix_b sum col sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcramp_a sum ramp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcramp_b sum ramp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xchold_a hold vssa sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xchold_b hold vssa sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xchold_c hold vssa sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xchold_d hold vssa sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* Four units on the first stage's output set the comparator's noise bandwidth. Their bottom
* plates are on first, over a vdd sheet that adds to the band limit.
xcband_a vdd first sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcband_b vdd first sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcband_c vdd first sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcband_d vdd first sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* STAGES
xfirst sum fb hold first vtail vtailc az_buffered az_bar pd_buffered quiet vdd vssa first_stage
xsecond first out az_buffered az_bar tie pd_buffered quiet vdd vss second_stage

* CONTROL BUFFERS
xcontrols az pd az_buffered az_bar tie pd_buffered vdd vss comparator_controls

.ends comparator

* tie rises one inverter after az_buffered falls, so the held gate's T-switch ties its middle
* node to the held level's replica only once both halves are off.
.subckt comparator_controls az pd az_buffered az_bar tie pd_buffered vdd vss
xaz_p az_bar az vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xaz_n az_bar az vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xazb_p az_buffered az_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xazb_n az_buffered az_bar vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xtie_p tie az_buffered vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xtie_n tie az_buffered vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpd_p pd_bar pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpd_n pd_bar pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpdb_p pd_buffered pd_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpdb_n pd_buffered pd_bar vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends comparator_controls
