* ticquad power-down current


* Supplies, with the macro disabled and the reference current off
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vprobe_d vddd vddd_macro 0
ven en_drive 0 0
ren en_drive en 50
iref 0 iref 0
riref iref 0 1meg
ciref iref 0 100f

* Reference clock keeps running in sleep
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Tuning at the top and the whole bank on, which biases every switch
vtune tune_drive 0 {vdd}
rtune tune_drive vtune 1k
vbank bank_drive 0 {vddd}
rbank0 bank_drive bank0 1k
rbank1 bank_drive bank1 1k
rbank2 bank_drive bank2 1k

* Macro and its supply probe
vprobe vdda vdda_macro 0
xdut vdda_macro 0 vddd_macro iref refclk en ready vtune bank0 bank1 bank2 lo_ip lo_in lo_qp lo_qn ticquad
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

.include $ROOT/spice/ticquad.spice
.option noopiter
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(ready) i(vprobe) i(vprobe_d)
tran 1n 2u 0 10n

* Average the settled current and report the LO levels
meas tran idda avg i(vprobe) from=1.5u to=2u
meas tran iddd avg i(vprobe_d) from=1.5u to=2u
meas tran lo_ip_max max v(lo_ip) from=1.5u to=2u
meas tran lo_in_max max v(lo_in) from=1.5u to=2u
meas tran lo_qp_max max v(lo_qp) from=1.5u to=2u
meas tran lo_qn_max max v(lo_qn) from=1.5u to=2u
meas tran ready_max max v(ready) from=1.5u to=2u
let ipd = abs(idda)*1e6
echo "ipd_ua = $&ipd"

* Report the VDDD current with REFCLK running, which the gated clock path keeps to leakage
let ipd_digital = abs(iddd)*1e6
echo "ipd_vddd_ua = $&ipd_digital"
.endc
.end
