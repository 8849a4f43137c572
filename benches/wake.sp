* ticquad wake-up: whole macro with the sequencer in d_cosim
.param kick=1
.param en1=31n en1_fall=641n en2=754n iref2=774n
.option noopiter reltol=1e-4 abstol=1e-13

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference clock: rising edges at 5 ns + k * 25 ns
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Enable: 1 ns after a REFCLK edge, then 100 ns of power-down, then 1 ns before an edge.
* The bank search runs first, with EN at the start.
ven en_drive 0 pwl(0 0 {en1-75p} 0 {en1+75p} {vddd} {en1_fall-75p} {vddd} {en1_fall+75p} 0
+ {en2-75p} 0 {en2+75p} {vddd})
ren en_drive en 50

* Reference current: with EN on the first wake-up, 20 ns late on the second
iref 0 iref pwl(0 0 {en1} 0 {en1+1n} 20u {en1_fall} 20u {en1_fall+1n} 0 {iref2} 0 {iref2+1n} 20u)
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

* Kicks of sqrt(kT C) charge once the tail is within 2% (45 ns, and 60 ns with IREF late)
ikick1 xdut.ip xdut.in pulse(0 {kick*0.09f/10p*(1-search)} {en1+45n} 1p 1p 9p 1)
ikick2 xdut.ip xdut.in pulse(0 {kick*0.09f/10p*(1-search)} {en2+60n} 1p 1p 9p 1)

.include $ROOT/spice/ticquad.spice
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdda) v(en) v(ready) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.vtail) i(vprobe)
save v(xdut.rect) v(xdut.thr)

* Core nets and their probes
source $ROOT/benches/core_probes.ngs

* Find the bank code that covers the band, with EN at the start
alterparam en1=0.5n
alterparam en1_fall=1u
alterparam en2=2u
alterparam iref2=2u
source $ROOT/benches/band_search.ngs
echo "wake: code $band_code at VTUNE 0.9 V"

* Run the two wake-ups at that code
alterparam en1=31n
alterparam en1_fall=641n
alterparam en2=754n
alterparam iref2=774n
alterparam vt_a=0.9
alterparam vt_b=0.9
alterparam vt_c=0.9
alterparam search=0
reset
tran 5p 1080n 0 5p

* Check the tail against its settled value at the first kick
meas tran vtail_kick find v(xdut.vtail) at=76n
meas tran vtail_final avg v(xdut.vtail) from=500n to=600n
meas tran idda avg i(vprobe) from=531n to=631n
meas tran vdda_level avg v(vdda) from=531n to=631n
let power = 1e3*idda*vdda_level
echo "power_mw = $&power"

* Take the detector's margin at the final swing, which the comparator must see as LO present
let rect_thr = v(xdut.rect) - v(xdut.thr)
meas tran rect_thr_avg avg rect_thr from=531n to=631n
meas tran tank_pp pp v(xdut.ip) from=531n to=631n
let rect_thr_mv = 1e3*rect_thr_avg
let tank_amplitude_mv = 500*tank_pp
echo "wake: single-ended tank amplitude $&tank_amplitude_mv mV at the first wake-up"
echo "rect_thr_mv = $&rect_thr_mv"
wrdata wake.txt v(en) v(ready) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in)

* Write the largest voltage between every two core nets over both wake-ups
source $ROOT/benches/device_pairs.ngs
.endc
.end
