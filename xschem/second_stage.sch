v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -150 0 0 {name=p_in lab=in}
C {devices/opin.sym} 2040 -20 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 60 480 0 0 {name=p_az lab=az}
C {devices/ipin.sym} 60 510 0 0 {name=p_azb lab=azb}
C {devices/ipin.sym} 60 540 0 0 {name=p_tie lab=tie}
C {devices/ipin.sym} 60 570 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} 1200 240 0 0 {name=p_quiet lab=quiet}
C {devices/iopin.sym} 0 -300 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 400 0 1 {name=p_vss lab=vss}
N 0 -300 220 -300 {}
N 220 -300 1900 -300 {}
N 0 400 220 400 {}
N 220 400 420 400 {}
N 420 400 560 400 {}
N 560 400 720 400 {}
N 720 400 1320 400 {}
N 1320 400 1640 400 {}
N 1640 400 1900 400 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -150 0 0 {name=M1 L=2 W=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 -150 180 -150 {}
N 220 -300 220 -180 {}
T {matches the mirror devices, so 1.5 uA at autozero} 250 -250 0 0 0.2 0.2 {}
N 220 -120 220 -20 {}
N 220 -20 220 120 {}
N 220 -20 780 -20 {}
N 780 -20 1640 -20 {}
N 1640 -20 1820 -20 {}
C {devices/lab_wire.sym} 500 -20 0 0 {name=l1 lab=amp}
C {sky130_fd_pr/nfet3_01v8.sym} 240 150 0 1 {name=M2 L=2 W=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 180 220 400 {}
T {load, diode during autozero, long for low drift} 270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 40 0 0 {name=M3 L=0.15 W=2 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 40 0 0 {name=l2 lab=az}
N 780 -20 780 10 {}
N 780 10 980 10 {}
N 780 70 860 70 {}
N 860 70 980 70 {}
N 860 70 860 130 {}
T {diode T-switch, nfet half on the amp side} 480 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 40 0 0 {name=M4 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 40 0 0 {name=l3 lab=azb}
T {pfet half, cancels part of the injection} 1100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 310 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 420 250 420 280 {}
N 420 340 420 400 {}
T {holds the load gate, two 50 fF units of the comparator's array} 300 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 310 0 0 {name=M5 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 310 0 0 {name=l4 lab=pd}
N 720 250 720 280 {}
N 720 340 720 400 {}
T {pulls the held gate to vss in power-down} 740 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 60 0 0 {name=M6 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l5 lab=pd}
N 1640 -20 1640 30 {}
N 1640 90 1640 400 {}
T {keeps amp from floating in power-down} 1665 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1880 -100 0 0 {name=M7 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1900 -300 1900 -130 {}
N 1820 -100 1860 -100 {}
N 1820 -100 1820 -20 {}
N 1820 -20 1820 60 {}
N 1820 60 1860 60 {}
N 1900 -70 1900 -20 {}
N 1900 -20 1900 30 {}
N 1900 -20 2040 -20 {}
T {output inverter, L 0.5 or more for leakage} 1930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 60 0 0 {name=M8 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1900 90 1900 400 {}
T {output inverter} 1930 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 190 0 0 {name=M9 L=0.15 W=2 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 190 0 0 {name=l6 lab=az}
N 780 160 860 160 {}
N 860 160 980 160 {}
N 860 130 860 160 {}
C {devices/lab_wire.sym} 860 130 0 0 {name=l7 lab=held_mid}
N 780 220 980 220 {}
N 780 220 780 250 {}
T {T-switch half on the held side, same as M3} 480 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 190 2 1 {name=M10 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 190 0 0 {name=l8 lab=azb}
T {pfet of the held side, same as M4} 780 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1080 160 0 0 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l9 lab=tie}
N 860 130 1100 130 {}
N 1100 190 1100 300 {}
N 1100 300 1240 300 {}
T {ties the middle node to the held level's replica once
both halves are off, so the held side sees no voltage} 1130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 310 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 560 250 560 280 {}
N 560 340 560 400 {}
T {second unit of the held capacitor} 520 440 0 0 0.2 0.2 {}
N 260 150 360 150 {}
N 360 150 360 250 {}
N 360 250 420 250 {}
N 420 250 560 250 {}
N 560 250 720 250 {}
N 720 250 780 250 {}
C {devices/lab_wire.sym} 360 250 0 0 {name=l10 lab=held}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 240 0 0 {name=M12 L=2 W=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1320 210 1320 190 {}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l11 lab=vdd}
N 1200 240 1280 240 {}
N 1320 270 1320 300 {}
T {replica of M1, its gate at the first
stage's autozero level, so 1.5 uA} 1430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 330 0 0 {name=M13 L=2 W=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1240 300 1320 300 {}
N 1240 300 1240 330 {}
N 1240 330 1280 330 {}
N 1320 360 1320 400 {}
C {devices/lab_wire.sym} 1240 300 0 0 {name=l12 lab=held_ref}
T {replica of the load M2 as a diode,
at the held gate's autozero level} 1430 320 0 0 0.2 0.2 {}
