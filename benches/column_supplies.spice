* SUPPLIES
vvdd vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vvss vss 0 0
vvssa vssa 0 0

* REFERENCE MIRROR
* The input device has its own supply so that only the mirror output, which keeps
* sourcing into ibias in power-down, is counted in the power figures.
vref_supply ref_supply 0 {vdd}
iref ref_gate 0 1u
xref_in ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xref_out ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cw_ibias ibias 0 50f

* PHOTODIODE AND LIGHT
* The photodiode is a MIM capacitor with no junction, because a pinned photodiode has almost no
* dark current while the kit's n-well diode leaks about 1 nA at 125 C. 3.7 um square gives the
* 30 fF of a 12 um square n-well photodiode at its reset level. The 73 fC of a 1 V column step
* at ss_cold take it from its 3.2 V reset level to 1.1 V, so the transfer device's junction
* stays reverse biased.
xphotodiode photodiode vssa sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
iphoto photodiode 0 pwl(0 0 {t_light} 0 {t_light + 1n} {charge_fc*1e-15/200n}
+ {t_light + 200n} {charge_fc*1e-15/200n} {t_light + 201n} 0)

* COLUMN UNDER TEST
xcolumn ramp ibias pd az rst tx sel photodiode col out vdd vdd5 vss vssa column
ccolumn_line col 0 1.5p
rout out comp 100
