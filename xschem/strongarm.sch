v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -1100 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=EN}
C {devices/opin.sym} -400 -720 0 0 {name=p7 lab=DET}
T {Preamplifier and regeneration} 0 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -860 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=p8 lab=tail}
C {devices/lab_pin.sym} 280 -860 0 0 {name=p9 lab=clkb}
C {devices/lab_pin.sym} 320 -890 0 1 {name=p10 lab=VDDA}
C {devices/lab_pin.sym} 320 -860 0 1 {name=p11 lab=VDDA}
T {hvt for low idle leakage,
2 um for a fast first stage} 280 -815 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -740 0 0 {name=MIP W=12 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -710 0 1 {name=p12 lab=dp}
C {devices/lab_pin.sym} 180 -740 0 0 {name=p13 lab=INP}
C {devices/lab_pin.sym} 220 -770 0 1 {name=p14 lab=tail}
C {devices/lab_pin.sym} 220 -740 0 1 {name=p15 lab=VDDA}
T {standard Vt, 6 um2 each
for 2.4 mV Vt sigma; inputs at
0.15 to 0.55 V leave 1.1 V of Vgs} 180 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -740 0 0 {name=MIN W=12 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -710 0 1 {name=p16 lab=dn}
C {devices/lab_pin.sym} 380 -740 0 0 {name=p17 lab=INN}
C {devices/lab_pin.sym} 420 -770 0 1 {name=p18 lab=tail}
C {devices/lab_pin.sym} 420 -740 0 1 {name=p19 lab=VDDA}
T {as MIP} 380 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 0 {name=MXP W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=p20 lab=xp}
C {devices/lab_pin.sym} 180 -620 0 0 {name=p21 lab=xn}
C {devices/lab_pin.sym} 220 -650 0 1 {name=p22 lab=dp}
C {devices/lab_pin.sym} 220 -620 0 1 {name=p23 lab=VDDA}
T {regenerative pfets,
L=0.3 for matching, 5 mV Vt
sigma before the first stage gain} 180 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -620 0 0 {name=MXN W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=p24 lab=xn}
C {devices/lab_pin.sym} 380 -620 0 0 {name=p25 lab=xp}
C {devices/lab_pin.sym} 420 -650 0 1 {name=p26 lab=dn}
C {devices/lab_pin.sym} 420 -620 0 1 {name=p27 lab=VDDA}
T {as MXP} 380 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MLP W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=p28 lab=xp}
C {devices/lab_pin.sym} 180 -500 0 0 {name=p29 lab=xn}
C {devices/lab_pin.sym} 220 -470 0 1 {name=p30 lab=VSSA}
C {devices/lab_pin.sym} 220 -500 0 1 {name=p31 lab=VSSA}
T {nfet half of the latch,
0.6 um2 for 4.3 mV Vt sigma} 180 -455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MLN W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=p32 lab=xn}
C {devices/lab_pin.sym} 380 -500 0 0 {name=p33 lab=xp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=p34 lab=VSSA}
C {devices/lab_pin.sym} 420 -500 0 1 {name=p35 lab=VSSA}
T {as MLP} 380 -455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=MRDP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -650 0 1 {name=p36 lab=dp}
C {devices/lab_pin.sym} 680 -620 0 0 {name=p37 lab=clkb}
C {devices/lab_pin.sym} 720 -590 0 1 {name=p38 lab=VSSA}
C {devices/lab_pin.sym} 720 -620 0 1 {name=p39 lab=VSSA}
T {precharge to VSSA,
minimum size} 680 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -620 0 0 {name=MRDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -650 0 1 {name=p40 lab=dn}
C {devices/lab_pin.sym} 830 -620 0 0 {name=p41 lab=clkb}
C {devices/lab_pin.sym} 870 -590 0 1 {name=p42 lab=VSSA}
C {devices/lab_pin.sym} 870 -620 0 1 {name=p43 lab=VSSA}
T {as MRDP} 830 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 0 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=p44 lab=xp}
C {devices/lab_pin.sym} 980 -620 0 0 {name=p45 lab=clkb}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=p46 lab=VSSA}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=p47 lab=VSSA}
T {as MRDP} 980 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -620 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -650 0 1 {name=p48 lab=xn}
C {devices/lab_pin.sym} 1130 -620 0 0 {name=p49 lab=clkb}
C {devices/lab_pin.sym} 1170 -590 0 1 {name=p50 lab=VSSA}
C {devices/lab_pin.sym} 1170 -620 0 1 {name=p51 lab=VSSA}
T {as MRDP} 1130 -575 0 0 0.15 0.15 {}
T {Clock gate} 0 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MGP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p52 lab=clkb}
C {devices/lab_pin.sym} -20 -260 0 0 {name=p53 lab=CLK}
C {devices/lab_pin.sym} 20 -290 0 1 {name=p54 lab=VDDA}
C {devices/lab_pin.sym} 20 -260 0 1 {name=p55 lab=VDDA}
T {NAND of CLK and EN,
EN low holds precharge} -20 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -260 0 0 {name=MGP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=p56 lab=clkb}
C {devices/lab_pin.sym} 130 -260 0 0 {name=p57 lab=EN}
C {devices/lab_pin.sym} 170 -290 0 1 {name=p58 lab=VDDA}
C {devices/lab_pin.sym} 170 -260 0 1 {name=p59 lab=VDDA}
T {as MGP1} 130 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MGN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p60 lab=clkb}
C {devices/lab_pin.sym} -20 -140 0 0 {name=p61 lab=CLK}
C {devices/lab_pin.sym} 20 -110 0 1 {name=p62 lab=gs}
C {devices/lab_pin.sym} 20 -140 0 1 {name=p63 lab=VSSA}
T {as MGP1} -20 -95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MGN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p64 lab=gs}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p65 lab=EN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=p66 lab=VSSA}
C {devices/lab_pin.sym} 20 -40 0 1 {name=p67 lab=VSSA}
T {as MGP1} -20 5 0 0 0.15 0.15 {}
T {Output buffers} 500 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MBPN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=p68 lab=setb}
C {devices/lab_pin.sym} 480 -260 0 0 {name=p69 lab=xn}
C {devices/lab_pin.sym} 520 -290 0 1 {name=p70 lab=VDDA}
C {devices/lab_pin.sym} 520 -260 0 1 {name=p71 lab=VDDA}
T {equal inverters on xp, xn
keep the latch balanced} 480 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=p72 lab=setb}
C {devices/lab_pin.sym} 480 -140 0 0 {name=p73 lab=xn}
C {devices/lab_pin.sym} 520 -110 0 1 {name=p74 lab=VSSA}
C {devices/lab_pin.sym} 520 -140 0 1 {name=p75 lab=VSSA}
T {as MBPN} 480 -95 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=MBPP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=p76 lab=rstb}
C {devices/lab_pin.sym} 680 -260 0 0 {name=p77 lab=xp}
C {devices/lab_pin.sym} 720 -290 0 1 {name=p78 lab=VDDA}
C {devices/lab_pin.sym} 720 -260 0 1 {name=p79 lab=VDDA}
T {as MBPN} 680 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MBNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=p80 lab=rstb}
C {devices/lab_pin.sym} 680 -140 0 0 {name=p81 lab=xp}
C {devices/lab_pin.sym} 720 -110 0 1 {name=p82 lab=VSSA}
C {devices/lab_pin.sym} 720 -140 0 1 {name=p83 lab=VSSA}
T {as MBPN} 680 -95 0 0 0.15 0.15 {}
T {Latch} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MQP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=p84 lab=DET}
C {devices/lab_pin.sym} -20 200 0 0 {name=p85 lab=setb}
C {devices/lab_pin.sym} 20 170 0 1 {name=p86 lab=VDDA}
C {devices/lab_pin.sym} 20 200 0 1 {name=p87 lab=VDDA}
T {hvt pull-ups on DET,
low leakage with DET = 0} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 200 0 0 {name=MQP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 170 230 0 1 {name=p88 lab=DET}
C {devices/lab_pin.sym} 130 200 0 0 {name=p89 lab=detb}
C {devices/lab_pin.sym} 170 170 0 1 {name=p90 lab=VDDA}
C {devices/lab_pin.sym} 170 200 0 1 {name=p91 lab=VDDA}
T {as MQP1} 130 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=p92 lab=DET}
C {devices/lab_pin.sym} -20 320 0 0 {name=p93 lab=setb}
C {devices/lab_pin.sym} 20 350 0 1 {name=p94 lab=qs}
C {devices/lab_pin.sym} 20 320 0 1 {name=p95 lab=VSSA}
T {series pair, 0.84 um} -20 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MQN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=p96 lab=qs}
C {devices/lab_pin.sym} -20 420 0 0 {name=p97 lab=detb}
C {devices/lab_pin.sym} 20 450 0 1 {name=p98 lab=VSSA}
C {devices/lab_pin.sym} 20 420 0 1 {name=p99 lab=VSSA}
T {as MQN1} -20 465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=p100 lab=detb}
C {devices/lab_pin.sym} 380 200 0 0 {name=p101 lab=rstb}
C {devices/lab_pin.sym} 420 170 0 1 {name=p102 lab=VDDA}
C {devices/lab_pin.sym} 420 200 0 1 {name=p103 lab=VDDA}
T {NAND3 with EN, so EN low
forces detb high and DET to 0} 380 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 230 0 1 {name=p104 lab=detb}
C {devices/lab_pin.sym} 530 200 0 0 {name=p105 lab=DET}
C {devices/lab_pin.sym} 570 170 0 1 {name=p106 lab=VDDA}
C {devices/lab_pin.sym} 570 200 0 1 {name=p107 lab=VDDA}
T {as MBP1} 530 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MBP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=p108 lab=detb}
C {devices/lab_pin.sym} 680 200 0 0 {name=p109 lab=EN}
C {devices/lab_pin.sym} 720 170 0 1 {name=p110 lab=VDDA}
C {devices/lab_pin.sym} 720 200 0 1 {name=p111 lab=VDDA}
T {as MBP1} 680 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MBN1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=p112 lab=detb}
C {devices/lab_pin.sym} 380 320 0 0 {name=p113 lab=rstb}
C {devices/lab_pin.sym} 420 350 0 1 {name=p114 lab=bs1}
C {devices/lab_pin.sym} 420 320 0 1 {name=p115 lab=VSSA}
T {three in series,
1.5 times wider} 380 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MBN2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=p116 lab=bs1}
C {devices/lab_pin.sym} 380 420 0 0 {name=p117 lab=DET}
C {devices/lab_pin.sym} 420 450 0 1 {name=p118 lab=bs2}
C {devices/lab_pin.sym} 420 420 0 1 {name=p119 lab=VSSA}
T {as MBN1} 380 465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MBN3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=p120 lab=bs2}
C {devices/lab_pin.sym} 380 520 0 0 {name=p121 lab=EN}
C {devices/lab_pin.sym} 420 550 0 1 {name=p122 lab=VSSA}
C {devices/lab_pin.sym} 420 520 0 1 {name=p123 lab=VSSA}
T {as MBN1} 380 565 0 0 0.15 0.15 {}
T {estimated wire loads} 1400 -960 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1400 -880 0 0 {name=CW1 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 1400 -890 0 1 {name=p124 lab=tail}
C {devices/parax_cap.sym} 1500 -880 0 0 {name=CW2 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 1500 -890 0 1 {name=p125 lab=dp}
C {devices/parax_cap.sym} 1600 -880 0 0 {name=CW3 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 1600 -890 0 1 {name=p126 lab=dn}
C {devices/parax_cap.sym} 1700 -880 0 0 {name=CW4 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 1700 -890 0 1 {name=p127 lab=xp}
C {devices/parax_cap.sym} 1800 -880 0 0 {name=CW5 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 1800 -890 0 1 {name=p128 lab=xn}
C {devices/parax_cap.sym} 1900 -880 0 0 {name=CW6 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 1900 -890 0 1 {name=p129 lab=clkb}
C {devices/parax_cap.sym} 2000 -880 0 0 {name=CW7 gnd=VSSA value=2f m=1}
C {devices/lab_pin.sym} 2000 -890 0 1 {name=p130 lab=DET}
