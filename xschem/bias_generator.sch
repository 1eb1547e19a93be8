v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} -500 200 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} 1200 100 0 0 {name=p_vbias lab=vbias}
C {devices/opin.sym} 1200 -200 0 0 {name=p_vcasc lab=vcasc}
C {devices/opin.sym} 1200 60 0 0 {name=p_vtail lab=vtail}
C {devices/opin.sym} 1200 -90 0 0 {name=p_vtailc lab=vtailc}
C {devices/iopin.sym} -500 80 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -500 -400 0 1 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} -500 400 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 1200 400 0 0 {name=p_vssa lab=vssa}
N 800 400 1200 400 {}
T {diodes and their copies return on vssa, the sources of the devices they bias} 560 420 0 0 0.2 0.2 {}
N -500 -400 520 -400 {}
N 520 -400 720 -400 {}
N -500 400 -280 400 {}
N -280 400 -80 400 {}
N 220 400 520 400 {}
N 520 400 800 400 {}
N -500 80 -280 80 {}
N -280 80 -80 80 {}
C {sky130_fd_pr/pfet3_01v8.sym} -300 150 0 0 {name=M1 L=0.5 W=0.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 80 -280 120 {}
N -500 200 -340 200 {}
N -340 150 -340 200 {}
N -340 200 -340 250 {}
N -340 150 -320 150 {}
N -340 250 -320 250 {}
N -280 180 -280 200 {}
N -280 200 -280 220 {}
N -280 200 -160 200 {}
C {devices/lab_wire.sym} -220 200 0 0 {name=l1 lab=pdb}
T {L 0.5 keeps buffer leakage low at 125 C} -480 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 250 0 0 {name=M2 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 280 -280 400 {}
C {sky130_fd_pr/pfet3_01v8.sym} -100 150 0 0 {name=M3 L=0.5 W=0.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -80 80 -80 120 {}
N -160 150 -160 200 {}
N -160 200 -160 250 {}
N -160 150 -120 150 {}
N -160 250 -120 250 {}
N -80 180 -80 200 {}
N -80 200 -80 220 {}
N -80 200 -20 200 {}
C {devices/lab_pin.sym} -20 200 0 1 {name=l2 lab=pdi}
C {sky130_fd_pr/nfet3_01v8.sym} -100 250 0 0 {name=M4 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -80 280 -80 400 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -170 0 0 {name=M5 L=0.5 W=2 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l3 lab=pdb}
N 0 -200 220 -200 {}
N 220 -140 220 -90 {}
N 220 -90 220 -30 {}
N 220 -90 300 -90 {}
N 300 -90 440 -90 {}
N 440 -90 1200 -90 {}
T {opens ibias in power-down, gate 1.62 V still passes 1 uA at 0.75 V} -20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 0 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 0 0 0 {name=l4 lab=vss}
T {110 um, about 110 kohm: IR plus
Vgs(bottom) - Vgs(cascode) puts the tail
bottom Vds at 0.09 to 0.12 V} -40 -60 0 0 0.2 0.2 {}
N 220 30 220 60 {}
N 220 60 220 100 {}
N 220 60 340 60 {}
N 340 60 400 60 {}
N 400 60 1200 60 {}
C {sky130_fd_pr/nfet3_01v8.sym} 240 130 0 1 {name=M6 L=0.5 W=8 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 -90 300 130 {}
N 300 130 260 130 {}
T {tail cascode unit, W 8 L 0.5} 20 110 0 0 0.2 0.2 {}
N 220 160 220 195 {}
N 220 195 220 230 {}
C {devices/lab_wire.sym} 220 195 0 0 {name=l5 lab=tail_mid}
C {sky130_fd_pr/nfet3_01v8.sym} 240 260 0 1 {name=M7 L=2 W=8 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 60 340 260 {}
N 340 260 260 260 {}
N 220 290 220 400 {}
T {tail bottom unit, W 8 L 2,
carries the 1 uA reference} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 260 0 0 {name=M8 L=2 W=8 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 400 60 400 260 {}
N 400 260 480 260 {}
N 520 290 520 400 {}
T {W 8 L 2 as M7: a 1 uA copy
that tracks it at every corner} 550 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 130 0 0 {name=M9 L=0.5 W=8 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 440 -90 440 130 {}
N 440 130 480 130 {}
N 520 160 520 195 {}
N 520 195 520 230 {}
C {devices/lab_wire.sym} 520 195 0 0 {name=l6 lab=pmirror_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 -180 0 0 {name=M10 L=1 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l7 lab=pdb}
N 520 -150 520 100 {}
C {devices/lab_wire.sym} 520 -120 0 0 {name=l8 lab=pmirror_c}
T {holds M9 drain near 0.5 V below vdd5
and cuts the branch in power-down} 640 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -300 0 0 {name=M11 L=4 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 520 -400 520 -330 {}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l21 lab=vp5c}
N 480 -300 460 -300 {}
N 460 -300 460 -270 {}
N 460 -270 520 -270 {}
N 520 -270 620 -270 {}
N 620 -270 620 -300 {}
N 620 -300 680 -300 {}
C {devices/lab_wire.sym} 620 -270 0 0 {name=l9 lab=vp5}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 -300 0 0 {name=M12 L=4 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -400 720 -330 {}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l22 lab=vp5o}
N 720 -200 800 -200 {}
N 800 -200 880 -200 {}
N 880 -200 1200 -200 {}
T {one unit against the diode, 1 uA, L 4 for matching} 650 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -10 0 0 {name=R2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l10 lab=vss}
N 800 -200 800 -170 {}
N 800 -170 800 -40 {}
T {150 um, about 150 kohm:
sink bottom Vds 0.18 to 0.26 V} 850 -50 0 0 0.2 0.2 {}
N 800 20 800 80 {}
N 800 80 800 100 {}
N 800 80 880 80 {}
N 880 80 880 100 {}
N 880 100 880 260 {}
N 880 100 1200 100 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 780 130 0 0 {name=M14 L=2 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 -170 740 -170 {}
N 740 -170 740 130 {}
N 740 130 760 130 {}
N 800 160 800 195 {}
N 800 195 800 230 {}
C {devices/lab_wire.sym} 800 195 0 0 {name=l11 lab=sink_mid}
T {sink cascode unit, same as column_source} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 820 260 0 1 {name=M15 L=4 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 880 260 840 260 {}
N 800 290 800 400 {}
T {sink bottom unit, same as column_source} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 520 0 0 {name=M16 L=0.5 W=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 520 0 0 {name=l12 lab=pdi}
N -280 490 -280 470 {}
C {devices/lab_pin.sym} -280 470 0 1 {name=l13 lab=vtail}
N -280 550 -280 580 {}
N -280 580 -80 580 {}
T {bias lines to vss in power-down} -300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -100 520 0 0 {name=M17 L=0.5 W=1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 520 0 0 {name=l14 lab=pdi}
N -80 490 -80 470 {}
C {devices/lab_pin.sym} -80 470 0 1 {name=l15 lab=vtailc}
N -80 550 -80 580 {}
N -80 580 120 580 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 520 0 0 {name=M18 L=1 W=1 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 520 0 0 {name=l16 lab=pdi}
N 120 490 120 470 {}
C {devices/lab_pin.sym} 120 470 0 1 {name=l17 lab=vbias}
N 120 550 120 580 {}
N 120 580 320 580 {}
T {5 V devices, vcasc can exceed 1.8 V} 100 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 520 0 0 {name=M19 L=1 W=1 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l18 lab=pdi}
N 320 490 320 470 {}
C {devices/lab_pin.sym} 320 470 0 1 {name=l19 lab=vcasc}
N 320 550 320 580 {}
N 320 580 400 580 {}
C {devices/lab_pin.sym} 400 580 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -240 0 0 {name=M21 L=1 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 -240 0 0 {name=M23 L=1 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode diode on M11 and the cascode of M12,
so M12 works at M11's Vds: 5% of 1 uA
at 3.8 V otherwise. W 2 L 1 keeps the gate
charge small for power-down} 760 -300 0 0 0.2 0.2 {}
N 480 -240 470 -240 {}
N 470 -240 470 -210 {}
N 470 -210 520 -210 {}
N 680 -240 640 -240 {}
N 640 -240 640 -210 {}
N 640 -210 520 -210 {}
N 720 -210 720 -200 {}
