* ticquad detector trip point

* Tank common mode as in the wake runs (1.08 V at tt, 1.18 V at ss_hot), no swing by default
.param cm=1.1 amp=0 inject=5u ramp=3u
.csparam swing={amp}

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference current and enable, with fast charge off
iref 0 iref 20u
ven en_drive 0 {vddd}
ren en_drive en 50

* Comparator clock at 40 MHz with real edges
vclk clk_drive 0 pulse(0 {vddd} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive clk 50

* Tank nodes on their common mode, at rest or swinging in quadrature, from a low source impedance
vcm cm_drive 0 {cm}
vsip ip_drive cm_drive sin(0 {amp} 2.44g 0 0 0)
vsin in_drive cm_drive sin(0 {amp} 2.44g 0 0 180)
vsqp qp_drive cm_drive sin(0 {amp} 2.44g 0 0 -90)
vsqn qn_drive cm_drive sin(0 {amp} 2.44g 0 0 90)
rip ip_drive ip 10
rin in_drive in 10
rqp qp_drive qp 10
rqn qn_drive qn 10

* Bias, detector and comparator of the macro
xbias vdda 0 iref en 0 vtail vbp vvar vbn bias_ok bias_cell
xdet vdda 0 en vbn ip in qp qn rect thr amp_detector
xcmp vdda 0 clk rect thr en det strongarm
xload det det_n vddd 0 tq_inv wn=1 wp=1

* Current into RECT: none at rest, then from the resting side across the trip point and back
.param toward={amp > 0 ? -1 : 1}
irect 0 rect pwl(0 0 200n 0 300n {-toward*inject/2} {300n+ramp} {toward*inject} {300n+2*ramp} {-toward*inject/2})

.include $ROOT/spice/ticquad.spice
.option reltol=1e-4

.control
set num_threads=1
save v(vddd) v(det) v(rect) v(thr)
tran 50p 6.3u 0 100p
let half = 0.5 * v(vddd)[0]
let diff = v(rect) - v(thr)

* Take RECT - THR at rest, and its one-cycle average before DET leaves its resting state and returns
* With no swing DET rests low and the margin is the rise needed to trip it; with a swing,
* DET rests high and the margin is the fall needed to release it.
let rest = -1
let leave = -1
let back = -1
meas tran rest avg diff from=100n to=200n
if swing > 0
  meas tran leave when v(det)=$&half fall=1 td=300n
  meas tran back when v(det)=$&half rise=1 td=$&leave
  let toward = -1
else
  meas tran leave when v(det)=$&half rise=1 td=300n
  meas tran back when v(det)=$&half fall=1 td=$&leave
  let toward = 1
end
if leave > 325n and back > leave
  let leave_from = leave - 25n
  let back_from = back - 25n
  meas tran trip_leave avg diff from=$&leave_from to=$&leave
  meas tran trip_back avg diff from=$&back_from to=$&back
  let rest_mv = 1e3 * rest
  let trip_mv = 500 * (trip_leave + trip_back)
  let margin_mv = toward * (trip_mv - rest_mv)
  echo "rest_mv = $&rest_mv"
  echo "trip_mv = $&trip_mv"
  echo "margin_mv = $&margin_mv"
else
  echo "det_offset: error, DET did not leave its resting state and return within the ramp"
end
.endc
.end
