v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 1 {name=p_col lab=col}
C {devices/ipin.sym} 60 140 0 0 {name=p_vbias lab=vbias}
C {devices/ipin.sym} 60 -60 0 0 {name=p_vcasc lab=vcasc}
C {devices/iopin.sym} 0 300 0 1 {name=p_vssa lab=vssa}
C {devices/iopin.sym} 0 380 0 1 {name=p_vss lab=vss}
N 0 -100 220 -100 {}
N 0 300 220 300 {}
N 60 -60 180 -60 {}
N 60 140 180 140 {}
C {devices/lab_wire.sym} 220 100 0 0 {name=l1 lab=mid}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=2 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 200 0 0 {name=M2 L=4 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 220 -100 220 -30 {}
N 180 -60 180 0 {}
N 220 30 220 100 {}
N 220 100 220 170 {}
N 180 140 180 200 {}
N 220 230 220 300 {}
N 220 -100 420 -100 {}
N 180 -60 380 -60 {}
N 220 100 420 100 {}
N 180 140 380 140 {}
N 220 300 420 300 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 0 0 0 {name=M3 L=2 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 200 0 0 {name=M4 L=4 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 -100 420 -30 {}
N 380 -60 380 0 {}
N 420 30 420 100 {}
N 420 100 420 170 {}
N 380 140 380 200 {}
N 420 230 420 300 {}
N 420 -100 620 -100 {}
N 380 -60 580 -60 {}
N 420 100 620 100 {}
N 380 140 580 140 {}
N 420 300 620 300 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 0 0 0 {name=M5 L=2 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 200 0 0 {name=M6 L=4 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 -100 620 -30 {}
N 580 -60 580 0 {}
N 620 30 620 100 {}
N 620 100 620 170 {}
N 580 140 580 200 {}
N 620 230 620 300 {}
N 620 -100 820 -100 {}
N 580 -60 780 -60 {}
N 620 100 820 100 {}
N 580 140 780 140 {}
N 620 300 820 300 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 0 0 0 {name=M7 L=2 W=4 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 200 0 0 {name=M8 L=4 W=2 body=vss nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 -100 820 -30 {}
N 780 -60 780 0 {}
N 820 30 820 100 {}
N 820 100 820 170 {}
N 780 140 780 200 {}
N 820 230 820 300 {}
T {cascode unit, matches the bias copy} 960 -50 0 0 0.2 0.2 {}
T {bottom unit, 1 uA each, four for 4 uA} 960 150 0 0 0.2 0.2 {}
T {sources return on vssa, the input's quiet ground; bodies on the substrate (vss)} 960 280 0 0 0.2 0.2 {}
