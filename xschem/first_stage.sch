v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 960 0 0 1 {name=p_inm lab=inm}
C {devices/iopin.sym} 1480 80 0 0 {name=p_fb lab=fb}
C {devices/ipin.sym} 60 0 0 0 {name=p_inp lab=inp}
C {devices/opin.sym} 1800 -200 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 400 260 0 0 {name=p_vtail lab=vtail}
C {devices/ipin.sym} 400 130 0 0 {name=p_vtailc lab=vtailc}
C {devices/ipin.sym} 60 500 0 0 {name=p_az lab=az}
C {devices/ipin.sym} 60 530 0 0 {name=p_azb lab=azb}
C {devices/ipin.sym} 1240 260 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} 1200 80 0 0 {name=p_quiet lab=quiet}
C {devices/iopin.sym} 0 -400 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 400 0 1 {name=p_vssa lab=vssa}
N 0 -400 620 -400 {}
N 620 -400 820 -400 {}
N 820 -400 980 -400 {}
N 0 400 620 400 {}
N 620 400 780 400 {}
N 780 400 940 400 {}
N 940 400 1100 400 {}
N 1100 400 1400 400 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 840 0 0 1 {name=M1 L=1 W=4 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 860 0 960 0 {}
N 820 -270 820 -200 {}
N 820 -200 820 -30 {}
N 820 -200 980 -200 {}
N 980 -200 1400 -200 {}
N 1400 -200 1800 -200 {}
T {pair, inverting side, weak inversion at 1.5 uA} 850 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 0 0 0 {name=M2 L=1 W=4 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 260 0 580 0 {}
N 620 -240 620 -30 {}
N 620 30 620 60 {}
N 820 30 820 60 {}
N 620 60 720 60 {}
N 720 60 820 60 {}
N 720 60 720 100 {}
C {devices/lab_wire.sym} 720 60 0 0 {name=l1 lab=tail}
T {pair, matches M1} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -300 0 1 {name=M3 L=2 W=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 -400 620 -330 {}
N 620 -270 620 -240 {}
N 660 -300 720 -300 {}
N 720 -300 780 -300 {}
N 720 -300 720 -240 {}
N 620 -240 720 -240 {}
C {devices/lab_wire.sym} 720 -240 0 0 {name=l2 lab=mirror}
T {mirror diode, its Vsg sets the autozero level} 380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -300 0 0 {name=M4 L=2 W=2 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 -400 820 -330 {}
T {mirror output, L for gain} 850 -360 0 0 0.2 0.2 {}
N 620 100 720 100 {}
N 720 100 780 100 {}
N 780 100 940 100 {}
N 580 130 740 130 {}
N 740 130 900 130 {}
N 900 130 1060 130 {}
N 580 260 740 260 {}
N 740 260 900 260 {}
N 900 260 1060 260 {}
N 400 130 580 130 {}
N 400 260 580 260 {}
T {tail cascode units, same as the bias copy} 80 160 0 0 0.2 0.2 {}
T {tail bottom units, 1 uA each, three for 3 uA} 80 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 170 0 0 {name=M5 L=0.5 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 600 300 0 0 {name=M6 L=2 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 100 620 140 {}
N 580 130 580 170 {}
N 620 200 620 230 {}
N 620 230 620 270 {}
N 580 260 580 300 {}
N 620 330 620 400 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 170 0 0 {name=M7 L=0.5 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 760 300 0 0 {name=M8 L=2 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 780 100 780 140 {}
N 740 130 740 170 {}
N 780 200 780 230 {}
N 780 230 780 270 {}
N 740 260 740 300 {}
N 780 330 780 400 {}
C {sky130_fd_pr/nfet3_01v8.sym} 920 170 0 0 {name=M9 L=0.5 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 300 0 0 {name=M10 L=2 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 940 100 940 140 {}
N 900 130 900 170 {}
N 940 200 940 230 {}
N 940 230 940 270 {}
N 900 260 900 300 {}
N 940 330 940 400 {}
N 620 230 780 230 {}
N 780 230 940 230 {}
C {devices/lab_wire.sym} 620 230 0 0 {name=l3 lab=tail_mid}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 -140 0 0 {name=M11 L=0.15 W=2 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -140 0 0 {name=l4 lab=az}
N 1400 -200 1400 -170 {}
N 1400 -170 1560 -170 {}
N 1400 -110 1480 -110 {}
N 1480 -110 1560 -110 {}
N 1480 -110 1480 -60 {}
T {feedback T-switch, under 50 kohm at ss_cold} 1320 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1540 -140 0 0 {name=M12 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l5 lab=azb}
T {pfet half, on near 0.87 V where the nfet is weak} 1600 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 -10 0 0 {name=M13 L=0.15 W=2 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -10 0 0 {name=l6 lab=az}
N 1480 -60 1480 -40 {}
C {devices/lab_wire.sym} 1480 -60 0 0 {name=l7 lab=fb_mid}
N 1400 -40 1480 -40 {}
N 1480 -40 1560 -40 {}
N 1400 20 1480 20 {}
N 1480 20 1560 20 {}
N 1480 20 1480 80 {}
T {second half, same size so the leakage matches} 1210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1540 -10 0 0 {name=M14 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=l8 lab=azb}
T {pfet of the second half} 1600 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1680 -80 0 0 {name=M15 L=0.35 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l9 lab=az}
N 1560 -110 1700 -110 {}
N 1700 -50 1700 -30 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l10 lab=quiet}
T {pfet tie holds the middle node at the quiet level while az
is low, and turns on as the nfet halves turn off} 1730 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 -190 0 0 {name=M16 L=0.15 W=2 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l11 lab=az}
N 260 -240 620 -240 {}
N 180 -220 260 -220 {}
N 260 -220 340 -220 {}
N 260 -240 260 -220 {}
N 180 -160 260 -160 {}
N 260 -160 340 -160 {}
N 260 -160 260 -140 {}
T {hold T-switch, same as the feedback one} 20 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -190 0 0 {name=M17 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l12 lab=azb}
T {pfet half, on near 0.87 V
where the nfet is weak} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 -90 0 0 {name=M18 L=0.15 W=2 body=vssa nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l13 lab=az}
N 260 -140 260 -120 {}
C {devices/lab_wire.sym} 260 -140 0 0 {name=l14 lab=hold_mid}
N 180 -120 260 -120 {}
N 260 -120 340 -120 {}
N 180 -60 260 -60 {}
N 260 -60 340 -60 {}
N 260 -60 260 0 {}
N 60 0 260 0 {}
T {second half, same size so the leakage matches} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -90 0 0 {name=M19 L=0.35 W=1 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l15 lab=azb}
T {pfet of the second half} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -110 0 0 {name=M20 L=0.35 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l16 lab=az}
N 20 -140 260 -140 {}
N 20 -80 20 -60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l17 lab=quiet}
T {same tie on the hold side} -180 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 200 0 0 {name=M21 L=0.5 W=0.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 170 1400 150 {}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l18 lab=vdd}
N 1240 260 1340 260 {}
N 1340 200 1340 260 {}
N 1340 260 1340 320 {}
N 1340 200 1360 200 {}
N 1340 320 1360 320 {}
N 1400 230 1400 260 {}
N 1400 260 1400 290 {}
N 1400 260 1500 260 {}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l19 lab=pdb}
T {pd inverter, L 0.5 for low leakage at 125 C} 1480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 320 0 0 {name=M22 L=0.5 W=0.5 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 350 1400 400 {}
T {pd inverter, L 0.5 for low leakage at 125 C} 1480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -300 0 0 {name=M23 L=0.5 W=0.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l20 lab=pdb}
N 980 -400 980 -330 {}
N 980 -270 980 -200 {}
T {pulls out to vdd in power-down} 1010 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1120 -20 0 1 {name=M24 L=2 W=1.34 body=vdd nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1100 -50 1100 -70 {}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l21 lab=vdd}
N 1140 -20 1160 -20 {}
N 1160 -20 1160 40 {}
N 1100 40 1160 40 {}
N 1100 10 1100 40 {}
N 1100 40 1100 80 {}
N 1100 80 1100 140 {}
N 1100 80 1200 80 {}
T {replica of the mirror diode at 1 uA, W scaled
from 2 for the same current density} 1180 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 170 0 0 {name=M25 L=0.5 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1060 130 1060 170 {}
N 1100 200 1100 235 {}
N 1100 235 1100 270 {}
C {devices/lab_wire.sym} 1100 235 0 0 {name=l22 lab=replica_mid}
T {replica tail cascode, one unit} 1210 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 300 0 0 {name=M26 L=2 W=8 body=vssa nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1060 260 1060 300 {}
N 1100 330 1100 400 {}
T {replica tail bottom, one unit for 1 uA} 1130 365 0 0 0.2 0.2 {}
