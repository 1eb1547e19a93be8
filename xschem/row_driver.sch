v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 5 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} -200 405 0 0 {name=p_tx lab=tx}
C {devices/ipin.sym} -200 805 0 0 {name=p_sel lab=sel}
C {devices/opin.sym} 1140 5 0 0 {name=p_reset_gate lab=reset_gate}
C {devices/opin.sym} 1140 405 0 0 {name=p_transfer_gate lab=transfer_gate}
C {devices/opin.sym} 1140 805 0 0 {name=p_select_gate lab=select_gate}
C {devices/iopin.sym} -100 -150 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 520 -150 0 1 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} -100 150 0 1 {name=p_vss lab=vss}
N -100 -150 20 -150 {}
N 20 -150 220 -150 {}
N 520 -150 560 -150 {}
N 560 -150 620 -150 {}
N 620 -150 800 -150 {}
N 800 -150 1020 -150 {}
N -100 150 20 150 {}
N 20 150 220 150 {}
N 220 150 620 150 {}
N 620 150 800 150 {}
N 800 150 1020 150 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -50 0 0 {name=M1 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -150 20 -80 {}
N -200 5 -40 5 {}
N -40 -50 -40 5 {}
N -40 5 -40 60 {}
N -40 -50 -20 -50 {}
N -40 60 -20 60 {}
N 20 -20 20 5 {}
N 20 5 20 30 {}
N 20 5 100 5 {}
N 100 5 160 5 {}
C {devices/lab_wire.sym} 100 5 0 0 {name=l1 lab=rst_n}
T {L 0.5 for low leakage at 125 C} 50 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M2 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 90 20 150 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -50 0 0 {name=M3 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -150 220 -80 {}
N 160 -50 160 5 {}
N 160 5 160 60 {}
N 160 -50 180 -50 {}
N 160 60 180 60 {}
N 220 -20 220 5 {}
N 220 5 220 30 {}
N 220 5 540 5 {}
C {devices/lab_wire.sym} 400 5 0 0 {name=l2 lab=rst_p}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 0 {name=M4 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 90 220 150 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 60 0 0 {name=M5 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 5 540 60 {}
N 540 60 580 60 {}
N 620 90 620 150 {}
T {wide pull-down wins against the pfet
with only 1.62 V of gate drive at ss_cold} 330 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 820 60 0 1 {name=M6 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 5 100 120 {}
N 100 120 860 120 {}
N 860 120 860 60 {}
N 860 60 840 60 {}
N 800 90 800 150 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 640 -50 0 1 {name=M7 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 -150 620 -80 {}
N 620 -20 620 -10 {}
N 620 -10 620 10 {}
N 620 10 620 20 {}
N 620 20 620 30 {}
N 620 -10 740 -10 {}
N 740 -10 740 -50 {}
N 740 -50 760 -50 {}
C {devices/lab_wire.sym} 620 10 0 0 {name=l3 lab=rst_lo}
T {weak cross-coupled load} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 -50 0 0 {name=M8 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 -150 800 -80 {}
N 800 -20 800 0 {}
N 800 0 800 10 {}
N 800 10 800 30 {}
N 800 0 660 0 {}
N 660 0 660 -50 {}
N 660 -50 640 -50 {}
C {devices/lab_wire.sym} 800 10 0 0 {name=l4 lab=rst_hi}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 -50 0 0 {name=Mreset_up L=0.5 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -150 1020 -80 {}
N 960 -50 980 -50 {}
N 960 60 980 60 {}
N 800 10 960 10 {}
N 960 -50 960 10 {}
N 960 10 960 60 {}
N 1020 -20 1020 5 {}
N 1020 5 1020 30 {}
N 1020 5 1140 5 {}
T {output driver for one gate line} 1050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 60 0 0 {name=Mreset_down L=1 W=1 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 90 1020 150 {}
N -100 250 20 250 {}
N 20 250 220 250 {}
N 520 250 560 250 {}
N 560 250 620 250 {}
N 620 250 800 250 {}
N 800 250 1020 250 {}
N -100 550 20 550 {}
N 20 550 220 550 {}
N 220 550 620 550 {}
N 620 550 800 550 {}
N 800 550 1020 550 {}
C {devices/lab_pin.sym} -100 250 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 250 0 0 {name=l6 lab=vdd5}
C {devices/lab_pin.sym} -100 550 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 350 0 0 {name=M11 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 250 20 320 {}
N -200 405 -40 405 {}
N -40 350 -40 405 {}
N -40 405 -40 460 {}
N -40 350 -20 350 {}
N -40 460 -20 460 {}
N 20 380 20 405 {}
N 20 405 20 430 {}
N 20 405 100 405 {}
N 100 405 160 405 {}
C {devices/lab_wire.sym} 100 405 0 0 {name=l8 lab=tx_n}
C {sky130_fd_pr/nfet3_01v8.sym} 0 460 0 0 {name=M12 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 490 20 550 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 350 0 0 {name=M13 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 250 220 320 {}
N 160 350 160 405 {}
N 160 405 160 460 {}
N 160 350 180 350 {}
N 160 460 180 460 {}
N 220 380 220 405 {}
N 220 405 220 430 {}
N 220 405 540 405 {}
C {devices/lab_wire.sym} 400 405 0 0 {name=l9 lab=tx_p}
C {sky130_fd_pr/nfet3_01v8.sym} 200 460 0 0 {name=M14 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 490 220 550 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 460 0 0 {name=M15 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 405 540 460 {}
N 540 460 580 460 {}
N 620 490 620 550 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 820 460 0 1 {name=M16 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 405 100 520 {}
N 100 520 860 520 {}
N 860 520 860 460 {}
N 860 460 840 460 {}
N 800 490 800 550 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 640 350 0 1 {name=M17 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 250 620 320 {}
N 620 380 620 390 {}
N 620 390 620 410 {}
N 620 410 620 420 {}
N 620 420 620 430 {}
N 620 390 740 390 {}
N 740 390 740 350 {}
N 740 350 760 350 {}
C {devices/lab_wire.sym} 620 410 0 0 {name=l10 lab=tx_lo}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 350 0 0 {name=M18 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 250 800 320 {}
N 800 380 800 400 {}
N 800 400 800 410 {}
N 800 410 800 430 {}
N 800 400 660 400 {}
N 660 400 660 350 {}
N 660 350 640 350 {}
C {devices/lab_wire.sym} 800 410 0 0 {name=l11 lab=tx_hi}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 350 0 0 {name=Mtransfer_up L=0.5 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 250 1020 320 {}
N 960 350 980 350 {}
N 960 460 980 460 {}
N 620 420 960 420 {}
N 960 350 960 420 {}
N 960 420 960 460 {}
N 1020 380 1020 405 {}
N 1020 405 1020 430 {}
N 1020 405 1140 405 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 460 0 0 {name=Mtransfer_down L=1 W=1 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 490 1020 550 {}
N -100 650 20 650 {}
N 20 650 220 650 {}
N 520 650 560 650 {}
N 560 650 620 650 {}
N 620 650 800 650 {}
N 800 650 1020 650 {}
N -100 950 20 950 {}
N 20 950 220 950 {}
N 220 950 620 950 {}
N 620 950 800 950 {}
N 800 950 1020 950 {}
C {devices/lab_pin.sym} -100 650 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 520 650 0 0 {name=l13 lab=vdd5}
C {devices/lab_pin.sym} -100 950 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 750 0 0 {name=M21 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 650 20 720 {}
N -200 805 -40 805 {}
N -40 750 -40 805 {}
N -40 805 -40 860 {}
N -40 750 -20 750 {}
N -40 860 -20 860 {}
N 20 780 20 805 {}
N 20 805 20 830 {}
N 20 805 100 805 {}
N 100 805 160 805 {}
C {devices/lab_wire.sym} 100 805 0 0 {name=l15 lab=sel_n}
C {sky130_fd_pr/nfet3_01v8.sym} 0 860 0 0 {name=M22 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 890 20 950 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 750 0 0 {name=M23 L=0.5 W=1 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 650 220 720 {}
N 160 750 160 805 {}
N 160 805 160 860 {}
N 160 750 180 750 {}
N 160 860 180 860 {}
N 220 780 220 805 {}
N 220 805 220 830 {}
N 220 805 540 805 {}
C {devices/lab_wire.sym} 400 805 0 0 {name=l16 lab=sel_p}
C {sky130_fd_pr/nfet3_01v8.sym} 200 860 0 0 {name=M24 L=0.5 W=0.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 890 220 950 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 860 0 0 {name=M25 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 805 540 860 {}
N 540 860 580 860 {}
N 620 890 620 950 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 820 860 0 1 {name=M26 L=1 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 805 100 920 {}
N 100 920 860 920 {}
N 860 920 860 860 {}
N 860 860 840 860 {}
N 800 890 800 950 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 640 750 0 1 {name=M27 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 650 620 720 {}
N 620 780 620 790 {}
N 620 790 620 810 {}
N 620 810 620 820 {}
N 620 820 620 830 {}
N 620 790 740 790 {}
N 740 790 740 750 {}
N 740 750 760 750 {}
C {devices/lab_wire.sym} 620 810 0 0 {name=l17 lab=sel_lo}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 780 750 0 0 {name=M28 L=2 W=0.5 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 650 800 720 {}
N 800 780 800 800 {}
N 800 800 800 810 {}
N 800 810 800 830 {}
N 800 800 660 800 {}
N 660 800 660 750 {}
N 660 750 640 750 {}
C {devices/lab_wire.sym} 800 810 0 0 {name=l18 lab=sel_hi}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 750 0 0 {name=Mselect_up L=0.5 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 650 1020 720 {}
N 960 750 980 750 {}
N 960 860 980 860 {}
N 800 810 960 810 {}
N 960 750 960 810 {}
N 960 810 960 860 {}
N 1020 780 1020 805 {}
N 1020 805 1020 830 {}
N 1020 805 1140 805 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 860 0 0 {name=Mselect_down L=1 W=1 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 890 1020 950 {}
