* ticquad REFCLK gate at every phase of EN

* Supply
vddd vddd 0 {vddd}

* Reference clock: rising edges at 5 ns + k * 25 ns
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Enable: 24 wake-ups of 62.5 ns, each starting 25/24 ns later in the REFCLK period
* The first rise is 0.3 ns after a REFCLK rise, so every EN edge keeps 0.3 ns or more
* from a REFCLK edge, outside the few picoseconds in which the gate must resolve.
ven en_drive 0 pulse(0 {vddd} {30.3n-75p} 150p 150p {62.5n-150p} {100n+25n/24} 24)
ren en_drive en 50

* EN receiver and clock gate of the macro, loaded as in the macro
xrx_en1 en en_b vddd 0 tq_inv wn=1 wp=2
xrx_en2 en_b en_d vddd 0 tq_inv wn=1 wp=2
xgate refclk en_b refclk_g vddd 0 tq_clock_gate
xload refclk_g refclk_g clk_load vddd 0 tq_nor2 wn=1 wp=4
cwire refclk_g 0 10f

.include $ROOT/spice/ticquad.spice
.option reltol=1e-4

.control
set num_threads=1
save v(refclk) v(en) v(refclk_g) v(vddd)
tran 20p 2480n 0 50p
let half = 0.5 * v(vddd)[0]
echo "clock_gate: transient done"

* Count the REFCLK rises at which EN is high, each of which must pass as one pulse
let refclk_high = v(refclk) gt half
let gated_high = v(refclk_g) gt half
let en_high = v(en) gt half
let points = length(time)
let refclk_rises = refclk_high[1,points-1] * (1 - refclk_high[0,points-2])
let enabled_rises = refclk_rises * en_high[1,points-1]
let expected = mean(enabled_rises) * length(enabled_rises)
let gated_rise_flags = gated_high[1,points-1] * (1 - gated_high[0,points-2])
let gated_fall_flags = gated_high[0,points-2] * (1 - gated_high[1,points-1])
let gated_rises = floor(mean(gated_rise_flags) * length(gated_rise_flags) + 0.5)
let gated_falls = floor(mean(gated_fall_flags) * length(gated_fall_flags) + 0.5)
let expected = floor(expected + 0.5)
echo "clock_gate: $&expected REFCLK rises with EN high, $&gated_rises gated rises, $&gated_falls gated falls"

* Time every gated pulse against the REFCLK edges that start and end it
let valid = (expected gt 40) * (gated_rises eq expected) * (gated_falls eq expected)
let narrowest = 1
let widest = 0
let latest = 0
let pulse = 1
while pulse le gated_rises
  let start = -1
  let stop = -1
  let clock_start = -1
  let clock_stop = -1
  meas tran start when v(refclk_g)=$&half rise=$&pulse
  meas tran stop when v(refclk_g)=$&half fall=$&pulse
  meas tran clock_start when v(refclk)=$&half rise=last from=0 to=$&start
  meas tran clock_stop when v(refclk)=$&half fall=last from=0 to=$&stop
  if start < 0 or stop < start or clock_start < 0 or clock_stop < clock_start
    let valid = 0
  end
  let width = stop - start
  if width < narrowest
    let narrowest = width
  end
  if width > widest
    let widest = width
  end
  if start - clock_start > latest
    let latest = start - clock_start
  end
  if stop - clock_stop > latest
    let latest = stop - clock_stop
  end
  let pulse = pulse + 1
end

* A pulse that starts or ends more than 1 ns after its REFCLK edge was started or cut by EN
if latest > 1n
  echo "clock_gate: error, a gated edge follows its REFCLK edge by more than 1 ns"
  let valid = 0
end
if valid > 0
  let min_pulse_ns = narrowest * 1e9
  let max_pulse_ns = widest * 1e9
  let delay_ns = latest * 1e9
  echo "min_pulse_ns = $&min_pulse_ns"
  echo "max_pulse_ns = $&max_pulse_ns"
  echo "gate_delay_ns = $&delay_ns"
else
  echo "clock_gate: error, gated pulses do not match the REFCLK pulses with EN high"
end
.endc
.end
