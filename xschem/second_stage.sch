v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_in lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 80 0 0 {name=p_az lab=az}
C {devices/ipin.sym} -400 120 0 0 {name=p_azb lab=azb}
C {devices/ipin.sym} -400 140 0 0 {name=p_tie lab=tie}
C {devices/ipin.sym} -400 160 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 180 0 0 {name=p_quiet lab=quiet}
C {devices/iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=amp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {matches the mirror devices, so 1.5 uA at autozero} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=amp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=held}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {load, diode during autozero, long for low drift} 490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=amp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=az}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=held_mid}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {diode T-switch, nfet half on the amp side} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=held_mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=azb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=amp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {pfet half, cancels part of the injection} 1290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 lab=held}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 lab=vss}
T {holds the load gate, two 50 fF units of the comparator's array} 90 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 lab=held}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=pd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l22 lab=vss}
T {pulls the held gate to vss in power-down} 490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l23 lab=amp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=pd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l26 lab=vss}
T {keeps amp from floating in power-down} 890 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l28 lab=amp}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l30 lab=vdd}
T {output inverter, L 0.5 or more for leakage} 1290 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 lab=amp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l34 lab=vss}
T {output inverter} 90 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l35 lab=held_mid}
C {devices/lab_pin.sym} 380 600 0 0 {name=l36 lab=az}
C {devices/lab_pin.sym} 420 630 0 1 {name=l37 lab=held}
C {devices/lab_pin.sym} 420 600 0 1 {name=l38 lab=vss}
T {T-switch half on the held side, same as M3} 490 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l39 lab=held}
C {devices/lab_pin.sym} 780 600 0 0 {name=l40 lab=azb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l41 lab=held_mid}
C {devices/lab_pin.sym} 820 600 0 1 {name=l42 lab=vdd}
T {pfet of the held side, same as M4} 890 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l43 lab=held_mid}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l44 lab=tie}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l45 lab=held_ref}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l46 lab=vss}
T {ties the middle node to the held level's replica once both halves are off, so the held side sees no voltage} 1290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l47 lab=held}
C {devices/lab_pin.sym} 0 930 0 1 {name=l48 lab=vss}
T {second unit of the held capacitor} 90 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M12 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l50 lab=quiet}
C {devices/lab_pin.sym} 420 930 0 1 {name=l51 lab=held_ref}
C {devices/lab_pin.sym} 420 900 0 1 {name=l52 lab=vdd}
T {replica of M1, its gate at the first stage's autozero level, so 1.5 uA} 490 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M13 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l53 lab=held_ref}
C {devices/lab_pin.sym} 780 900 0 0 {name=l54 lab=held_ref}
C {devices/lab_pin.sym} 820 930 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l56 lab=vss}
T {replica of the load M2 as a diode, at the held gate's autozero level} 890 850 0 0 0.2 0.2 {}
