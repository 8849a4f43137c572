* ticquad wake-up with the reference current arriving after the fast charge of a fixed count
.param kick=1
.param en1=31n iref_at=160n
* iref_time follows iref_at, because csparams are evaluated again at each reset
.csparam vhalf={0.5*vddd} okhalf={0.5*vdd} iref_time={iref_at}
.option noopiter reltol=1e-4 abstol=1e-13

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference clock: rising edges at 5 ns + k * 25 ns
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Enable 1 ns after a REFCLK edge, held to the end. The bank search runs first, with EN at the start.
ven en_drive 0 pwl(0 0 {en1-75p} 0 {en1+75p} {vddd})
ren en_drive en 50

* Reference current 129 ns after EN, where a fast charge ended by a count from EN had fallen
* at 130.6 ns and READY rose with no LO at ff, 85 C
iref 0 iref pwl(0 0 {iref_at} 0 {iref_at+1n} 20u)
riref iref 0 1meg
ciref iref 0 100f

* Tuning and bank code
.include $ROOT/benches/band_sources.spice

* Macro and its supply probe
vprobe vdda vdda_macro 0
xdut vdda_macro 0 vddd iref refclk en ready vtune_pin bank0 bank1 bank2 lo_ip lo_in lo_qp lo_qn ticquad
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

* Kick of sqrt(kT C) charge once the tail is within 2% of its final current
ikick xdut.ip xdut.in pulse(0 {kick*0.09f/10p*(1-search)} {iref_at+60n} 1p 1p 9p 1)

.include $ROOT/spice/ticquad.spice
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(en) v(ready) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.fast) v(xdut.bias_ok)

* Core nets and their probes
source $ROOT/benches/core_probes.ngs

* Find the bank code that covers the band, with EN and IREF at the start
alterparam en1=0.5n
alterparam iref_at=0.5n
source $ROOT/benches/band_search.ngs
echo "late_iref: code $band_code at VTUNE 0.9 V"

* Run the wake-up with IREF late at that code
alterparam en1=31n
alterparam iref_at=160n
alterparam vt_a=0.9
alterparam vt_b=0.9
alterparam vt_c=0.9
alterparam search=0
reset
tran 5p 650n 0 5p

* Time BIAS_OK, FAST and READY against the IREF arrival
let ok_rise = -1
let fast_fall = -1
let ready_rise = -1
meas tran ok_rise when v(xdut.bias_ok)=$&okhalf rise=1
meas tran fast_fall when v(xdut.fast)=$&vhalf fall=1
meas tran ready_rise when v(ready)=$&vhalf rise=1
echo "late_iref: BIAS_OK at $&ok_rise s, FAST falls at $&fast_fall s, READY at $&ready_rise s"
if ready_rise > 0
  let ready_after_iref_ns = 1e9 * (ready_rise - $&iref_time)
  echo "ready_after_iref_ns = $&ready_after_iref_ns"
end
if (ok_rise > 0) and (fast_fall > ok_rise)
  let fast_after_ok_ns = 1e9 * (fast_fall - ok_rise)
  echo "fast_after_ok_ns = $&fast_after_ok_ns"
end
wrdata late_iref.txt v(en) v(ready) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in)

* Write the largest voltage between every two core nets over the wake-up
source $ROOT/benches/device_pairs.ngs
.endc
.end
