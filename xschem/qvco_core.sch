v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=VTAIL}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=VVAR}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=VTUNE}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=BANK0}
C {devices/ipin.sym} -400 -690 0 0 {name=p8 lab=BANK1}
C {devices/ipin.sym} -400 -660 0 0 {name=p9 lab=BANK2}
C {devices/iopin.sym} -400 -630 0 0 {name=p10 lab=IP}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=IN}
C {devices/iopin.sym} -400 -570 0 0 {name=p12 lab=QP}
C {devices/iopin.sym} -400 -540 0 0 {name=p13 lab=QN}
T {Coupling: the I core takes Q in phase, the Q core takes I inverted, so I leads Q} 2000 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CCPI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=p20 lab=QP}
C {devices/lab_pin.sym} 2000 630 0 1 {name=p21 lab=spi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CCNI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=p22 lab=QN}
C {devices/lab_pin.sym} 2100 630 0 1 {name=p23 lab=sni}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=CCPQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 570 0 1 {name=p24 lab=IN}
C {devices/lab_pin.sym} 2200 630 0 1 {name=p25 lab=spq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=CCNQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 1 {name=p26 lab=IP}
C {devices/lab_pin.sym} 2300 630 0 1 {name=p27 lab=snq}
T {0.8 pF each: coupling current about equal to core current (m near 1); into the source nodes for a 30 deg or more lead} 2000 660 0 0 0.2 0.2 {}
T {Bank drivers} 2000 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MBP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=p30 lab=VVAR}
C {devices/lab_pin.sym} 1980 900 0 0 {name=p31 lab=BANK0}
C {devices/lab_pin.sym} 2020 930 0 1 {name=p32 lab=bb0}
C {devices/lab_pin.sym} 2020 900 0 1 {name=p33 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MBN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=p34 lab=bb0}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=p35 lab=BANK0}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=p36 lab=VSSA}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=p37 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MBP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=p46 lab=VVAR}
C {devices/lab_pin.sym} 2380 900 0 0 {name=p47 lab=BANK1}
C {devices/lab_pin.sym} 2420 930 0 1 {name=p48 lab=bb1}
C {devices/lab_pin.sym} 2420 900 0 1 {name=p49 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=p50 lab=bb1}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=p51 lab=BANK1}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=p52 lab=VSSA}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=p53 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MBP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=p62 lab=VVAR}
C {devices/lab_pin.sym} 2780 900 0 0 {name=p63 lab=BANK2}
C {devices/lab_pin.sym} 2820 930 0 1 {name=p64 lab=bb2}
C {devices/lab_pin.sym} 2820 900 0 1 {name=p65 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=p66 lab=bb2}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=p67 lab=BANK2}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=p68 lab=VSSA}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=p69 lab=VSSA}
T {bank inverters on VVAR: an off switch keeps its ends at VVAR, so no gate-drain sees more than VVAR plus the swing; the BANK inputs drive the switch gates} 2000 1060 0 0 0.2 0.2 {}
T {I core} 0 -760 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MTI W=800 L=0.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=p101 lab=VDDA}
C {devices/lab_pin.sym} 180 -600 0 0 {name=p102 lab=VTAIL}
C {devices/lab_pin.sym} 220 -570 0 1 {name=p103 lab=spi}
C {devices/lab_pin.sym} 220 -600 0 1 {name=p104 lab=VDDA}
T {tail: 2.4 mA at about 0.2 V Vsd, L=0.5 for output resistance and leakage} 260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=MPI W=200 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 1 {name=p105 lab=spi}
C {devices/lab_pin.sym} 180 -450 0 0 {name=p106 lab=gpi}
C {devices/lab_pin.sym} 220 -420 0 1 {name=p107 lab=IP}
C {devices/lab_pin.sym} 220 -450 0 1 {name=p108 lab=VDDA}
T {pfet half: gm 17 mS at 2.5 mA (tt), Cgs 0.14 pF, well below C1} 260 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MNI W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=p109 lab=IN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=p110 lab=gni}
C {devices/lab_pin.sym} 220 -220 0 1 {name=p111 lab=sni}
C {devices/lab_pin.sym} 220 -250 0 1 {name=p112 lab=VSSA}
T {nfet half: half the pfet width already gives 26 mS, Cgs 54 fF} 260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RS1I W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -280 0 1 {name=p113 lab=sni}
C {devices/lab_pin.sym} 400 -220 0 1 {name=p114 lab=VSSA}
C {devices/lab_pin.sym} 380 -250 0 0 {name=p115 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 480 -250 0 0 {name=RS2I W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -280 0 1 {name=p116 lab=sni}
C {devices/lab_pin.sym} 480 -220 0 1 {name=p117 lab=VSSA}
C {devices/lab_pin.sym} 460 -250 0 0 {name=p118 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 560 -250 0 0 {name=RS3I W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -280 0 1 {name=p119 lab=sni}
C {devices/lab_pin.sym} 560 -220 0 1 {name=p120 lab=VSSA}
C {devices/lab_pin.sym} 540 -250 0 0 {name=p121 lab=VSSA}
T {source resistor: three 129 ohm units for 43 ohm, 0.1 V drop} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -450 0 0 {name=C1PI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -480 0 1 {name=p122 lab=IP}
C {devices/lab_pin.sym} 700 -420 0 1 {name=p123 lab=spi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -450 0 0 {name=C2PI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -480 0 1 {name=p124 lab=spi}
C {devices/lab_pin.sym} 780 -420 0 1 {name=p125 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -450 0 0 {name=C1NI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -480 0 1 {name=p126 lab=IN}
C {devices/lab_pin.sym} 860 -420 0 1 {name=p127 lab=sni}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -450 0 0 {name=C2NI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -480 0 1 {name=p128 lab=sni}
C {devices/lab_pin.sym} 940 -420 0 1 {name=p129 lab=VSSA}
T {Colpitts dividers, C1 = C2 = 0.97 pF: source nodes stay resistive enough for 30 deg coupling lead} 680 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -450 0 0 {name=CGPI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=p130 lab=IN}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=p131 lab=gpi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -450 0 0 {name=CGNI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=p132 lab=IP}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=p133 lab=gni}
T {gate drive from the opposite node, 7 to 20 times Cgs} 1000 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 -450 0 0 {name=RGPI W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -480 0 1 {name=p134 lab=gpi}
C {devices/lab_pin.sym} 1180 -420 0 1 {name=p135 lab=VBP}
C {devices/lab_pin.sym} 1160 -450 0 0 {name=p136 lab=VSSA}
T {2.4 k: gate bias settles in 3 ns at wake, still 35x the CGP reactance} 1180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -450 0 0 {name=RD1I W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -480 0 1 {name=p137 lab=IN}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=p138 lab=gni}
C {devices/lab_pin.sym} 1240 -450 0 0 {name=p139 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1340 -450 0 0 {name=RD2I W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -480 0 1 {name=p140 lab=gni}
C {devices/lab_pin.sym} 1340 -420 0 1 {name=p141 lab=VSSA}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=p142 lab=VSSA}
T {divider 4.9 k / 16.7 k: nfet gate at 0.77 of the tank CM, 5 ns at wake} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=CVAI model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 1 {name=p143 lab=IP}
C {devices/lab_pin.sym} 700 -120 0 1 {name=p144 lab=vai}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -150 0 0 {name=CVBI model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 1 {name=p145 lab=IN}
C {devices/lab_pin.sym} 780 -120 0 1 {name=p146 lab=vbi}
T {5 pF coupling: 7.6% tuning with the varactors below} 680 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 -150 0 0 {name=RVAI W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 -180 0 1 {name=p147 lab=vai}
C {devices/lab_pin.sym} 860 -120 0 1 {name=p148 lab=VVAR}
C {devices/lab_pin.sym} 840 -150 0 0 {name=p149 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 940 -150 0 0 {name=RVBI W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -180 0 1 {name=p150 lab=vbi}
C {devices/lab_pin.sym} 940 -120 0 1 {name=p151 lab=VVAR}
C {devices/lab_pin.sym} 920 -150 0 0 {name=p152 lab=VSSA}
T {3.0 k gate bias: 19 ns with the 6.3 pF of a gate node, shunt Q near 40} 840 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1060 -150 0 0 {name=XVAI model=cap_var_lvt W=5 L=0.18 VM=140 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=p153 lab=vai}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=p154 lab=VTUNE}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=p155 lab=VSSA}
C {sky130_fd_pr/cap_var_lvt.sym} 1180 -150 0 0 {name=XVBI model=cap_var_lvt W=5 L=0.18 VM=140 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1180 -180 0 1 {name=p156 lab=vbi}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=p157 lab=VTUNE}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=p158 lab=VSSA}
T {L=0.18 for varactor Q near 12, 140 units per node. The symbol also writes m=VM, which ngspice applies on top of the model's own vm, so the format is set here without it} 1020 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -150 0 0 {name=CFI model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=p159 lab=IP}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=p160 lab=IN}
T {fixed tank capacitance: sized with the drawn core's wiring, about 0.3 pF across each tank, so that the two smallest tuning margins (ss_cold in code 2, ff_hot in code 5) are about equal} 1280 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CB0AI model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 1 {name=p161 lab=IP}
C {devices/lab_pin.sym} 0 130 0 1 {name=p162 lab=x0i}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS0I W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=p163 lab=x0i}
C {devices/lab_pin.sym} 80 100 0 0 {name=p164 lab=BANK0}
C {devices/lab_pin.sym} 120 130 0 1 {name=p165 lab=y0i}
C {devices/lab_pin.sym} 120 100 0 1 {name=p166 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CB0BI model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=p167 lab=y0i}
C {devices/lab_pin.sym} 200 130 0 1 {name=p168 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 280 100 0 0 {name=RX0I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 70 0 1 {name=p169 lab=x0i}
C {devices/lab_pin.sym} 280 130 0 1 {name=p170 lab=bb0}
C {devices/lab_pin.sym} 260 100 0 0 {name=p171 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 360 100 0 0 {name=RY0I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 70 0 1 {name=p172 lab=y0i}
C {devices/lab_pin.sym} 360 130 0 1 {name=p173 lab=bb0}
C {devices/lab_pin.sym} 340 100 0 0 {name=p174 lab=VSSA}
T {bank LSB: two 0.2 pF units in series, 2.3% step; 40 um switch keeps its branch Q above 40} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CB1AI model=cap_mim_m3_1 W=10 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=p175 lab=IP}
C {devices/lab_pin.sym} 500 130 0 1 {name=p176 lab=x1i}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS1I W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=p177 lab=x1i}
C {devices/lab_pin.sym} 580 100 0 0 {name=p178 lab=BANK1}
C {devices/lab_pin.sym} 620 130 0 1 {name=p179 lab=y1i}
C {devices/lab_pin.sym} 620 100 0 1 {name=p180 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CB1BI model=cap_mim_m3_1 W=10 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=p181 lab=y1i}
C {devices/lab_pin.sym} 700 130 0 1 {name=p182 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 780 100 0 0 {name=RX1I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 70 0 1 {name=p183 lab=x1i}
C {devices/lab_pin.sym} 780 130 0 1 {name=p184 lab=bb1}
C {devices/lab_pin.sym} 760 100 0 0 {name=p185 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 860 100 0 0 {name=RY1I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 70 0 1 {name=p186 lab=y1i}
C {devices/lab_pin.sym} 860 130 0 1 {name=p187 lab=bb1}
C {devices/lab_pin.sym} 840 100 0 0 {name=p188 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CB2AI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=p189 lab=IP}
C {devices/lab_pin.sym} 1000 130 0 1 {name=p190 lab=x2i}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MS2I W=160 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=p191 lab=x2i}
C {devices/lab_pin.sym} 1080 100 0 0 {name=p192 lab=BANK2}
C {devices/lab_pin.sym} 1120 130 0 1 {name=p193 lab=y2i}
C {devices/lab_pin.sym} 1120 100 0 1 {name=p194 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CB2BI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 1 {name=p195 lab=y2i}
C {devices/lab_pin.sym} 1200 130 0 1 {name=p196 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 1280 100 0 0 {name=RX2I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 70 0 1 {name=p197 lab=x2i}
C {devices/lab_pin.sym} 1280 130 0 1 {name=p198 lab=bb2}
C {devices/lab_pin.sym} 1260 100 0 0 {name=p199 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 100 0 0 {name=RY2I W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 70 0 1 {name=p200 lab=y2i}
C {devices/lab_pin.sym} 1360 130 0 1 {name=p201 lab=bb2}
C {devices/lab_pin.sym} 1340 100 0 0 {name=p202 lab=VSSA}
T {bits 1 and 2 are 2x and 4x the LSB in area and switch width; switch ends sit at VVAR when off} 500 160 0 0 0.2 0.2 {}
T {20 k switch-end bias: an off branch keeps a Q of 60 or more} 260 40 0 0 0.2 0.2 {}
T {C2 sees the tail drain, C1 the tank} 760 -400 0 0 0.2 0.2 {}
T {the B-side pair mirrors the A side} 760 -100 0 0 0.2 0.2 {}
T {Q core} 0 640 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MTQ W=800 L=0.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=p301 lab=VDDA}
C {devices/lab_pin.sym} 180 800 0 0 {name=p302 lab=VTAIL}
C {devices/lab_pin.sym} 220 830 0 1 {name=p303 lab=spq}
C {devices/lab_pin.sym} 220 800 0 1 {name=p304 lab=VDDA}
T {tail: 2.4 mA at about 0.2 V Vsd, L=0.5 for output resistance and leakage} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 950 0 0 {name=MPQ W=200 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 1 {name=p305 lab=spq}
C {devices/lab_pin.sym} 180 950 0 0 {name=p306 lab=gpq}
C {devices/lab_pin.sym} 220 980 0 1 {name=p307 lab=QP}
C {devices/lab_pin.sym} 220 950 0 1 {name=p308 lab=VDDA}
T {pfet half: gm 17 mS at 2.5 mA (tt), Cgs 0.14 pF, well below C1} 260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=MNQ W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 1 {name=p309 lab=QN}
C {devices/lab_pin.sym} 180 1150 0 0 {name=p310 lab=gnq}
C {devices/lab_pin.sym} 220 1180 0 1 {name=p311 lab=snq}
C {devices/lab_pin.sym} 220 1150 0 1 {name=p312 lab=VSSA}
T {nfet half: half the pfet width already gives 26 mS, Cgs 54 fF} 260 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1150 0 0 {name=RS1Q W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1120 0 1 {name=p313 lab=snq}
C {devices/lab_pin.sym} 400 1180 0 1 {name=p314 lab=VSSA}
C {devices/lab_pin.sym} 380 1150 0 0 {name=p315 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 480 1150 0 0 {name=RS2Q W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1120 0 1 {name=p316 lab=snq}
C {devices/lab_pin.sym} 480 1180 0 1 {name=p317 lab=VSSA}
C {devices/lab_pin.sym} 460 1150 0 0 {name=p318 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 560 1150 0 0 {name=RS3Q W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1120 0 1 {name=p319 lab=snq}
C {devices/lab_pin.sym} 560 1180 0 1 {name=p320 lab=VSSA}
C {devices/lab_pin.sym} 540 1150 0 0 {name=p321 lab=VSSA}
T {source resistor: three 129 ohm units for 43 ohm, 0.1 V drop} 380 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 950 0 0 {name=C1PQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 920 0 1 {name=p322 lab=QP}
C {devices/lab_pin.sym} 700 980 0 1 {name=p323 lab=spq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 950 0 0 {name=C2PQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 920 0 1 {name=p324 lab=spq}
C {devices/lab_pin.sym} 780 980 0 1 {name=p325 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 950 0 0 {name=C1NQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 920 0 1 {name=p326 lab=QN}
C {devices/lab_pin.sym} 860 980 0 1 {name=p327 lab=snq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 950 0 0 {name=C2NQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 920 0 1 {name=p328 lab=snq}
C {devices/lab_pin.sym} 940 980 0 1 {name=p329 lab=VSSA}
T {Colpitts dividers, C1 = C2 = 0.97 pF: source nodes stay resistive enough for 30 deg coupling lead} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 950 0 0 {name=CGPQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 1 {name=p330 lab=QN}
C {devices/lab_pin.sym} 1020 980 0 1 {name=p331 lab=gpq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 950 0 0 {name=CGNQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 920 0 1 {name=p332 lab=QP}
C {devices/lab_pin.sym} 1100 980 0 1 {name=p333 lab=gnq}
T {gate drive from the opposite node, 7 to 20 times Cgs} 1000 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 950 0 0 {name=RGPQ W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 920 0 1 {name=p334 lab=gpq}
C {devices/lab_pin.sym} 1180 980 0 1 {name=p335 lab=VBP}
C {devices/lab_pin.sym} 1160 950 0 0 {name=p336 lab=VSSA}
T {2.4 k: gate bias settles in 3 ns at wake, still 35x the CGP reactance} 1180 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 950 0 0 {name=RD1Q W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 920 0 1 {name=p337 lab=QN}
C {devices/lab_pin.sym} 1260 980 0 1 {name=p338 lab=gnq}
C {devices/lab_pin.sym} 1240 950 0 0 {name=p339 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1340 950 0 0 {name=RD2Q W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 920 0 1 {name=p340 lab=gnq}
C {devices/lab_pin.sym} 1340 980 0 1 {name=p341 lab=VSSA}
C {devices/lab_pin.sym} 1320 950 0 0 {name=p342 lab=VSSA}
T {divider 4.9 k / 16.7 k: nfet gate at 0.77 of the tank CM, 5 ns at wake} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1250 0 0 {name=CVAQ model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1220 0 1 {name=p343 lab=QP}
C {devices/lab_pin.sym} 700 1280 0 1 {name=p344 lab=vaq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1250 0 0 {name=CVBQ model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1220 0 1 {name=p345 lab=QN}
C {devices/lab_pin.sym} 780 1280 0 1 {name=p346 lab=vbq}
T {5 pF coupling: 7.6% tuning with the varactors below} 680 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 860 1250 0 0 {name=RVAQ W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 1220 0 1 {name=p347 lab=vaq}
C {devices/lab_pin.sym} 860 1280 0 1 {name=p348 lab=VVAR}
C {devices/lab_pin.sym} 840 1250 0 0 {name=p349 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 940 1250 0 0 {name=RVBQ W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 1220 0 1 {name=p350 lab=vbq}
C {devices/lab_pin.sym} 940 1280 0 1 {name=p351 lab=VVAR}
C {devices/lab_pin.sym} 920 1250 0 0 {name=p352 lab=VSSA}
T {3.0 k gate bias: 19 ns with the 6.3 pF of a gate node, shunt Q near 40} 840 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1060 1250 0 0 {name=XVAQ model=cap_var_lvt W=5 L=0.18 VM=140 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1060 1220 0 1 {name=p353 lab=vaq}
C {devices/lab_pin.sym} 1060 1280 0 1 {name=p354 lab=VTUNE}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=p355 lab=VSSA}
C {sky130_fd_pr/cap_var_lvt.sym} 1180 1250 0 0 {name=XVBQ model=cap_var_lvt W=5 L=0.18 VM=140 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1180 1220 0 1 {name=p356 lab=vbq}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=p357 lab=VTUNE}
C {devices/lab_pin.sym} 1140 1270 0 0 {name=p358 lab=VSSA}
T {L=0.18 for varactor Q near 12, 140 units per node. The symbol also writes m=VM, which ngspice applies on top of the model's own vm, so the format is set here without it} 1020 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1250 0 0 {name=CFQ model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1220 0 1 {name=p359 lab=QP}
C {devices/lab_pin.sym} 1300 1280 0 1 {name=p360 lab=QN}
T {fixed tank capacitance: sized with the drawn core's wiring, about 0.3 pF across each tank, so that the two smallest tuning margins (ss_cold in code 2, ff_hot in code 5) are about equal} 1280 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CB0AQ model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=p361 lab=QP}
C {devices/lab_pin.sym} 0 1530 0 1 {name=p362 lab=x0q}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MS0Q W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=p363 lab=x0q}
C {devices/lab_pin.sym} 80 1500 0 0 {name=p364 lab=BANK0}
C {devices/lab_pin.sym} 120 1530 0 1 {name=p365 lab=y0q}
C {devices/lab_pin.sym} 120 1500 0 1 {name=p366 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CB0BQ model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 1 {name=p367 lab=y0q}
C {devices/lab_pin.sym} 200 1530 0 1 {name=p368 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 280 1500 0 0 {name=RX0Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1470 0 1 {name=p369 lab=x0q}
C {devices/lab_pin.sym} 280 1530 0 1 {name=p370 lab=bb0}
C {devices/lab_pin.sym} 260 1500 0 0 {name=p371 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 360 1500 0 0 {name=RY0Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1470 0 1 {name=p372 lab=y0q}
C {devices/lab_pin.sym} 360 1530 0 1 {name=p373 lab=bb0}
C {devices/lab_pin.sym} 340 1500 0 0 {name=p374 lab=VSSA}
T {bank LSB: two 0.2 pF units in series, 2.3% step; 40 um switch keeps its branch Q above 40} 0 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1500 0 0 {name=CB1AQ model=cap_mim_m3_1 W=10 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 1 {name=p375 lab=QP}
C {devices/lab_pin.sym} 500 1530 0 1 {name=p376 lab=x1q}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MS1Q W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=p377 lab=x1q}
C {devices/lab_pin.sym} 580 1500 0 0 {name=p378 lab=BANK1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=p379 lab=y1q}
C {devices/lab_pin.sym} 620 1500 0 1 {name=p380 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1500 0 0 {name=CB1BQ model=cap_mim_m3_1 W=10 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=p381 lab=y1q}
C {devices/lab_pin.sym} 700 1530 0 1 {name=p382 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 780 1500 0 0 {name=RX1Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1470 0 1 {name=p383 lab=x1q}
C {devices/lab_pin.sym} 780 1530 0 1 {name=p384 lab=bb1}
C {devices/lab_pin.sym} 760 1500 0 0 {name=p385 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 860 1500 0 0 {name=RY1Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 1470 0 1 {name=p386 lab=y1q}
C {devices/lab_pin.sym} 860 1530 0 1 {name=p387 lab=bb1}
C {devices/lab_pin.sym} 840 1500 0 0 {name=p388 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=CB2AQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=p389 lab=QP}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=p390 lab=x2q}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=MS2Q W=160 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=p391 lab=x2q}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=p392 lab=BANK2}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=p393 lab=y2q}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=p394 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CB2BQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=p395 lab=y2q}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=p396 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 1280 1500 0 0 {name=RX2Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=p397 lab=x2q}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=p398 lab=bb2}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=p399 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 1500 0 0 {name=RY2Q W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 1470 0 1 {name=p400 lab=y2q}
C {devices/lab_pin.sym} 1360 1530 0 1 {name=p401 lab=bb2}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=p402 lab=VSSA}
T {bits 1 and 2 are 2x and 4x the LSB in area and switch width; switch ends sit at VVAR when off} 500 1560 0 0 0.2 0.2 {}
T {20 k switch-end bias: an off branch keeps a Q of 60 or more} 260 1440 0 0 0.2 0.2 {}
T {C2 sees the tail drain, C1 the tank} 760 1000 0 0 0.2 0.2 {}
T {the B-side pair mirrors the A side} 760 1300 0 0 0.2 0.2 {}
T {static inverters at minimum size: BANK is a static pin} 2000 1090 0 0 0.2 0.2 {}
