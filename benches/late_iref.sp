* ticquad wake-up with the reference current arriving after the fast charge of a fixed count
.param kick=1
.param en1=31n iref_at=160n
.csparam vhalf={0.5*vddd} okhalf={0.5*vdd}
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

* Core nets by their schematic names, and the vectors that carry them in this deck
* VSSA is the deck's ground, which joins both lists after the run.
set core_nets = ( vdda vtail vbp vvar vtune bank0 bank1 bank2 ip in qp qn
+ bb0 bb1 bb2 spi sni gpi gni vai vbi x0i y0i x1i y1i x2i y2i
+ spq snq gpq gnq vaq vbq x0q y0q x1q y1q x2q y2q )
set core_probes = ( v(vdda_macro) v(xdut.vtail) v(xdut.vbp) v(xdut.vvar) v(vtune_pin)
+ v(xdut.bank0_d) v(xdut.bank1_d) v(xdut.bank2_d) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
+ v(xdut.xcore.bb0) v(xdut.xcore.bb1) v(xdut.xcore.bb2) v(xdut.xcore.spi) v(xdut.xcore.sni)
+ v(xdut.xcore.gpi) v(xdut.xcore.gni) v(xdut.xcore.vai) v(xdut.xcore.vbi)
+ v(xdut.xcore.x0i) v(xdut.xcore.y0i) v(xdut.xcore.x1i) v(xdut.xcore.y1i) v(xdut.xcore.x2i) v(xdut.xcore.y2i)
+ v(xdut.xcore.spq) v(xdut.xcore.snq) v(xdut.xcore.gpq) v(xdut.xcore.gnq) v(xdut.xcore.vaq) v(xdut.xcore.vbq)
+ v(xdut.xcore.x0q) v(xdut.xcore.y0q) v(xdut.xcore.x1q) v(xdut.xcore.y1q) v(xdut.xcore.x2q) v(xdut.xcore.y2q) )
save $core_probes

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
let iref_time = 160n
let ok_rise = -1
let fast_fall = -1
let ready_rise = -1
meas tran ok_rise when v(xdut.bias_ok)=$&okhalf rise=1
meas tran fast_fall when v(xdut.fast)=$&vhalf fall=1
meas tran ready_rise when v(ready)=$&vhalf rise=1
echo "late_iref: BIAS_OK at $&ok_rise s, FAST falls at $&fast_fall s, READY at $&ready_rise s"
if ready_rise > 0
  let ready_after_iref_ns = 1e9 * (ready_rise - iref_time)
  echo "ready_after_iref_ns = $&ready_after_iref_ns"
end
if (ok_rise > 0) and (fast_fall > ok_rise)
  let fast_after_ok_ns = 1e9 * (fast_fall - ok_rise)
  echo "fast_after_ok_ns = $&fast_after_ok_ns"
end
wrdata late_iref.txt v(en) v(ready) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in)

* Write the largest voltage between every two core nets over the wake-up
* The post finds each core device by its nets, so extraction may renumber devices.
let ground = 0 * time
set core_nets = ( $core_nets vssa )
set core_probes = ( $core_probes ground )
let net_count = $#core_nets
let probe_count = $#core_probes
echo "core net pairs, largest absolute difference in V" > device_pairs.txt
if net_count = probe_count
  let first = 1
  while first le net_count
    let second = first + 1
    while second le net_count
      set name_a = $core_nets[$&first]
      set name_b = $core_nets[$&second]
      set probe_a = $core_probes[$&first]
      set probe_b = $core_probes[$&second]
      let pair_max = vecmax(abs($probe_a - $probe_b))
      echo "$name_a $name_b $&pair_max" >> device_pairs.txt
      let second = second + 1
    end
    let first = first + 1
  end
  echo "end" >> device_pairs.txt
else
  echo "wake: error, $&net_count core nets against $&probe_count probes"
end
.endc
.end
