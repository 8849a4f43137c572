* ticquad quadrature and swing at the mixer gates
.param vtune=-1
.option noopiter reltol=1e-4 abstol=1e-13

* Supplies and reference current, with the macro enabled from the start
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 pwl(0 0 0.5n 0 0.65n {vddd})
ren en_drive en 50
iref 0 iref pwl(0 0 0.5n 0 1.5n 20u)
riref iref 0 1meg
ciref iref 0 100f

* Reference clock
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Row VTUNE, where a negative value asks for the one that gives 2.4835 GHz
vrow row 0 {vtune}
rrow row 0 1meg

* Tuning and bank code
.include $ROOT/benches/band_sources.spice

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

* Start in the Q-leading mode once the tail has settled: Q is kicked a quarter period before I
ikick_q xdut.qp xdut.qn pulse(0 {20m*(1-search)} 40n 20p 20p 30p 1)
ikick_i xdut.ip xdut.in pulse(0 {20m*(1-search)} 40.1n 20p 20p 30p 1)

.include $ROOT/spice/ticquad.spice
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xdut.ip) v(xdut.in) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(row)

* Find the bank code that covers the band
source $ROOT/benches/band_search.ngs
setplot tran1
let row_value = v(row)[0]
set row_vtune = "$&row_value"
setplot const
let vt_row = $row_vtune

* Take the row's VTUNE, or else the one that gives 2.4835 GHz, interpolated between the ends
let vt = 1.8*(2483.5e6-f_low)/(f_high-f_low)
if vt_row >= 0
  let vt = vt_row
end
set vt_point = "$&vt"
echo "quad: code $band_code, VTUNE $vt_point V"

* Run the row's point from the Q-leading start
alterparam vt_a=$vt_point
alterparam vt_b=$vt_point
alterparam vt_c=$vt_point
alterparam search=0
reset
tran 2p 100n 0 5p
let lo_diff = v(xdut.ip)-v(xdut.in)
meas tran point_t1 when lo_diff=0 rise=1 from=80n
meas tran point_t2 when lo_diff=0 rise=21 from=80n
let point_f = 20/(point_t2-point_t1)
echo "quad: run at $&point_f Hz"
wrdata quad.txt v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
