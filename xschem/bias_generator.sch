v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} -400 40 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -400 80 0 0 {name=p_vbias lab=vbias}
C {devices/opin.sym} -400 120 0 0 {name=p_vcasc lab=vcasc}
C {devices/opin.sym} -400 160 0 0 {name=p_vtail lab=vtail}
C {devices/opin.sym} -400 200 0 0 {name=p_vtailc lab=vtailc}
C {devices/iopin.sym} -400 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} -400 320 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {L 0.5 keeps buffer leakage low at 125 C} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=pdi}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=pdi}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=pdb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 lab=vtailc}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {opens ibias in power-down, gate 1.62 V still passes 1 uA at 0.75 V} 90 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l21 lab=vtailc}
C {devices/lab_pin.sym} 0 730 0 1 {name=l22 lab=vtail}
C {devices/lab_pin.sym} -20 700 0 0 {name=l23 lab=vss}
T {110 um, about 110 kohm: IR plus Vgs(bottom) - Vgs(cascode) puts the tail bottom Vds at 0.09 to 0.12 V} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 1 {name=l24 lab=vtail}
C {devices/lab_pin.sym} 380 700 0 0 {name=l25 lab=vtailc}
C {devices/lab_pin.sym} 420 730 0 1 {name=l26 lab=tail_mid}
C {devices/lab_pin.sym} 420 700 0 1 {name=l27 lab=vss}
T {tail cascode unit, W 8 L 0.5} 490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M7 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l28 lab=tail_mid}
C {devices/lab_pin.sym} 380 900 0 0 {name=l29 lab=vtail}
C {devices/lab_pin.sym} 420 930 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l31 lab=vss}
T {tail bottom unit, W 8 L 2, carries the 1 uA reference} 490 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M8 L=2 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l32 lab=pmirror_b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l33 lab=vtail}
C {devices/lab_pin.sym} 820 930 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l35 lab=vss}
T {W 4.4 instead of 4 makes 0.5 uA despite the narrow-width shift} 890 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M9 L=0.5 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 670 0 1 {name=l36 lab=pmirror_c}
C {devices/lab_pin.sym} 780 700 0 0 {name=l37 lab=vtailc}
C {devices/lab_pin.sym} 820 730 0 1 {name=l38 lab=pmirror_b}
C {devices/lab_pin.sym} 820 700 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l40 lab=vp5}
C {devices/lab_pin.sym} 780 500 0 0 {name=l41 lab=pdb}
C {devices/lab_pin.sym} 820 530 0 1 {name=l42 lab=pmirror_c}
C {devices/lab_pin.sym} 820 500 0 1 {name=l43 lab=vss}
T {holds M9 drain near 0.5 V below vdd5 and cuts the branch in power-down} 890 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=M11 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 lab=vp5}
C {devices/lab_pin.sym} 780 300 0 0 {name=l45 lab=vp5}
C {devices/lab_pin.sym} 820 270 0 1 {name=l46 lab=vdd5}
C {devices/lab_pin.sym} 820 300 0 1 {name=l47 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M12 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l48 lab=vcasc}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l49 lab=vp5}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l50 lab=vdd5}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l51 lab=vdd5}
T {two units against the diode give 1 uA, L 4 for output resistance} 1290 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=M13 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l52 lab=vcasc}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l53 lab=vp5}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l54 lab=vdd5}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l55 lab=vdd5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 500 0 0 {name=R2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l56 lab=vcasc}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l57 lab=vbias}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=vss}
T {150 um, about 150 kohm: sink bottom Vds 0.18 to 0.26 V} 1290 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 700 0 0 {name=M14 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l59 lab=vbias}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l60 lab=vcasc}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l61 lab=sink_mid}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l62 lab=vss}
T {sink cascode unit, same as column_source} 1690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 900 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l63 lab=sink_mid}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l64 lab=vbias}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l66 lab=vss}
T {sink bottom unit, same as column_source} 1690 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=vtail}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l68 lab=pdi}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l70 lab=vss}
T {bias lines to vss in power-down} 90 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l71 lab=vtailc}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l72 lab=pdi}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M18 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l75 lab=vbias}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l76 lab=pdi}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l78 lab=vss}
T {5 V devices, vcasc can exceed 1.8 V} 890 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M19 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l79 lab=vcasc}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l80 lab=pdi}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l82 lab=vss}
