v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -120 0 0 {name=p_reset_gate lab=reset_gate}
C {devices/ipin.sym} 100 80 0 0 {name=p_transfer_gate lab=transfer_gate}
C {devices/ipin.sym} 820 -120 0 0 {name=p_select_gate lab=select_gate}
C {devices/iopin.sym} 100 150 0 1 {name=p_photodiode lab=photodiode}
C {devices/iopin.sym} 1500 100 0 0 {name=p_col lab=col}
C {devices/iopin.sym} 0 -200 0 1 {name=p_vdd5 lab=vdd5}
C {devices/iopin.sym} 0 200 0 1 {name=p_vss lab=vss}
N 0 -200 220 -200 {}
N 220 -200 1020 -200 {}
N 0 200 620 200 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 -120 0 0 {name=Mreset L=1 W=0.42 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -200 220 -150 {}
N 100 -120 180 -120 {}
T {hard reset to vdd5, minimum W, L 1 to cut its subthreshold leak onto fd at 125 C} 250 -165 0 0 0.2 0.2 {}
N 220 -90 220 0 {}
N 220 0 620 0 {}
C {devices/lab_wire.sym} 620 0 0 0 {name=l1 lab=fd}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 80 0 0 {name=Mtransfer L=0.5 W=0.42 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 0 220 50 {}
N 100 80 180 80 {}
N 220 110 220 150 {}
N 100 150 220 150 {}
T {minimum W for the least n+ on fd, the transfer is threshold-limited} 250 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=Cfd model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 620 0 620 30 {}
N 620 90 620 200 {}
T {50 fF, most of the floating diffusion. The 9 pA that the
transfer gate drain junction leaks at 125 C droops it
by about 1 mV over 5.3 us} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 -120 0 0 {name=Mselect L=0.5 W=2 body=vdd5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -200 1020 -150 {}
N 820 -120 980 -120 {}
T {select in the follower drain, wide so its drop
leaves the follower saturated} 1060 -190 0 0 0.2 0.2 {}
N 1020 -90 1020 -60 {}
C {devices/lab_wire.sym} 1020 -60 0 0 {name=l2 lab=sf_drain}
N 1020 -60 1020 -30 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 0 0 0 {name=Mfollower L=0.5 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 0 980 0 {}
N 1020 30 1020 100 {}
N 1020 100 1500 100 {}
T {follower, W 2 keeps its overdrive at 4 uA
small for a high column reset level} 1140 10 0 0 0.2 0.2 {}
