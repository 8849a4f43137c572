* ticquad wake-up without the reference current
.param offset=1

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference clock and enable, with the reference current never arriving
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50
ven en_drive 0 pwl(0 0 30.925n 0 31.075n {vddd})
ren en_drive en 50
iref 0 iref 0
riref iref 0 1meg
ciref iref 0 100f

* Tuning and bank code 3
vtune tune_drive 0 0.9
rtune tune_drive vtune_pin 1k
vbank0 bank0_drive 0 {vddd}
vbank1 bank1_drive 0 {vddd}
vbank2 bank2_drive 0 0
rbank0 bank0_drive bank0 1k
rbank1 bank1_drive bank1 1k
rbank2 bank2_drive bank2 1k

* Macro
xdut vdda 0 vddd iref refclk en ready vtune_pin bank0 bank1 bank2 lo_ip lo_in lo_qp lo_qn ticquad
cready ready 0 20f
.model wake_seq d_cosim(simulation="$ROOT/build/cosim/wake_cosim.so" delay=300p)

* Mixer quads as the LO load
xmix_i lo_ip lo_in rf_p rf_n if_ip if_in 0 mixer_quad
xmix_q lo_qp lo_qn rf_p rf_n if_qp if_qn 0 mixer_quad
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_ip if_ip 0 1k
rif_in if_in 0 1k
rif_qp if_qp 0 1k
rif_qn if_qn 0 1k

* Comparator offset of either sign: 100 nA into RECT (offset 1) or into THR (offset -1)
ioffset_rect 0 xdut.rect {max(offset,0)*100n}
ioffset_thr 0 xdut.thr {max(-offset,0)*100n}

.include $ROOT/spice/ticquad.spice
.include $ROOT/spice/tank_inductor.spice
.option noopiter reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(vddd) v(ready) v(xdut.det) v(xdut.rect) v(xdut.thr) v(xdut.bias_ok)
tran 20p 400n 0 50p

* Show that the comparator decides, and that READY still stays low
meas tran det_max max v(xdut.det) from=40n to=400n
meas tran ready_max max v(ready) from=40n to=400n
let rect_thr_diff = v(xdut.rect)-v(xdut.thr)
meas tran rect_thr avg rect_thr_diff from=300n to=400n
let det_raw_high = det_max gt 0.5*v(vddd)[0]
let ready_high = ready_max gt 0.5*v(vddd)[0]
echo "det_raw_high = $&det_raw_high"
echo "ready_high = $&ready_high"
.endc
.end
