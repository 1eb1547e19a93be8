v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_reset_gate lab=reset_gate}
C {devices/ipin.sym} -400 40 0 0 {name=p_transfer_gate lab=transfer_gate}
C {devices/ipin.sym} -400 80 0 0 {name=p_select_gate lab=select_gate}
C {devices/iopin.sym} -400 120 0 0 {name=p_photodiode lab=photodiode}
C {devices/iopin.sym} -400 160 0 0 {name=p_col lab=col}
C {devices/iopin.sym} -400 200 0 0 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mreset L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=reset_gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd5}
T {hard reset to vdd5, minimum W, L 1 to cut its subthreshold leak onto fd at 125 C} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=Mtransfer L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=fd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=transfer_gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=photodiode}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {minimum W for the least n+ on fd, the transfer is threshold-limited} 490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=Mfollower L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=sf_drain}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=fd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=col}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {follower, W 2 keeps its overdrive at 4 uA small for a high column reset level} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=Mselect L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=select_gate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=sf_drain}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd5}
T {select in the follower drain, wide so its drop leaves the follower saturated} 1290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cfd model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=fd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
T {50 fF, most of the floating diffusion. The 9 pA that the transfer gate drain junction leaks at 125 C droops it by about 1 mV over 5.3 us} 1690 -50 0 0 0.2 0.2 {}
