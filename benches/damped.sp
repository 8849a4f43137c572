* ticquad wake-up with the tanks damped, so that the core cannot start

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference clock: rising edges at 5 ns + k * 25 ns
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Enable 1 ns after a REFCLK edge, with the reference current
ven en_drive 0 pwl(0 0 30.925n 0 31.075n {vddd})
ren en_drive en 50
iref 0 iref pwl(0 0 31n 0 32n 20u)
riref iref 0 1meg
ciref iref 0 100f

* Tuning at mid-range and bank code 3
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

* Each tank is damped by a kit resistor across it, which the inductor shorts at DC
xdamp_i xdut.ip xdut.in 0 sky130_fd_pr__res_high_po w=4 l=1
xdamp_q xdut.qp xdut.qn 0 sky130_fd_pr__res_high_po w=4 l=1

* Mixer quads as the LO load
xmix_i lo_ip lo_in rf_p rf_n if_ip if_in 0 mixer_quad
xmix_q lo_qp lo_qn rf_p rf_n if_qp if_qn 0 mixer_quad
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_ip if_ip 0 1k
rif_in if_in 0 1k
rif_qp if_qp 0 1k
rif_qn if_qn 0 1k

.include $ROOT/spice/ticquad.spice
.include $ROOT/spice/tank_inductor.spice
.option noopiter reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(vddd) v(ready) v(xdut.det) v(xdut.rect) v(xdut.thr) v(xdut.cmp_clk)
+ v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 20p 330n 0 50p
let half = 0.5 * v(vddd)[0]
let valid = 1

* Check that neither tank swings, so that the detector sees no LO
let after_enable = time gt 40n
let swing_i = vecmax(abs(v(xdut.ip) - v(xdut.in)) * after_enable)
let swing_q = vecmax(abs(v(xdut.qp) - v(xdut.qn)) * after_enable)
if swing_i > 20m or swing_q > 20m
  echo "damped: error, a tank swings $&swing_i V (I) and $&swing_q V (Q)"
  let valid = 0
end

* Count the comparator decisions, because a stopped clock would hide an offset
let clock_high = v(xdut.cmp_clk) gt half
let points = length(time)
let clock_rises = clock_high[1,points-1] * (1 - clock_high[0,points-2])
let decisions = floor(mean(clock_rises) * length(clock_rises) + 0.5)
echo "damped: $&decisions comparator decisions"
if decisions < 6
  echo "damped: error, the comparator clock ran for fewer than 6 cycles"
  let valid = 0
end

* Take the margin once the bias has settled, and the highest DET and READY after EN
let margin = v(xdut.thr) - v(xdut.rect)
let margin_avg = -1
meas tran margin_avg avg margin from=230n to=330n
let margin_mv = 1e3 * margin_avg
let det_max = vecmax(v(xdut.det) * after_enable)
let ready_max = vecmax(v(ready) * after_enable)
if valid > 0
  let det_high = det_max gt half
  let ready_high = ready_max gt half
  echo "zero_margin_mv = $&margin_mv"
  echo "det_high = $&det_high"
  echo "ready_high = $&ready_high"
else
  echo "damped: no figures printed"
end
.endc
.end
