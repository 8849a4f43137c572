* ticquad bias release and tail current settling

* Supply and probes
vdda vdda 0 {vdd}
vbias_probe vdda vdda_bias 0
vcore_probe vdda vdda_core 0

* Two wake-ups, the second after 100 ns of power-down with IREF 20 ns late
* The sequencer holds FAST for 75 to 100 ns past BIAS_OK, which rises 17.7 to 22.6 ns after
* release, and 38.3 to 43.2 ns with IREF 20 ns late, so FAST lasts 90 ns in the first and
* 145 ns in the second, beyond both ends of that range
ven en_drive 0 pwl(0 0 10n 0 10.2n {vddd} 200n {vddd} 200.2n 0 300n 0 300.2n {vddd})
ren en_drive bias_en 1k
cen bias_en 0 20f
vfast fast_drive 0 pwl(0 0 10n 0 10.2n {vddd} 100n {vddd} 100.2n 0 300n 0 300.2n {vddd} 445n {vddd} 445.2n 0)
rfast fast_drive fast 1k
cfast fast 0 20f

* Reference current, present at the first release and late at the second
iref 0 iref pwl(0 0 2n 0 3n 20u 200n 20u 201n 0 320n 0 321n 20u)
riref iref 0 1meg
ciref iref 0 100f

* Cell under test, fed from its own probe
xbias vdda_bias 0 iref bias_en fast vtail vbp vvar vbn bias_ok bias_cell

* Detector load on VBN, four mirror gates of the detector's unit
xvbn_load1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn_load2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn_load3 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbn_load4 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate load on BIAS_OK
xok_load_p ok_load bias_ok vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok_load_n ok_load bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Static core inputs, mid-tune and bank code 4
vtune tune_drive 0 0.9
rtune tune_drive vtune 1k
vbank_on bank_on 0 {vddd}

* Core load, both cores of the QVCO
* Each tank is damped by a kit resistor across it. The inductor shorts it at DC,
* so the bias point is unchanged, but the cores cannot start from the bias step and
* the probe current is the tail current alone.
xcore vdda_core 0 vtail vbp vvar vtune 0 0 bank_on a_i b_i a_q b_q qvco_core
xtank_i a_i b_i tank_inductor
xdamp_i a_i b_i 0 sky130_fd_pr__res_high_po w=4 l=1
xtank_q a_q b_q tank_inductor
xdamp_q a_q b_q 0 sky130_fd_pr__res_high_po w=4 l=1
.include $ROOT/spice/tank_inductor.spice

.control
set num_threads=1
save v(vdda) i(vbias_probe) i(vcore_probe) v(bias_ok) v(a_i) v(b_i) v(a_q) v(b_q)
tran 20p 510n
echo "bias: transient done"

* Resample and take 1 ns running averages of the summed tail current
linearize v(vdda) i(vbias_probe) i(vcore_probe) v(bias_ok) v(a_i) v(b_i) v(a_q) v(b_q)
let itail = i(vcore_probe)
let charge = integ(itail)
let points = length(charge)
let window = 50
let iwin = (charge[window,points-1] - charge[0,points-1-window]) / 1n
let twin = time[window/2,points-1-window/2]
let index = vector(length(iwin))
let valid = 1

* Check that neither tank oscillates, since the probe current then is not the bias alone
let swing_i = vecmax(abs(v(a_i) - v(b_i)))
let swing_q = vecmax(abs(v(a_q) - v(b_q)))
if swing_i > 20m
  echo "bias: error, core I oscillates ($&swing_i V across the tank)"
  let valid = 0
end
if swing_q > 20m
  echo "bias: error, core Q oscillates ($&swing_q V across the tank)"
  let valid = 0
end

* Find the last exit from the 2% band at the first release, final value from 185 to 195 ns
let settled_a = (twin gt 185n) * (twin lt 195n)
let count_a = mean(settled_a) * length(settled_a)
let final_a = mean(iwin * settled_a) * length(settled_a) / (count_a + 1e-12)
let outside_a = (abs(iwin / final_a - 1) gt 0.02) * (twin gt 10n) * (twin lt 195n)
let last_a = vecmax(outside_a * index)
if count_a < 10
  echo "bias: error, no settled window before the first power-down"
  let valid = 0
end
if last_a < 1
  echo "bias: error, the first release never left the 2% band"
  let valid = 0
end

* Find the same at the second release, with IREF 20 ns late, final value from 499 to 509 ns
let settled_b = (twin gt 499n) * (twin lt 509n)
let count_b = mean(settled_b) * length(settled_b)
let final_b = mean(iwin * settled_b) * length(settled_b) / (count_b + 1e-12)
let outside_b = (abs(iwin / final_b - 1) gt 0.02) * (twin gt 300n) * (twin lt 509n)
let last_b = vecmax(outside_b * index)
if count_b < 10
  echo "bias: error, no settled window at the end"
  let valid = 0
end
if last_b < 1
  echo "bias: error, the second release never left the 2% band"
  let valid = 0
end

* Time the BIAS_OK rise at each release and check it stays low while IREF is missing
let ok_high = v(bias_ok) gt (0.5 * v(vdda))
let ok_index = vector(length(ok_high))
let ok_before = vecmax(ok_high * (time lt 10n))
let ok_pd = vecmax(ok_high * (time gt 205n) * (time lt 320n))
let ok_rise_a = vecmin(ok_index + 1e9 * (1 - ok_high * (time gt 10n) * (time lt 200n)))
let ok_rise_b = vecmin(ok_index + 1e9 * (1 - ok_high * (time gt 320n)))
if ok_before > 0
  echo "bias: error, BIAS_OK high before the first release"
  let valid = 0
end
if ok_pd > 0
  echo "bias: error, BIAS_OK high in power-down or before IREF arrives"
  let valid = 0
end
if ok_rise_a > points
  echo "bias: error, BIAS_OK never rose at the first release"
  let valid = 0
end
if ok_rise_b > points
  echo "bias: error, BIAS_OK never rose after IREF arrived"
  let valid = 0
end

* Report the figures only when every check passed
if valid > 0
  let start_ns = (twin[last_a] - 10.1n) * 1e9
  let late_ns = (twin[last_b] - 300.1n) * 1e9
  let itail_ma = final_a / 2 * 1e3
  let ok_ns = (time[ok_rise_a] - 10.1n) * 1e9
  let ok_late_ns = (time[ok_rise_b] - 300.1n) * 1e9
  let icell = 0
  meas tran icell avg i(vbias_probe) from=185n to=195n
  let icell_ua = abs(icell) * 1e6
  echo "start_ns = $&start_ns"
  echo "late_ns = $&late_ns"
  echo "itail_ma = $&itail_ma"
  if icell_ua > 0
    echo "icell_ua = $&icell_ua"
  else
    echo "bias: error, no average of the cell current"
  end
  echo "ok_ns = $&ok_ns"
  echo "ok_late_ns = $&ok_late_ns"
else
  echo "bias: no figures printed"
end
.endc
.end
