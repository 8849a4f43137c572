v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 170 -100 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 280 -100 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 390 -100 0 0 {name=p4 lab=BIAS_EN}
C {devices/ipin.sym} 500 -100 0 0 {name=p5 lab=FAST}
C {devices/opin.sym} 610 -100 0 0 {name=p6 lab=VTAIL}
C {devices/opin.sym} 720 -100 0 0 {name=p7 lab=VBP}
C {devices/opin.sym} 830 -100 0 0 {name=p8 lab=VVAR}
C {devices/opin.sym} 940 -100 0 0 {name=p9 lab=VBN}
C {devices/opin.sym} 1050 -100 0 0 {name=p10 lab=BIAS_OK}
T {Control logic} 40 -300 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -470 0 0 {name=Mdis_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 140 -440 0 1 {name=l2 lab=disable}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l3 lab=BIAS_EN}
C {devices/lab_pin.sym} 140 -470 0 1 {name=l4 lab=VDDA}
T {hvt pull-ups, low leakage in power-down} 100 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -470 0 0 {name=Mdis_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l5 lab=disable}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l7 lab=BIAS_EN}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l8 lab=VSSA}
T {minimum nfet, gate loads only} 520 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -470 0 0 {name=Mfastn_pa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l10 lab=fast_off}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l11 lab=FAST}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l12 lab=VDDA}
T {NAND of FAST and BIAS_EN} 940 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -470 0 0 {name=Mfastn_pb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -500 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1400 -440 0 1 {name=l14 lab=fast_off}
C {devices/lab_pin.sym} 1360 -470 0 0 {name=l15 lab=BIAS_EN}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l16 lab=VDDA}
T {NAND of FAST and BIAS_EN} 1360 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -470 0 0 {name=Mfastn_na W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l17 lab=fast_off}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l18 lab=nand_stack}
C {devices/lab_pin.sym} 1780 -470 0 0 {name=l19 lab=FAST}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l20 lab=VSSA}
T {series pair at twice the width} 1780 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -470 0 0 {name=Mfastn_nb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -500 0 1 {name=l21 lab=nand_stack}
C {devices/lab_pin.sym} 2240 -440 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 2200 -470 0 0 {name=l23 lab=BIAS_EN}
C {devices/lab_pin.sym} 2240 -470 0 1 {name=l24 lab=VSSA}
T {series pair at twice the width} 2200 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -730 0 0 {name=Mfast_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -760 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 140 -700 0 1 {name=l26 lab=fast_on}
C {devices/lab_pin.sym} 100 -730 0 0 {name=l27 lab=fast_off}
C {devices/lab_pin.sym} 140 -730 0 1 {name=l28 lab=VDDA}
T {drives the fast-path switches} 100 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -730 0 0 {name=Mfast_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -760 0 1 {name=l29 lab=fast_on}
C {devices/lab_pin.sym} 560 -700 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l31 lab=fast_off}
C {devices/lab_pin.sym} 560 -730 0 1 {name=l32 lab=VSSA}
T {drives the fast-path switches} 520 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -730 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -760 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l34 lab=enable_late}
C {devices/lab_pin.sym} 940 -730 0 0 {name=l35 lab=disable}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l36 lab=VDDA}
T {rises after the clamps release} 940 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -730 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -760 0 1 {name=l37 lab=enable_late}
C {devices/lab_pin.sym} 1400 -700 0 1 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1360 -730 0 0 {name=l39 lab=disable}
C {devices/lab_pin.sym} 1400 -730 0 1 {name=l40 lab=VSSA}
T {rises after the clamps release} 1360 -685 0 0 0.2 0.2 {}
T {Reference input} 40 -1070 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -1240 0 0 {name=Ckick W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1270 0 1 {name=l41 lab=enable_late}
C {devices/lab_pin.sym} 120 -1210 0 1 {name=l42 lab=IREF}
T {10x10 lifts IREF by about 0.6 V at release, so IREF only charges the rest} 100 -1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -1240 0 0 {name=Rdiode W=1 L=44.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -1270 0 1 {name=l43 lab=IREF}
C {devices/lab_pin.sym} 540 -1210 0 1 {name=l44 lab=diode_drain}
C {devices/lab_pin.sym} 520 -1240 0 0 {name=l45 lab=VSSA}
T {15 kohm drops 0.3 V, so the diode Vds is near that of the tail sinks} 520 -1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1240 0 0 {name=Mdiode W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1270 0 1 {name=l46 lab=diode_drain}
C {devices/lab_pin.sym} 980 -1210 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 940 -1240 0 0 {name=l48 lab=IREF}
C {devices/lab_pin.sym} 980 -1240 0 1 {name=l49 lab=VSSA}
T {W=2 L=0.5 per 20 uA sets the density of every sink} 940 -1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -1240 0 0 {name=Mclamp_iref W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1270 0 1 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 1400 -1210 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1360 -1240 0 0 {name=l52 lab=disable}
C {devices/lab_pin.sym} 1400 -1240 0 1 {name=l53 lab=VSSA}
T {short, so its channel charge gives no kick at release} 1360 -1195 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 -1240 0 0 {name=Cw_iref gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 1800 -1250 0 1 {name=l54 lab=IREF}
T {estimated wire load} 1780 -1195 0 0 0.2 0.2 {}
T {Tail reference} 40 -1580 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -1750 0 0 {name=Mref W=19.2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -1780 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 140 -1720 0 1 {name=l56 lab=ref_source}
C {devices/lab_pin.sym} 100 -1750 0 0 {name=l57 lab=tail_ref}
C {devices/lab_pin.sym} 140 -1750 0 1 {name=l58 lab=VDDA}
T {one 19.2 um finger at 60 uA, the tail density (ratio 41.7)} 100 -1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -1750 0 0 {name=Mref_cas W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1780 0 1 {name=l59 lab=ref_source}
C {devices/lab_pin.sym} 560 -1720 0 1 {name=l60 lab=ref_cascode}
C {devices/lab_pin.sym} 520 -1750 0 0 {name=l61 lab=vbp_ref}
C {devices/lab_pin.sym} 560 -1750 0 1 {name=l62 lab=VDDA}
T {core pfet replica at 60 uA} 520 -1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -1750 0 0 {name=Rref W=1 L=20.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -1780 0 1 {name=l63 lab=ref_cascode}
C {devices/lab_pin.sym} 960 -1720 0 1 {name=l64 lab=tail_ref}
C {devices/lab_pin.sym} 940 -1750 0 0 {name=l65 lab=VSSA}
T {7.2 kohm raises the cascode drain to near the core pfet Vsd} 940 -1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -1750 0 0 {name=Mref_sink W=2 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1780 0 1 {name=l66 lab=tail_ref}
C {devices/lab_pin.sym} 1400 -1720 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1360 -1750 0 0 {name=l68 lab=IREF}
C {devices/lab_pin.sym} 1400 -1750 0 1 {name=l69 lab=VSSA}
T {three sink units, 60 uA} 1360 -1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -1750 0 0 {name=Mclamp_tail W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1780 0 1 {name=l70 lab=VDDA}
C {devices/lab_pin.sym} 1820 -1720 0 1 {name=l71 lab=VTAIL}
C {devices/lab_pin.sym} 1780 -1750 0 0 {name=l72 lab=BIAS_EN}
C {devices/lab_pin.sym} 1820 -1750 0 1 {name=l73 lab=VDDA}
T {hvt, so its leakage does not shift VTAIL} 1780 -1705 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2220 -1750 0 0 {name=Cw_tail gnd=VSSA value=50f m=1}
C {devices/lab_pin.sym} 2220 -1760 0 1 {name=l74 lab=VTAIL}
T {estimated wire load} 2200 -1705 0 0 0.2 0.2 {}
T {Tail fast path} 40 -2090 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -2260 0 0 {name=Mfref W=19.2 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -2290 0 1 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 140 -2230 0 1 {name=l76 lab=fast_source}
C {devices/lab_pin.sym} 100 -2260 0 0 {name=l77 lab=fast_tail}
C {devices/lab_pin.sym} 140 -2260 0 1 {name=l78 lab=VDDA}
T {four copies of the tail reference, 240 uA} 100 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -2260 0 0 {name=Mfref_cas W=4.8 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -2290 0 1 {name=l79 lab=fast_source}
C {devices/lab_pin.sym} 560 -2230 0 1 {name=l80 lab=fast_cascode}
C {devices/lab_pin.sym} 520 -2260 0 0 {name=l81 lab=vbp_ref}
C {devices/lab_pin.sym} 560 -2260 0 1 {name=l82 lab=VDDA}
T {four copies of the cascode} 520 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -2260 0 0 {name=Rfref W=1 L=20.96 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 960 -2290 0 1 {name=l83 lab=fast_cascode}
C {devices/lab_pin.sym} 960 -2230 0 1 {name=l84 lab=fast_tail}
C {devices/lab_pin.sym} 940 -2260 0 0 {name=l85 lab=VSSA}
T {four copies of Rref in parallel} 940 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -2260 0 0 {name=Mfref_sink W=2 L=0.5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -2290 0 1 {name=l86 lab=fast_tail}
C {devices/lab_pin.sym} 1400 -2230 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1360 -2260 0 0 {name=l88 lab=fast_gate}
C {devices/lab_pin.sym} 1400 -2260 0 1 {name=l89 lab=VSSA}
T {twelve sink units, 240 uA} 1360 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -2260 0 0 {name=Mfref_off W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -2290 0 1 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} 1820 -2230 0 1 {name=l91 lab=fast_tail}
C {devices/lab_pin.sym} 1780 -2260 0 0 {name=l92 lab=fast_on}
C {devices/lab_pin.sym} 1820 -2260 0 1 {name=l93 lab=VDDA}
T {holds the copy off outside FAST} 1780 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -2260 0 0 {name=Mtail_pass_n W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -2290 0 1 {name=l94 lab=fast_tail}
C {devices/lab_pin.sym} 2240 -2230 0 1 {name=l95 lab=tail_ref}
C {devices/lab_pin.sym} 2200 -2260 0 0 {name=l96 lab=fast_on}
C {devices/lab_pin.sym} 2240 -2260 0 1 {name=l97 lab=VSSA}
T {wide pass, small drop at the 240 uA slew current} 2200 -2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -2520 0 0 {name=Mtail_pass_p W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -2550 0 1 {name=l98 lab=tail_ref}
C {devices/lab_pin.sym} 140 -2490 0 1 {name=l99 lab=fast_tail}
C {devices/lab_pin.sym} 100 -2520 0 0 {name=l100 lab=fast_off}
C {devices/lab_pin.sym} 140 -2520 0 1 {name=l101 lab=VDDA}
T {wide pass, small drop at the 240 uA slew current} 100 -2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -2520 0 0 {name=Mgate_pass_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -2550 0 1 {name=l102 lab=IREF}
C {devices/lab_pin.sym} 560 -2490 0 1 {name=l103 lab=fast_gate}
C {devices/lab_pin.sym} 520 -2520 0 0 {name=l104 lab=fast_on}
C {devices/lab_pin.sym} 560 -2520 0 1 {name=l105 lab=VSSA}
T {lvt pair still conducts at 0.9 V with 1.71 V at -40 C} 520 -2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -2520 0 0 {name=Mgate_pass_p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -2550 0 1 {name=l106 lab=fast_gate}
C {devices/lab_pin.sym} 980 -2490 0 1 {name=l107 lab=IREF}
C {devices/lab_pin.sym} 940 -2520 0 0 {name=l108 lab=fast_off}
C {devices/lab_pin.sym} 980 -2520 0 1 {name=l109 lab=VDDA}
T {lvt pair still conducts at 0.9 V with 1.71 V at -40 C} 940 -2475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -2520 0 0 {name=Mgate_off W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -2550 0 1 {name=l110 lab=fast_gate}
C {devices/lab_pin.sym} 1400 -2490 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 1360 -2520 0 0 {name=l112 lab=fast_off}
C {devices/lab_pin.sym} 1400 -2520 0 1 {name=l113 lab=VSSA}
T {holds the fast sinks off outside FAST} 1360 -2475 0 0 0.2 0.2 {}
T {Core pfet bias} 40 -2860 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 120 -3030 0 0 {name=Rdrop W=1 L=23.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -3060 0 1 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} 120 -3000 0 1 {name=l115 lab=drop}
C {devices/lab_pin.sym} 100 -3030 0 0 {name=l116 lab=VSSA}
T {8 kohm, 0.32 V at 40 uA puts SP about 0.25 V below VDDA} 100 -2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -3030 0 0 {name=Mvbp W=3.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -3060 0 1 {name=l117 lab=drop}
C {devices/lab_pin.sym} 560 -3000 0 1 {name=l118 lab=vbp_ref}
C {devices/lab_pin.sym} 520 -3030 0 0 {name=l119 lab=vbp_ref}
C {devices/lab_pin.sym} 560 -3030 0 1 {name=l120 lab=VDDA}
T {core pfet replica at 40 uA} 520 -2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -3030 0 0 {name=Mvbp_sink W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -3060 0 1 {name=l121 lab=vbp_ref}
C {devices/lab_pin.sym} 980 -3000 0 1 {name=l122 lab=VSSA}
C {devices/lab_pin.sym} 940 -3030 0 0 {name=l123 lab=IREF}
C {devices/lab_pin.sym} 980 -3030 0 1 {name=l124 lab=VSSA}
T {two sink units, 40 uA} 940 -2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -3030 0 0 {name=Mclamp_vbp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -3060 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 1400 -3000 0 1 {name=l126 lab=VBP}
C {devices/lab_pin.sym} 1360 -3030 0 0 {name=l127 lab=BIAS_EN}
C {devices/lab_pin.sym} 1400 -3030 0 1 {name=l128 lab=VDDA}
T {hvt clamp, core pfets off in power-down} 1360 -2985 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 -3030 0 0 {name=Cw_vbp gnd=VSSA value=30f m=1}
C {devices/lab_pin.sym} 1800 -3040 0 1 {name=l129 lab=VBP}
T {estimated wire load} 1780 -2985 0 0 0.2 0.2 {}
T {Core pfet bias fast path} 40 -3370 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 120 -3540 0 0 {name=Rfdrop W=1 L=23.42 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 120 -3570 0 1 {name=l130 lab=VDDA}
C {devices/lab_pin.sym} 120 -3510 0 1 {name=l131 lab=fast_drop}
C {devices/lab_pin.sym} 100 -3540 0 0 {name=l132 lab=VSSA}
T {ten copies of Rdrop in parallel} 100 -3495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -3540 0 0 {name=Mfvbp W=3.2 L=0.15 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -3570 0 1 {name=l133 lab=fast_drop}
C {devices/lab_pin.sym} 560 -3510 0 1 {name=l134 lab=fast_vbp}
C {devices/lab_pin.sym} 520 -3540 0 0 {name=l135 lab=fast_vbp}
C {devices/lab_pin.sym} 560 -3540 0 1 {name=l136 lab=VDDA}
T {ten copies of the replica, 400 uA} 520 -3495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -3540 0 0 {name=Mfvbp_sink W=2 L=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -3570 0 1 {name=l137 lab=fast_vbp}
C {devices/lab_pin.sym} 980 -3510 0 1 {name=l138 lab=VSSA}
C {devices/lab_pin.sym} 940 -3540 0 0 {name=l139 lab=fast_gate}
C {devices/lab_pin.sym} 980 -3540 0 1 {name=l140 lab=VSSA}
T {twenty sink units, 400 uA} 940 -3495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -3540 0 0 {name=Mfvbp_off W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -3570 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 1400 -3510 0 1 {name=l142 lab=fast_vbp}
C {devices/lab_pin.sym} 1360 -3540 0 0 {name=l143 lab=fast_on}
C {devices/lab_pin.sym} 1400 -3540 0 1 {name=l144 lab=VDDA}
T {holds the copy off outside FAST} 1360 -3495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -3540 0 0 {name=Mvbp_pass_n W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -3570 0 1 {name=l145 lab=fast_vbp}
C {devices/lab_pin.sym} 1820 -3510 0 1 {name=l146 lab=vbp_ref}
C {devices/lab_pin.sym} 1780 -3540 0 0 {name=l147 lab=fast_on}
C {devices/lab_pin.sym} 1820 -3540 0 1 {name=l148 lab=VSSA}
T {wide pass, small drop at the 400 uA slew current} 1780 -3495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -3540 0 0 {name=Mvbp_pass_p W=12 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -3570 0 1 {name=l149 lab=vbp_ref}
C {devices/lab_pin.sym} 2240 -3510 0 1 {name=l150 lab=fast_vbp}
C {devices/lab_pin.sym} 2200 -3540 0 0 {name=l151 lab=fast_off}
C {devices/lab_pin.sym} 2240 -3540 0 1 {name=l152 lab=VDDA}
T {wide pass, small drop at the 400 uA slew current} 2200 -3495 0 0 0.2 0.2 {}
T {Detector bias} 40 -3880 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -4050 0 0 {name=Mvbn_src W=3.2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -4080 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 140 -4020 0 1 {name=l154 lab=vbn_source}
C {devices/lab_pin.sym} 100 -4050 0 0 {name=l155 lab=tail_ref}
C {devices/lab_pin.sym} 140 -4050 0 1 {name=l156 lab=VDDA}
T {tail density at 10 uA} 100 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -4050 0 0 {name=Mvbn_cas W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -4080 0 1 {name=l157 lab=vbn_source}
C {devices/lab_pin.sym} 560 -4020 0 1 {name=l158 lab=VBN}
C {devices/lab_pin.sym} 520 -4050 0 0 {name=l159 lab=vbp_ref}
C {devices/lab_pin.sym} 560 -4050 0 1 {name=l160 lab=VDDA}
T {cascode at the core pfet density} 520 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -4050 0 0 {name=Mvbn W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -4080 0 1 {name=l161 lab=VBN}
C {devices/lab_pin.sym} 980 -4020 0 1 {name=l162 lab=VSSA}
C {devices/lab_pin.sym} 940 -4050 0 0 {name=l163 lab=VBN}
C {devices/lab_pin.sym} 980 -4050 0 1 {name=l164 lab=VSSA}
T {the detector mirror unit, W=2 L=1 at 10 uA} 940 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -4050 0 0 {name=Mclamp_vbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -4080 0 1 {name=l165 lab=VBN}
C {devices/lab_pin.sym} 1400 -4020 0 1 {name=l166 lab=VSSA}
C {devices/lab_pin.sym} 1360 -4050 0 0 {name=l167 lab=disable}
C {devices/lab_pin.sym} 1400 -4050 0 1 {name=l168 lab=VSSA}
T {short clamp, little charge into VBN at release} 1360 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -4050 0 0 {name=Mfvbn_src W=3.2 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -4080 0 1 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 1820 -4020 0 1 {name=l170 lab=fast_vbn_source}
C {devices/lab_pin.sym} 1780 -4050 0 0 {name=l171 lab=fast_tail}
C {devices/lab_pin.sym} 1820 -4050 0 1 {name=l172 lab=VDDA}
T {two copies, 20 uA while FAST} 1780 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -4050 0 0 {name=Mfvbn_cas W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -4080 0 1 {name=l173 lab=fast_vbn_source}
C {devices/lab_pin.sym} 2240 -4020 0 1 {name=l174 lab=VBN}
C {devices/lab_pin.sym} 2200 -4050 0 0 {name=l175 lab=vbp_ref}
C {devices/lab_pin.sym} 2240 -4050 0 1 {name=l176 lab=VDDA}
T {cascode for 20 uA} 2200 -4005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -4310 0 0 {name=Mfvbn W=2 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -4340 0 1 {name=l177 lab=VBN}
C {devices/lab_pin.sym} 140 -4280 0 1 {name=l178 lab=fast_vbn_foot}
C {devices/lab_pin.sym} 100 -4310 0 0 {name=l179 lab=VBN}
C {devices/lab_pin.sym} 140 -4310 0 1 {name=l180 lab=VSSA}
T {two diode units at the same density} 100 -4265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -4310 0 0 {name=Mfvbn_foot W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -4340 0 1 {name=l181 lab=fast_vbn_foot}
C {devices/lab_pin.sym} 560 -4280 0 1 {name=l182 lab=VSSA}
C {devices/lab_pin.sym} 520 -4310 0 0 {name=l183 lab=fast_on}
C {devices/lab_pin.sym} 560 -4310 0 1 {name=l184 lab=VSSA}
T {foot switch, 2 mV drop at 20 uA} 520 -4265 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 -4310 0 0 {name=Cw_vbn gnd=VSSA value=20f m=1}
C {devices/lab_pin.sym} 960 -4320 0 1 {name=l185 lab=VBN}
T {estimated wire load} 940 -4265 0 0 0.2 0.2 {}
T {Varactor bias} 40 -4650 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -4820 0 0 {name=Mvvar_on W=90 L=0.15 nf=18 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -4850 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 140 -4790 0 1 {name=l187 lab=vvar_top}
C {devices/lab_pin.sym} 100 -4820 0 0 {name=l188 lab=disable}
C {devices/lab_pin.sym} 140 -4820 0 1 {name=l189 lab=VDDA}
T {hvt switch, about 35 ohm at 0.86 mA} 100 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -4820 0 0 {name=Rvvar_top W=6 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -4850 0 1 {name=l190 lab=vvar_top}
C {devices/lab_pin.sym} 540 -4790 0 1 {name=l191 lab=VVAR}
C {devices/lab_pin.sym} 520 -4820 0 0 {name=l192 lab=VSSA}
T {0.66 kohm, the switch makes up the rest of 0.70 kohm} 520 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -4820 0 0 {name=Rvvar_mid W=6 L=11.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -4850 0 1 {name=l193 lab=VVAR}
C {devices/lab_pin.sym} 960 -4790 0 1 {name=l194 lab=vvar_mid}
C {devices/lab_pin.sym} 940 -4820 0 0 {name=l195 lab=VSSA}
T {three equal 0.70 kohm: VVAR at 2/3 of VDDA from 0.47 kohm, so the varactor gates settle through their own resistors once the swing has pulled them} 940 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 -4820 0 0 {name=Rvvar_bot W=6 L=11.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -4850 0 1 {name=l196 lab=vvar_mid}
C {devices/lab_pin.sym} 1380 -4790 0 1 {name=l197 lab=VSSA}
C {devices/lab_pin.sym} 1360 -4820 0 0 {name=l198 lab=VSSA}
T {three equal 0.70 kohm, see Rvvar_mid} 1360 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -4820 0 0 {name=Mclamp_vvar W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -4850 0 1 {name=l199 lab=VVAR}
C {devices/lab_pin.sym} 1820 -4790 0 1 {name=l200 lab=VSSA}
C {devices/lab_pin.sym} 1780 -4820 0 0 {name=l201 lab=disable}
C {devices/lab_pin.sym} 1820 -4820 0 1 {name=l202 lab=VSSA}
T {clamp to VSSA in power-down} 1780 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 -4820 0 0 {name=Mfvvar_on W=2 L=0.15 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 -4850 0 1 {name=l203 lab=VDDA}
C {devices/lab_pin.sym} 2240 -4790 0 1 {name=l204 lab=fast_vvar_top}
C {devices/lab_pin.sym} 2200 -4820 0 0 {name=l205 lab=fast_off}
C {devices/lab_pin.sym} 2240 -4820 0 1 {name=l206 lab=VDDA}
T {five switch units for 100 uA} 2200 -4775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -5080 0 0 {name=Rfvvar_top W=1 L=16.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -5110 0 1 {name=l207 lab=fast_vvar_top}
C {devices/lab_pin.sym} 120 -5050 0 1 {name=l208 lab=fast_vvar}
C {devices/lab_pin.sym} 100 -5080 0 0 {name=l209 lab=VSSA}
T {the main divider's ratio at 100 uA} 100 -5035 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -5080 0 0 {name=Rfvvar_mid W=1 L=17.28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -5110 0 1 {name=l210 lab=fast_vvar}
C {devices/lab_pin.sym} 540 -5050 0 1 {name=l211 lab=fast_vvar_mid}
C {devices/lab_pin.sym} 520 -5080 0 0 {name=l212 lab=VSSA}
T {see Rfvvar_top} 520 -5035 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -5080 0 0 {name=Rfvvar_bot W=1 L=17.28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -5110 0 1 {name=l213 lab=fast_vvar_mid}
C {devices/lab_pin.sym} 960 -5050 0 1 {name=l214 lab=VSSA}
C {devices/lab_pin.sym} 940 -5080 0 0 {name=l215 lab=VSSA}
T {see Rfvvar_top} 940 -5035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -5080 0 0 {name=Mvvar_pass_n W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -5110 0 1 {name=l216 lab=fast_vvar}
C {devices/lab_pin.sym} 1400 -5050 0 1 {name=l217 lab=VVAR}
C {devices/lab_pin.sym} 1360 -5080 0 0 {name=l218 lab=fast_on}
C {devices/lab_pin.sym} 1400 -5080 0 1 {name=l219 lab=VSSA}
T {pass into VVAR while FAST} 1360 -5035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -5080 0 0 {name=Mvvar_pass_p W=4 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -5110 0 1 {name=l220 lab=VVAR}
C {devices/lab_pin.sym} 1820 -5050 0 1 {name=l221 lab=fast_vvar}
C {devices/lab_pin.sym} 1780 -5080 0 0 {name=l222 lab=fast_off}
C {devices/lab_pin.sym} 1820 -5080 0 1 {name=l223 lab=VDDA}
T {the pfet conducts at 1.2 V} 1780 -5035 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2220 -5080 0 0 {name=Cw_vvar gnd=VSSA value=20f m=1}
C {devices/lab_pin.sym} 2220 -5090 0 1 {name=l224 lab=VVAR}
T {estimated wire load} 2200 -5035 0 0 0.2 0.2 {}
T {Bias ready} 40 -5420 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -5590 0 0 {name=Mok_sink W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -5620 0 1 {name=l225 lab=ok_sense}
C {devices/lab_pin.sym} 140 -5560 0 1 {name=l226 lab=VSSA}
C {devices/lab_pin.sym} 100 -5590 0 0 {name=l227 lab=VBN}
C {devices/lab_pin.sym} 140 -5590 0 1 {name=l228 lab=VSSA}
T {half the VBN unit, 5 uA once VBN is up} 100 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -5590 0 0 {name=Mok_pull_a W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -5620 0 1 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 560 -5560 0 1 {name=l230 lab=ok_pull}
C {devices/lab_pin.sym} 520 -5590 0 0 {name=l231 lab=VSSA}
C {devices/lab_pin.sym} 560 -5590 0 1 {name=l232 lab=VDDA}
T {two L=8 in series, 0.5 to 0.9 uA over the corners} 520 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -5590 0 0 {name=Mok_pull_b W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -5620 0 1 {name=l233 lab=ok_pull}
C {devices/lab_pin.sym} 980 -5560 0 1 {name=l234 lab=ok_sense}
C {devices/lab_pin.sym} 940 -5590 0 0 {name=l235 lab=VSSA}
C {devices/lab_pin.sym} 980 -5590 0 1 {name=l236 lab=VDDA}
T {two L=8 in series, 0.5 to 0.9 uA over the corners} 940 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -5590 0 0 {name=Mclamp_ok W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -5620 0 1 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} 1400 -5560 0 1 {name=l238 lab=ok_sense}
C {devices/lab_pin.sym} 1360 -5590 0 0 {name=l239 lab=BIAS_EN}
C {devices/lab_pin.sym} 1400 -5590 0 1 {name=l240 lab=VDDA}
T {holds BIAS_OK low in power-down} 1360 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -5590 0 0 {name=Mok1_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -5620 0 1 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} 1820 -5560 0 1 {name=l242 lab=ok_first}
C {devices/lab_pin.sym} 1780 -5590 0 0 {name=l243 lab=ok_sense}
C {devices/lab_pin.sym} 1820 -5590 0 1 {name=l244 lab=VDDA}
T {minimum inverter, BIAS_OK drives gates only} 1780 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -5590 0 0 {name=Mok1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -5620 0 1 {name=l245 lab=ok_first}
C {devices/lab_pin.sym} 2240 -5560 0 1 {name=l246 lab=VSSA}
C {devices/lab_pin.sym} 2200 -5590 0 0 {name=l247 lab=ok_sense}
C {devices/lab_pin.sym} 2240 -5590 0 1 {name=l248 lab=VSSA}
T {minimum inverter, BIAS_OK drives gates only} 2200 -5545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -5850 0 0 {name=Mok2_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -5880 0 1 {name=l249 lab=VDDA}
C {devices/lab_pin.sym} 140 -5820 0 1 {name=l250 lab=ok_second}
C {devices/lab_pin.sym} 100 -5850 0 0 {name=l251 lab=ok_first}
C {devices/lab_pin.sym} 140 -5850 0 1 {name=l252 lab=VDDA}
T {minimum inverter, BIAS_OK drives gates only} 100 -5805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -5850 0 0 {name=Mok2_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -5880 0 1 {name=l253 lab=ok_second}
C {devices/lab_pin.sym} 560 -5820 0 1 {name=l254 lab=VSSA}
C {devices/lab_pin.sym} 520 -5850 0 0 {name=l255 lab=ok_first}
C {devices/lab_pin.sym} 560 -5850 0 1 {name=l256 lab=VSSA}
T {minimum inverter, BIAS_OK drives gates only} 520 -5805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -5850 0 0 {name=Mok3_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -5880 0 1 {name=l257 lab=VDDA}
C {devices/lab_pin.sym} 980 -5820 0 1 {name=l258 lab=BIAS_OK}
C {devices/lab_pin.sym} 940 -5850 0 0 {name=l259 lab=ok_second}
C {devices/lab_pin.sym} 980 -5850 0 1 {name=l260 lab=VDDA}
T {minimum inverter, BIAS_OK drives gates only} 940 -5805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -5850 0 0 {name=Mok3_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -5880 0 1 {name=l261 lab=BIAS_OK}
C {devices/lab_pin.sym} 1400 -5820 0 1 {name=l262 lab=VSSA}
C {devices/lab_pin.sym} 1360 -5850 0 0 {name=l263 lab=ok_second}
C {devices/lab_pin.sym} 1400 -5850 0 1 {name=l264 lab=VSSA}
T {minimum inverter, BIAS_OK drives gates only} 1360 -5805 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 -5850 0 0 {name=Cw_ok gnd=VSSA value=5f m=1}
C {devices/lab_pin.sym} 1800 -5860 0 1 {name=l265 lab=BIAS_OK}
T {estimated wire load} 1780 -5805 0 0 0.2 0.2 {}
T {Tail filter} 40 -6190 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 120 -6360 0 0 {name=Rtf W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -6390 0 1 {name=l266 lab=tail_ref}
C {devices/lab_pin.sym} 120 -6330 0 1 {name=l267 lab=VTAIL}
C {devices/lab_pin.sym} 100 -6360 0 0 {name=l268 lab=VSSA}
T {600 kohm with the 4.5 pF of tail gates, 60 kHz, so the mirror noise is 24 dB down at 1 MHz} 100 -6315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -6360 0 0 {name=Mtf_n W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -6390 0 1 {name=l269 lab=fast_tail}
C {devices/lab_pin.sym} 560 -6330 0 1 {name=l270 lab=VTAIL}
C {devices/lab_pin.sym} 520 -6360 0 0 {name=l271 lab=FAST}
C {devices/lab_pin.sym} 560 -6360 0 1 {name=l272 lab=VSSA}
T {fast copy into VTAIL while FAST, as wide as the fast-path pass; gated by FAST so it opens before the fast sinks release, with an hvt pfet beside it (Mtf_p)} 520 -6315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -6360 0 0 {name=Mtf_p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -6390 0 1 {name=l300 lab=VTAIL}
C {devices/lab_pin.sym} 980 -6330 0 1 {name=l301 lab=fast_tail}
C {devices/lab_pin.sym} 940 -6360 0 0 {name=l302 lab=fast_off}
C {devices/lab_pin.sym} 980 -6360 0 1 {name=l303 lab=VDDA}
T {pfet half of the VTAIL pass: the port starts at VDDA, where Mtf_n has only VDDD - 0.9 V of gate drive (bias_start 59 ns at VDDA 1.89 V, VDDD 1.71 V, ff 85 C without it); 8 um: 47.0 ns there, 51.5 ns with 4 um; hvt, 9 pA off at ff 85 C for 2 um} 940 -6315 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1380 -6360 0 0 {name=Cw_tail_ref gnd=VSSA value=20f m=1}
C {devices/lab_pin.sym} 1380 -6370 0 1 {name=l277 lab=tail_ref}
T {estimated wire load} 1360 -6315 0 0 0.2 0.2 {}
T {Core pfet bias filter} 40 -6700 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 120 -6870 0 0 {name=Rbf W=0.35 L=660 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -6900 0 1 {name=l278 lab=vbp_ref}
C {devices/lab_pin.sym} 120 -6840 0 1 {name=l279 lab=VBP}
C {devices/lab_pin.sym} 100 -6870 0 0 {name=l280 lab=VSSA}
T {660 kohm with the 2.4 pF of core pfet gate nodes, 100 kHz, 20 dB down at 1 MHz} 100 -6825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -6870 0 0 {name=Mbf_n W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -6900 0 1 {name=l283 lab=fast_vbp}
C {devices/lab_pin.sym} 980 -6840 0 1 {name=l284 lab=VBP}
C {devices/lab_pin.sym} 940 -6870 0 0 {name=l285 lab=FAST}
C {devices/lab_pin.sym} 980 -6870 0 1 {name=l286 lab=VSSA}
T {fast copy into VBP while FAST, as wide as the fast-path pass; gated by FAST so it opens before the fast sinks release, with an hvt pfet beside it (Mbf_p)} 940 -6825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -6870 0 0 {name=Mbf_p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 -6900 0 1 {name=l304 lab=VBP}
C {devices/lab_pin.sym} 1400 -6840 0 1 {name=l305 lab=fast_vbp}
C {devices/lab_pin.sym} 1360 -6870 0 0 {name=l306 lab=fast_off}
C {devices/lab_pin.sym} 1400 -6870 0 1 {name=l307 lab=VDDA}
T {pfet half of the VBP pass, for the same start from VDDA; hvt, so the fast copy at VDDA outside FAST leaks pA, not the 134 nA of a standard pfet} 1360 -6825 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 -6870 0 0 {name=Cw_vbp_ref gnd=VSSA value=20f m=1}
C {devices/lab_pin.sym} 1800 -6880 0 1 {name=l291 lab=vbp_ref}
T {estimated wire load} 1780 -6825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -6360 0 0 {name=Mtf_d W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -6390 0 1 {name=l292 lab=VTAIL}
C {devices/lab_pin.sym} 1820 -6330 0 1 {name=l293 lab=VTAIL}
C {devices/lab_pin.sym} 1780 -6360 0 0 {name=l294 lab=fast_off}
C {devices/lab_pin.sym} 1820 -6360 0 1 {name=l295 lab=VSSA}
T {dummy, takes back the channel charge that Mtf_n leaves on VTAIL; 7 um nulled the tail current step when FAST falls at tt before Mtf_p was added, not measured at tt since; with Mtf_p, VTAIL moves +0.8 mV at FAST fall (bias deck, VDDA 1.89 V, VDDD 1.71 V, ff 85 C)} 1780 -6315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -6870 0 0 {name=Mbf_d W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -6900 0 1 {name=l296 lab=VBP}
C {devices/lab_pin.sym} 2240 -6840 0 1 {name=l297 lab=VBP}
C {devices/lab_pin.sym} 2200 -6870 0 0 {name=l298 lab=fast_off}
C {devices/lab_pin.sym} 2240 -6870 0 1 {name=l299 lab=VSSA}
T {dummy, takes back the channel charge that Mbf_n leaves on VBP; 3 um nulled the tail current step when FAST falls at tt before Mbf_p was added, not measured at tt since; with Mbf_p, VBP moves -1.1 mV at FAST fall (same run)} 2200 -6825 0 0 0.2 0.2 {}
