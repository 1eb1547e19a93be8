v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} -400 40 0 0 {name=p_tx lab=tx}
C {devices/ipin.sym} -400 80 0 0 {name=p_sel lab=sel}
C {devices/opin.sym} -400 120 0 0 {name=p_reset_gate lab=reset_gate}
C {devices/opin.sym} -400 160 0 0 {name=p_transfer_gate lab=transfer_gate}
C {devices/opin.sym} -400 200 0 0 {name=p_select_gate lab=select_gate}
C {devices/iopin.sym} -400 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} -400 320 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=rst_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {L 0.5 for low leakage at 125 C} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=rst_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=rst_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=rst_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=rst_p}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=rst_n}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 lab=rst_lo}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=rst_p}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=vss}
T {wide pull-down wins against the pfet with only 1.62 V of gate drive at ss_cold} 890 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l21 lab=rst_hi}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l22 lab=rst_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M7 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 lab=rst_lo}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=rst_hi}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 lab=vdd5}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd5}
T {weak cross-coupled load} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M8 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 lab=rst_hi}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=rst_lo}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l31 lab=vdd5}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=Mreset_up L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l33 lab=reset_gate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=rst_hi}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l35 lab=vdd5}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=vdd5}
T {output driver for one gate line} 1690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=Mreset_down L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l37 lab=reset_gate}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 lab=rst_hi}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l41 lab=tx_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=tx}
C {devices/lab_pin.sym} 20 970 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l45 lab=tx_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l46 lab=tx}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l49 lab=tx_p}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l50 lab=tx_n}
C {devices/lab_pin.sym} 420 970 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l53 lab=tx_p}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l54 lab=tx_n}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l57 lab=tx_lo}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l58 lab=tx_p}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M16 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l61 lab=tx_hi}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l62 lab=tx_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=M17 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l65 lab=tx_lo}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l66 lab=tx_hi}
C {devices/lab_pin.sym} 820 970 0 1 {name=l67 lab=vdd5}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l68 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M18 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l69 lab=tx_hi}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l70 lab=tx_lo}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l71 lab=vdd5}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l72 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1000 0 0 {name=Mtransfer_up L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l73 lab=transfer_gate}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l74 lab=tx_lo}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l75 lab=vdd5}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l76 lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=Mtransfer_down L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l77 lab=transfer_gate}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l78 lab=tx_lo}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l81 lab=sel_n}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l82 lab=sel}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M22 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l85 lab=sel_n}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l86 lab=sel}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l89 lab=sel_p}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l90 lab=sel_n}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M24 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l93 lab=sel_p}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l94 lab=sel_n}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2200 0 0 {name=M25 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l97 lab=sel_lo}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l98 lab=sel_p}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2200 0 0 {name=M26 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l101 lab=sel_hi}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l102 lab=sel_n}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=M27 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l105 lab=sel_lo}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l106 lab=sel_hi}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l107 lab=vdd5}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l108 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M28 L=2 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l109 lab=sel_hi}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l110 lab=sel_lo}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l111 lab=vdd5}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l112 lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2000 0 0 {name=Mselect_up L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l113 lab=select_gate}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l114 lab=sel_hi}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l115 lab=vdd5}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l116 lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2200 0 0 {name=Mselect_down L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l117 lab=select_gate}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l118 lab=sel_hi}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l120 lab=vss}
