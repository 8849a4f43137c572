v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude detector} -400 -1100 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=IP}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=IN}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=QP}
C {devices/ipin.sym} -400 -690 0 0 {name=p8 lab=QN}
C {devices/opin.sym} -400 -660 0 0 {name=p9 lab=RECT}
C {devices/opin.sym} -400 -630 0 0 {name=p10 lab=THR}
T {Rectifier} 0 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MFIP W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=p11 lab=vdet}
C {devices/lab_pin.sym} -20 -800 0 0 {name=p12 lab=IP}
C {devices/lab_pin.sym} 20 -770 0 1 {name=p13 lab=hold}
C {devices/lab_pin.sym} 20 -800 0 1 {name=p14 lab=VSSA}
T {10 uA at low overdrive
for rectifier gain, L=0.3
for Vt matching} -20 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MFIN W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=p15 lab=vdet}
C {devices/lab_pin.sym} 180 -800 0 0 {name=p16 lab=IN}
C {devices/lab_pin.sym} 220 -770 0 1 {name=p17 lab=hold}
C {devices/lab_pin.sym} 220 -800 0 1 {name=p18 lab=VSSA}
T {as MFIP, same load
on every tank node} 180 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MFQP W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=p19 lab=vdet}
C {devices/lab_pin.sym} 380 -800 0 0 {name=p20 lab=QP}
C {devices/lab_pin.sym} 420 -770 0 1 {name=p21 lab=hold}
C {devices/lab_pin.sym} 420 -800 0 1 {name=p22 lab=VSSA}
T {as MFIP} 380 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MFQN W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=p23 lab=vdet}
C {devices/lab_pin.sym} 580 -800 0 0 {name=p24 lab=QN}
C {devices/lab_pin.sym} 620 -770 0 1 {name=p25 lab=hold}
C {devices/lab_pin.sym} 620 -800 0 1 {name=p26 lab=VSSA}
T {as MFIP} 580 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -800 0 0 {name=CH model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -830 0 1 {name=p27 lab=hold}
C {devices/lab_pin.sym} 800 -770 0 1 {name=p28 lab=VSSA}
T {0.13 pF peak hold,
slews 0.3 V/ns on
the 40 uA sink} 780 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -800 0 0 {name=ROFF W=2.85 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=p29 lab=hold}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=p30 lab=sink}
C {devices/lab_pin.sym} 980 -800 0 0 {name=p31 lab=VSSA}
T {36 mV at 40 uA; at low
res and -40 C still over
5 sigma of the trip
offset at zero swing;
wide for matching} 980 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -800 0 0 {name=RF1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=p32 lab=sink}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=p33 lab=mid}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=p34 lab=VSSA}
T {two 9 kohm, 0.1 pF
sections, RECT within
4 ns of the envelope} 1180 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -800 0 0 {name=CF1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -830 0 1 {name=p35 lab=mid}
C {devices/lab_pin.sym} 1350 -770 0 1 {name=p36 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1500 -800 0 0 {name=RF2 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=p37 lab=mid}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=p38 lab=RECT}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=p39 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -800 0 0 {name=CF2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -830 0 1 {name=p40 lab=RECT}
C {devices/lab_pin.sym} 1650 -770 0 1 {name=p41 lab=VSSA}
T {RECT has two poles so that it lags a fast CM step more
than THR does. A single pole leads THR by tens of mV for
about 1 ns after the step, enough to trip the comparator.} 1180 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MK1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=p42 lab=sink}
C {devices/lab_pin.sym} -20 -560 0 0 {name=p43 lab=VBN}
C {devices/lab_pin.sym} 20 -530 0 1 {name=p44 lab=VSSA}
C {devices/lab_pin.sym} 20 -560 0 1 {name=p45 lab=VSSA}
T {copy of the VBN
diode, 10 uA} -20 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=MK2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=p46 lab=sink}
C {devices/lab_pin.sym} 180 -560 0 0 {name=p47 lab=VBN}
C {devices/lab_pin.sym} 220 -530 0 1 {name=p48 lab=VSSA}
C {devices/lab_pin.sym} 220 -560 0 1 {name=p49 lab=VSSA}
T {as MK1} 180 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MK3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=p50 lab=sink}
C {devices/lab_pin.sym} 380 -560 0 0 {name=p51 lab=VBN}
C {devices/lab_pin.sym} 420 -530 0 1 {name=p52 lab=VSSA}
C {devices/lab_pin.sym} 420 -560 0 1 {name=p53 lab=VSSA}
T {as MK1} 380 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=MK4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=p54 lab=sink}
C {devices/lab_pin.sym} 580 -560 0 0 {name=p55 lab=VBN}
C {devices/lab_pin.sym} 620 -530 0 1 {name=p56 lab=VSSA}
C {devices/lab_pin.sym} 620 -560 0 1 {name=p57 lab=VSSA}
T {as MK1} 580 -510 0 0 0.2 0.2 {}
T {Threshold replica} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RCMIP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=p58 lab=IP}
C {devices/lab_pin.sym} 0 -270 0 1 {name=p59 lab=cm}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p60 lab=VSSA}
T {51 kohm, light
tank load} -20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=RCMIN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -330 0 1 {name=p61 lab=IN}
C {devices/lab_pin.sym} 150 -270 0 1 {name=p62 lab=cm}
C {devices/lab_pin.sym} 130 -300 0 0 {name=p63 lab=VSSA}
T {as RCMIP} 130 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RCMQP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=p64 lab=QP}
C {devices/lab_pin.sym} 300 -270 0 1 {name=p65 lab=cm}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p66 lab=VSSA}
T {as RCMIP} 280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=RCMQN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -330 0 1 {name=p67 lab=QN}
C {devices/lab_pin.sym} 450 -270 0 1 {name=p68 lab=cm}
C {devices/lab_pin.sym} 430 -300 0 0 {name=p69 lab=VSSA}
T {as RCMIP} 430 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MFR W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=p70 lab=vdet}
C {devices/lab_pin.sym} 680 -300 0 0 {name=p71 lab=cm}
C {devices/lab_pin.sym} 720 -270 0 1 {name=p72 lab=rhold}
C {devices/lab_pin.sym} 720 -300 0 1 {name=p73 lab=VSSA}
T {one rectifier follower
at the same density; small
gate keeps the cm pole
near 0.2 ns} 680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CHR model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=p74 lab=rhold}
C {devices/lab_pin.sym} 900 -270 0 1 {name=p75 lab=VSSA}
T {quarter of CH for
a quarter of the
current} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=RFR W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=p76 lab=rhold}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=p77 lab=THR}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=p78 lab=VSSA}
T {as RF2, so both comparator
inputs see the same source
for its kickback; one section,
so THR leads RECT on a CM step} 1080 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -300 0 0 {name=CFR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -330 0 1 {name=p79 lab=THR}
C {devices/lab_pin.sym} 1250 -270 0 1 {name=p80 lab=VSSA}
T {equal to CF2, so the
comparator kickback is
common mode} 1230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MKR W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=p81 lab=rhold}
C {devices/lab_pin.sym} 680 -100 0 0 {name=p82 lab=VBN}
C {devices/lab_pin.sym} 720 -70 0 1 {name=p83 lab=VSSA}
C {devices/lab_pin.sym} 720 -100 0 1 {name=p84 lab=VSSA}
T {as MK1, 10 uA} 680 -50 0 0 0.2 0.2 {}
T {Power-down} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MENP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=p85 lab=enb}
C {devices/lab_pin.sym} -20 200 0 0 {name=p86 lab=EN}
C {devices/lab_pin.sym} 20 170 0 1 {name=p87 lab=VDDA}
C {devices/lab_pin.sym} 20 200 0 1 {name=p88 lab=VDDA}
T {minimum inverter,
drives gates only} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p89 lab=enb}
C {devices/lab_pin.sym} -20 300 0 0 {name=p90 lab=EN}
C {devices/lab_pin.sym} 20 330 0 1 {name=p91 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 1 {name=p92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MDR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=p93 lab=RECT}
C {devices/lab_pin.sym} 280 250 0 0 {name=p94 lab=enb}
C {devices/lab_pin.sym} 320 280 0 1 {name=p95 lab=VSSA}
C {devices/lab_pin.sym} 320 250 0 1 {name=p96 lab=VSSA}
T {empties the filter
in a few ns} 280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MDT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=p97 lab=THR}
C {devices/lab_pin.sym} 480 250 0 0 {name=p98 lab=enb}
C {devices/lab_pin.sym} 520 280 0 1 {name=p99 lab=VSSA}
C {devices/lab_pin.sym} 520 250 0 1 {name=p100 lab=VSSA}
T {as MDR} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 200 0 0 {name=MHP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=p101 lab=vdet}
C {devices/lab_pin.sym} 680 200 0 0 {name=p102 lab=enb}
C {devices/lab_pin.sym} 720 170 0 1 {name=p103 lab=VDDA}
C {devices/lab_pin.sym} 720 200 0 1 {name=p104 lab=VDDA}
T {follower supply switch,
50 mV at 50 uA, hvt for
low leakage when off} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=p105 lab=vdet}
C {devices/lab_pin.sym} 680 300 0 0 {name=p106 lab=enb}
C {devices/lab_pin.sym} 720 330 0 1 {name=p107 lab=VSSA}
C {devices/lab_pin.sym} 720 300 0 1 {name=p108 lab=VSSA}
T {holds vdet low} 760 310 0 0 0.2 0.2 {}
T {estimated wire loads} 1900 -1000 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1900 -880 0 0 {name=CW1 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 1900 -890 0 1 {name=p109 lab=hold}
C {devices/parax_cap.sym} 2000 -880 0 0 {name=CW2 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 2000 -890 0 1 {name=p110 lab=sink}
C {devices/parax_cap.sym} 2100 -880 0 0 {name=CW3 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 2100 -890 0 1 {name=p111 lab=mid}
C {devices/parax_cap.sym} 2200 -880 0 0 {name=CW4 gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 2200 -890 0 1 {name=p112 lab=RECT}
C {devices/parax_cap.sym} 2300 -880 0 0 {name=CW5 gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 2300 -890 0 1 {name=p113 lab=vdet}
C {devices/parax_cap.sym} 1900 -760 0 0 {name=CW6 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 1900 -770 0 1 {name=p114 lab=cm}
C {devices/parax_cap.sym} 2000 -760 0 0 {name=CW7 gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 2000 -770 0 1 {name=p115 lab=rhold}
C {devices/parax_cap.sym} 2100 -760 0 0 {name=CW8 gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 2100 -770 0 1 {name=p116 lab=THR}
C {devices/parax_cap.sym} 1900 -640 0 0 {name=CW9 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 1900 -650 0 1 {name=p117 lab=IP}
C {devices/parax_cap.sym} 2000 -640 0 0 {name=CW10 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 2000 -650 0 1 {name=p118 lab=IN}
C {devices/parax_cap.sym} 2100 -640 0 0 {name=CW11 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 2100 -650 0 1 {name=p119 lab=QP}
C {devices/parax_cap.sym} 2200 -640 0 0 {name=CW12 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 2200 -650 0 1 {name=p120 lab=QN}
