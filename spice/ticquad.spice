* ticquad quadrature LO macro

* Interface gates on VDDD
.subckt tq_inv a y vdd vss wn=0.5 wp=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends tq_inv

.subckt tq_nand2 a b y vdd vss wn=1 wp=1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends tq_nand2

.subckt tq_nor2 a b y vdd vss wn=0.5 wp=2
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends tq_nor2

* Clock gate that passes only whole clock pulses
* The enable is taken while clk is low and dropped only while gclk is low, so an
* EN edge at any phase neither cuts nor starts a pulse. In sleep every node is static:
* clk reaches only the outer device of each stack, whose inner partner is off.
.subckt tq_clock_gate clk en_b gclk vdd vss
* set while clk is low, 2 um so the keeper gives way within 0.3 ns at ss, -40 C
xmps1 set_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps2 qual en_b set_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cleared only while gclk is low, minimum devices against the keeper
xmnc1 qual en_b clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc2 clear_mid gclk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper, L = 4 feedback so both set and clear win at every corner
xmkp qual_b qual vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn qual_b qual vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp qual qual_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn qual qual_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gclk = clk and qual, with clk on the grounded nfet so the stack node stays at VSS in sleep
xgate qual clk gclk_b vdd vss tq_nand2 wn=1 wp=1
xdrive gclk_b gclk vdd vss tq_inv wn=1 wp=2
.ends tq_clock_gate

* Macro
* The d_cosim model wake_seq is defined by the deck that instantiates the
* macro, because its library path is the project root's.
.subckt ticquad VDDA VSSA VDDD IREF REFCLK EN READY VTUNE BANK0 BANK1 BANK2
+ LO_IP LO_IN LO_QP LO_QN

* Bias, core and tanks
xbias VDDA VSSA IREF bias_en fast vtail vbp vvar vbn bias_ok bias_cell
xcore VDDA VSSA vtail vbp vvar VTUNE bank0_d bank1_d bank2_d ip in qp qn qvco_core
xtank_i ip in tank_inductor
xtank_q qp qn tank_inductor

* LO buffers, one per phase
xbuf_ip VDDA VSSA bias_en ip LO_IP lo_buffer
xbuf_in VDDA VSSA bias_en in LO_IN lo_buffer
xbuf_qp VDDA VSSA bias_en qp LO_QP lo_buffer
xbuf_qn VDDA VSSA bias_en qn LO_QN lo_buffer

* Estimated wire loads of the tank routes and the LO routes to the pins
cw_ip ip VSSA 15f
cw_in in VSSA 15f
cw_qp qp VSSA 15f
cw_qn qn VSSA 15f
cw_loip LO_IP VSSA 20f
cw_loin LO_IN VSSA 20f
cw_loqp LO_QP VSSA 20f
cw_loqn LO_QN VSSA 20f

* Amplitude detector and comparator
xdet VDDA VSSA bias_en vbn ip in qp qn rect thr amp_detector
xcmp VDDA VSSA cmp_clk rect thr bias_en det strongarm

* Pin receivers, with REFCLK gated by EN at the pin so that nothing clocks in sleep
xrx_en1 EN en_b VDDD VSSA tq_inv wn=1 wp=2
xrx_en2 en_b en_d VDDD VSSA tq_inv wn=1 wp=2
xrx_clk REFCLK en_b refclk_g VDDD VSSA tq_clock_gate

* Bank pin receivers on VDDD, so no VDDA gate sees a BANK level
* The bank switches are open unless bias_en and BIAS_OK are both high. At power-down the tank common mode
* falls by about 1 V, and an on switch would see its ends pulled 0.2 V below VSSA
* under a gate at VDDD. The second stage drives the switch gates of both cores,
* up to 320 um of gate width a bit. The first stage is a NAND with bias_en, so
* in power-down both pfets of each NOR are off in series: one off 8 um pfet per
* bit leaked 0.3 uA from VDDD at ff, 85 C.
* An open switch's ends and its bb node float in power-down and follow the
* falling tank common mode down to about -0.45 V, where they stay for
* microseconds. The switches close only once BIAS_OK reports the mirrored
* reference, when the tail has lifted the tank common mode and the ends with it;
* closed with bias_en alone, an on switch saw 2.02 V from gate to source at the
* next wake-up at tt. xbias_up drives the three NOR inputs, 30 um of gate.
xbias_up bias_en bias_ok bias_up_b VDDD VSSA tq_nand2 wn=2 wp=2
xrx_bank0a BANK0 bias_en bank0_b VDDD VSSA tq_nand2 wn=0.5 wp=1
xrx_bank0b bank0_b bias_up_b bank0_d VDDD VSSA tq_nor2 wn=2 wp=8
xrx_bank1a BANK1 bias_en bank1_b VDDD VSSA tq_nand2 wn=0.5 wp=1
xrx_bank1b bank1_b bias_up_b bank1_d VDDD VSSA tq_nor2 wn=2 wp=8
xrx_bank2a BANK2 bias_en bank2_b VDDD VSSA tq_nand2 wn=0.5 wp=1
xrx_bank2b bank2_b bias_up_b bank2_d VDDD VSSA tq_nor2 wn=2 wp=8

* Detector decision and BIAS_OK received on VDDD
* BIAS_OK is asynchronous and goes through the sequencer's synchroniser. The decision
* changes only while the gated REFCLK is low, so the sequencer samples it directly.
* xdet_rx1 keeps the comparator's load of the NAND input it replaced, as in the det_offset
* bench; the others drive only the bridges and are minimum
xdet_rx1 det det_n VDDD VSSA tq_inv wn=1 wp=1
xdet_rx2 det_n det_d VDDD VSSA tq_inv wn=0.5 wp=1
xok_rx1 bias_ok ok_n VDDD VSSA tq_inv wn=0.5 wp=1
xok_rx2 ok_n ok_d VDDD VSSA tq_inv wn=0.5 wp=1

* Sequencer between its bridges
abridge_in [refclk_g en_d ok_d det_d] [seq_refclk seq_en seq_ok seq_det] seq_adc
aseq [seq_refclk seq_en seq_ok seq_det] [seq_bias_en seq_fast seq_clken seq_ready] wake_seq
abridge_out [seq_bias_en seq_fast seq_clken seq_ready] [bias_en_o fast_o clken_o ready_o] seq_dac
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

* Control drivers: bias_en fans out to the bias cell, buffers, detector and comparator
xdrv_bias1 bias_en_o bias_en_b VDDD VSSA tq_inv wn=1 wp=2
xdrv_bias2 bias_en_b bias_en VDDD VSSA tq_inv wn=4 wp=8
xdrv_fast1 fast_o fast_b VDDD VSSA tq_inv wn=0.5 wp=1
xdrv_fast2 fast_b fast VDDD VSSA tq_inv wn=1 wp=2

* Comparator clock: det_clk_en while the gated REFCLK is low
xdrv_clken clken_o clken_b VDDD VSSA tq_inv wn=0.5 wp=1
xcmp_clk clken_b refclk_g cmp_clk VDDD VSSA tq_nor2 wn=1 wp=4

* READY is the sequencer's ready gated by EN, so it falls without the bridge delay
xready_gate ready_o en_d ready_n VDDD VSSA tq_nand2 wn=2 wp=2
xready_drv ready_n READY VDDD VSSA tq_inv wn=2 wp=4
.ends ticquad
