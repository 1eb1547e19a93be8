v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_inm lab=inm}
C {devices/iopin.sym} -400 40 0 0 {name=p_fb lab=fb}
C {devices/ipin.sym} -400 80 0 0 {name=p_inp lab=inp}
C {devices/opin.sym} -400 120 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p_vtail lab=vtail}
C {devices/ipin.sym} -400 200 0 0 {name=p_vtailc lab=vtailc}
C {devices/ipin.sym} -400 240 0 0 {name=p_az lab=az}
C {devices/ipin.sym} -400 280 0 0 {name=p_azb lab=azb}
C {devices/ipin.sym} -400 320 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -400 340 0 0 {name=p_quiet lab=quiet}
C {devices/iopin.sym} -400 360 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p_vssa lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inm}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {pair, inverting side, weak inversion at 1.5 uA} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
T {pair, matches M1} 490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {mirror diode, its Vsg sets the autozero level} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {mirror output, L for gain} 1290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=vtailc}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=tail_mid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vssa}
T {tail cascode unit, same as the bias copy} 90 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=tail_mid}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=vtail}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vssa}
T {tail bottom unit, 1 uA each, three for 3 uA} 490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=vtailc}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=tail_mid}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vssa}
T {tail cascode unit, same as the bias copy} 890 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=tail_mid}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=vtail}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=vssa}
T {tail bottom unit, 1 uA each, three for 3 uA} 1290 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=vtailc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=tail_mid}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vssa}
T {tail cascode unit, same as the bias copy} 90 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M10 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 lab=tail_mid}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=vtail}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 lab=vssa}
T {tail bottom unit, 1 uA each, three for 3 uA} 490 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 lab=az}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 lab=fb_mid}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vssa}
T {feedback T-switch, under 50 kohm at ss_cold} 890 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l45 lab=fb_mid}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 lab=azb}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdd}
T {pfet half, on near 0.87 V where the nfet is weak} 1290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=fb_mid}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=az}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=fb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vssa}
T {second half, same size so the leakage matches} 90 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 1 {name=l53 lab=fb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 lab=azb}
C {devices/lab_pin.sym} 420 870 0 1 {name=l55 lab=fb_mid}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 lab=vdd}
T {pfet of the second half} 490 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M15 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l57 lab=fb_mid}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 lab=az}
C {devices/lab_pin.sym} 820 930 0 1 {name=l59 lab=quiet}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 lab=vdd}
T {pfet tie holds the middle node at the quiet level while az is low, and turns on as the nfet halves turn off} 890 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l61 lab=mirror}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 lab=az}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 lab=hold_mid}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 lab=vssa}
T {hold T-switch, same as the feedback one} 1290 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=hold_mid}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=azb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=mirror}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {pfet half, on near 0.87 V where the nfet is weak} 90 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 lab=hold_mid}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 lab=az}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 lab=inp}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 lab=vssa}
T {second half, same size so the leakage matches} 490 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l73 lab=inp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=azb}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l75 lab=hold_mid}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=vdd}
T {pfet of the second half} 890 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 lab=hold_mid}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 lab=az}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 lab=quiet}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vdd}
T {same tie on the hold side} 1290 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l81 lab=pdb}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 lab=vdd}
T {pd inverter, L 0.5 for low leakage at 125 C} 90 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M22 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l85 lab=pdb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l88 lab=vssa}
T {pd inverter, L 0.5 for low leakage at 125 C} 490 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M23 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l90 lab=pdb}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l92 lab=vdd}
T {pulls out to vdd in power-down} 890 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M24 L=2 W=1.34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l94 lab=quiet}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l95 lab=quiet}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l96 lab=vdd}
T {replica of the mirror diode at 1 uA, W scaled from 2 for the same current density} 1290 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M25 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l97 lab=quiet}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l98 lab=vtailc}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l99 lab=replica_mid}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l100 lab=vssa}
T {replica tail cascode, one unit} 90 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M26 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l101 lab=replica_mid}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l102 lab=vtail}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l104 lab=vssa}
T {replica tail bottom, one unit for 1 uA} 490 1750 0 0 0.2 0.2 {}
