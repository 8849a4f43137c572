v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} 40 -620 0 0 0.5 0.5 {}
C {devices/iopin.sym} 60 -540 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 140 -540 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 220 -540 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 300 -540 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 380 -540 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=MPEN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l4 lab=VDDA}
T {enable complement, static, minimum size} 160 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l8 lab=VSSA}
T {standard Vt, off in power-down} 160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -440 0 0 {name=CAC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l9 lab=IN}
C {devices/lab_pin.sym} 1020 -410 0 0 {name=l10 lab=GATE}
T {288 fF, about 6x the gate node, so close to 90% of the tank swing reaches GATE} 1060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -300 0 0 {name=RFB W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l11 lab=MID}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l12 lab=FB}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l13 lab=VSSA}
T {about 60 kohm, bias settles within 45 ns of EN,
with the tank common-mode ramp included.
A larger value adds little input resistance, which the inverter's Miller loss sets} 1060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -180 0 0 {name=MSW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l14 lab=FB}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l15 lab=GATE}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l17 lab=VSSA}
T {opens the bias loop in power-down,
low Vt to conduct at the 0.8 V bias at ss -40 C} 1060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l18 lab=GATE}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l20 lab=ENB}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l21 lab=VSSA}
T {holds GATE low in power-down, minimum size to keep GATE light} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -420 0 0 {name=MP1 W=14 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l23 lab=MID}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l24 lab=GATE}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l25 lab=VDDA}
T {low Vt for overdrive at 1.71 V -40 C, L is the lvt minimum,
width set by delay mismatch and the 50 fF input limit} 1960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=MN1 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l26 lab=MID}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l28 lab=GATE}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l29 lab=VSSA}
T {low Vt, half the pfet width so the bias point
follows the output inverter's trip point over corners} 1960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=MP2 W=10 L=0.18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l32 lab=MID}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l33 lab=VDDA}
T {L above minimum cuts off-state leakage in power-down,
width sized for two 10 um mixer gates} 1960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 0 {name=MN2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l34 lab=OUT}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l36 lab=MID}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l37 lab=VSSA}
T {standard Vt, 2.5x below the pfet for a duty cycle of 48 to 52%
at every corner with a 0.4 Vpp input} 1960 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 100 160 0 0 {name=CW1 gnd=VSSA value=4f m=1}
C {devices/lab_pin.sym} 100 150 0 0 {name=l38 lab=IN}
C {devices/parax_cap.sym} 220 160 0 0 {name=CW2 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l39 lab=GATE}
C {devices/parax_cap.sym} 340 160 0 0 {name=CW3 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 340 150 0 0 {name=l40 lab=MID}
C {devices/parax_cap.sym} 460 160 0 0 {name=CW4 gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 460 150 0 0 {name=l41 lab=OUT}
T {estimated wire load} 100 80 0 0 0.2 0.2 {}
