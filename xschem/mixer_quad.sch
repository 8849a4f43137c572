v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer switch quad} 40 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} 60 -300 0 0 {name=p1 lab=LOP}
C {devices/ipin.sym} 140 -300 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} 220 -300 0 0 {name=p3 lab=RFP}
C {devices/iopin.sym} 300 -300 0 0 {name=p4 lab=RFN}
C {devices/iopin.sym} 380 -300 0 0 {name=p5 lab=IFP}
C {devices/iopin.sym} 460 -300 0 0 {name=p6 lab=IFN}
C {devices/iopin.sym} 540 -300 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 120 -160 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -190 0 1 {name=l1 lab=RFP}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l2 lab=LOP}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l3 lab=IFP}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l4 lab=VSSA}
T {RFP to IFP on LOP, 10 um for low on-resistance} 180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l5 lab=RFN}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 lab=LOP}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l7 lab=IFN}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l8 lab=VSSA}
T {RFN to IFN on LOP, 10 um for low on-resistance} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -160 0 0 {name=M3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l9 lab=RFP}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l10 lab=LON}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l11 lab=IFN}
C {devices/lab_pin.sym} 860 -160 0 1 {name=l12 lab=VSSA}
T {RFP to IFN on LON, 10 um for low on-resistance} 900 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M4 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l13 lab=RFN}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l14 lab=LON}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l15 lab=IFP}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l16 lab=VSSA}
T {RFN to IFP on LON, 10 um for low on-resistance} 1260 -220 0 0 0.2 0.2 {}
T {Every switch is W = 10 um at minimum L, the receiver's mixer size, with about 75 ohm on-resistance
at full gate drive. The gates of two switches are the load of one LO buffer.} 80 -90 0 0 0.2 0.2 {}
