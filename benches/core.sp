* qvco_core quadrature of the drawn core alone
.option noopiter reltol=1e-4 abstol=1e-13

* Supply and reference current
vdda vdda 0 {vdd}
iref 0 iref pwl(0 0 0.5n 0 1.5n 20u)
riref iref 0 1meg
ciref iref 0 100f

* Bias release and fast charge as the sequencer gives them, fast charge for 75 ns
ven en_drive 0 pwl(0 0 1n 0 1.2n {vddd})
ren en_drive bias_en 1k
cen bias_en 0 20f
vfast fast_drive 0 pwl(0 0 1n 0 1.2n {vddd} 76n {vddd} 76.2n 0)
rfast fast_drive fast 1k
cfast fast 0 20f

* Static core inputs: VTUNE 0.9 V and bank code 3
vtune tune_drive 0 0.9
rtune tune_drive vtune 1k
vbank_on bank_on 0 {vddd}
rbank0 bank_on bank0 1k
rbank1 bank_on bank1 1k
rbank2 0 bank2 1k

* Core under test with its bias cell and tank inductors
xbias vdda 0 iref bias_en fast vtail vbp vvar vbn bias_ok bias_cell
xdut vdda 0 vtail vbp vvar vtune bank0 bank1 bank2 ip in qp qn qvco_core
xtank_i ip in tank_inductor
xtank_q qp qn tank_inductor
cok bias_ok 0 5f

* Tank loads of the macro: route wires, LO buffers into the mixer quads,
* and the amplitude detector with its comparator held in precharge
cw_ip ip 0 15f
cw_in in 0 15f
cw_qp qp 0 15f
cw_qn qn 0 15f
xbuf_ip vdda 0 bias_en ip lo_ip lo_buffer
xbuf_in vdda 0 bias_en in lo_in lo_buffer
xbuf_qp vdda 0 bias_en qp lo_qp lo_buffer
xbuf_qn vdda 0 bias_en qn lo_qn lo_buffer
cw_loip lo_ip 0 20f
cw_loin lo_in 0 20f
cw_loqp lo_qp 0 20f
cw_loqn lo_qn 0 20f
xmix_i lo_ip lo_in rf_p rf_n if_ip if_in 0 mixer_quad
xmix_q lo_qp lo_qn rf_p rf_n if_qp if_qn 0 mixer_quad
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_ip if_ip 0 1k
rif_in if_in 0 1k
rif_qp if_qp 0 1k
rif_qn if_qn 0 1k
xdet vdda 0 bias_en vbn ip in qp qn rect thr amp_detector
vclk clk_drive 0 0
rclk clk_drive cmp_clk 1k
xcmp vdda 0 cmp_clk rect thr bias_en det strongarm
cdet det 0 5f

* Start in the Q-leading mode once the tail has settled: Q is kicked a quarter period before I
ikick_q qp qn pulse(0 20m 40n 20p 20p 30p 1)
ikick_i ip in pulse(0 20m 40.1n 20p 20p 30p 1)

.include $ROOT/build/bias_cell.spice
.include $ROOT/build/lo_buffer.spice
.include $ROOT/build/mixer_quad.spice
.include $ROOT/build/amp_detector.spice
.include $ROOT/build/strongarm.spice
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ip) v(in) v(qp) v(qn)
tran 2p 100n 0 5p
echo "core: transient done"
wrdata core.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
