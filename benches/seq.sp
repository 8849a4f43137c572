Wake-up sequencer in d_cosim
.csparam vhalf={0.5*vddd}

* Reference clock, stopped from 862.5 ns to 1175 ns
vrefclk_first refclk_drive refclk_join pulse(0 {vddd} 24.925n 150p 150p 12.35n 25n 34)
vrefclk_restart refclk_join 0 pulse(0 {vddd} 1174.925n 150p 150p 12.35n 25n)
rrefclk refclk_drive refclk 50
crefclk refclk 0 20f

* Enable for the three wake-ups
ven en_drive 0 pwl(0 0
+ 48.925n 0 49.075n {vddd} 309.925n {vddd} 310.075n 0
+ 350.925n 0 351.075n {vddd} 575.925n {vddd} 576.075n 0
+ 590.925n 0 591.075n {vddd} 855.925n {vddd} 856.075n 0
+ 1155.925n 0 1156.075n {vddd})
ren en_drive en 50
cen en 0 20f

* BIAS_OK 16 ns after each EN rise, a little sooner than the bias cell's 17.7 ns at ff, 85 C,
* and low with EN
vok ok_drive 0 pwl(0 0
+ 64.925n 0 65.075n {vddd} 309.925n {vddd} 310.075n 0
+ 366.925n 0 367.075n {vddd} 575.925n {vddd} 576.075n 0
+ 606.925n 0 607.075n {vddd} 855.925n {vddd} 856.075n 0
+ 1171.925n 0 1172.075n {vddd})
rok ok_drive bias_ok 50
cok bias_ok 0 20f

* Detector decision, cleared while en is low
vdet det_drive 0 pwl(0 0
+ 137.925n 0 138.075n {vddd} 309.925n {vddd} 310.075n 0
+ 412.925n 0 413.075n {vddd} 575.925n {vddd} 576.075n 0
+ 687.925n 0 688.075n {vddd} 855.925n {vddd} 856.075n 0
+ 1262.925n 0 1263.075n {vddd})
rdet det_drive det 50
cdet det 0 20f

* Sequencer between its bridges
abridge_in [refclk en bias_ok det] [seq_refclk seq_en seq_ok seq_det] seq_adc
aseq [seq_refclk seq_en seq_ok seq_det] [seq_bias_en seq_fast_charge seq_det_clk_en seq_ready] wake_seq
abridge_out [seq_bias_en seq_fast_charge seq_det_clk_en seq_ready] [bias_en fast_charge det_clk_en ready] seq_dac
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)
.model wake_seq d_cosim(simulation="$ROOT/build/cosim/wake_cosim.so" delay=300p)
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

.control
set num_threads=1
save v(refclk) v(en) v(bias_ok) v(det) v(bias_en) v(fast_charge) v(det_clk_en) v(ready)
tran 20p 1420n

* Preset every measure, because a failed meas keeps its old value
set measures = ( ok_rise1 ok_rise3 ok_rise4 en_rise1 en_fall1 en_rise2 en_fall2 en_rise3 en_fall3 en_rise4 bias_rise1 charge_rise1 charge_fall1 sync_edge1 charge_edge1 det_rise1 sample1 ready_rise1 ready_fall1 clk_enable_rise1 clk_enable_fall1 ready_rise2 ready_fall2 edge_after_short charge_rise3 charge_fall3 charge_edge3 det_rise3 sample3 ready_rise3 ready_fall3 edge_after_stop charge_rise4 charge_fall4 charge_edge4 det_rise4 sample4 ready_rise4 )
foreach name $measures
  let $name = -1
end

* Find the enable edges
meas tran en_rise1 when v(en)=$&vhalf rise=1
meas tran en_fall1 when v(en)=$&vhalf fall=1
meas tran en_rise2 when v(en)=$&vhalf rise=2
meas tran en_fall2 when v(en)=$&vhalf fall=2
meas tran en_rise3 when v(en)=$&vhalf rise=3
meas tran en_fall3 when v(en)=$&vhalf fall=3
meas tran en_rise4 when v(en)=$&vhalf rise=4

* Find the BIAS_OK rises of the first, third and fourth wake-ups
meas tran ok_rise1 when v(bias_ok)=$&vhalf rise=1
meas tran ok_rise3 when v(bias_ok)=$&vhalf rise=3
meas tran ok_rise4 when v(bias_ok)=$&vhalf rise=4

* Measure the normal wake-up
meas tran bias_rise1 when v(bias_en)=$&vhalf rise=1
meas tran charge_rise1 when v(fast_charge)=$&vhalf rise=1
meas tran charge_fall1 when v(fast_charge)=$&vhalf fall=1
meas tran sync_edge1 when v(refclk)=$&vhalf rise=2 td=$&ok_rise1
meas tran charge_edge1 when v(refclk)=$&vhalf rise=4 td=$&ok_rise1
meas tran clk_enable_rise1 when v(det_clk_en)=$&vhalf rise=1
meas tran clk_enable_fall1 when v(det_clk_en)=$&vhalf fall=1
meas tran det_rise1 when v(det)=$&vhalf rise=1
meas tran sample1 when v(refclk)=$&vhalf rise=1 td=$&det_rise1
meas tran ready_rise1 when v(ready)=$&vhalf rise=1
meas tran ready_fall1 when v(ready)=$&vhalf fall=1

* Measure the short power-down
meas tran ready_rise2 when v(ready)=$&vhalf rise=2
meas tran ready_fall2 when v(ready)=$&vhalf fall=2
meas tran edge_after_short when v(refclk)=$&vhalf rise=1 td=$&en_fall2
meas tran charge_rise3 when v(fast_charge)=$&vhalf rise=1 td=$&en_fall2
meas tran charge_fall3 when v(fast_charge)=$&vhalf fall=1 td=$&en_rise3
meas tran charge_edge3 when v(refclk)=$&vhalf rise=4 td=$&ok_rise3
meas tran det_rise3 when v(det)=$&vhalf rise=1 td=$&en_rise3
meas tran sample3 when v(refclk)=$&vhalf rise=1 td=$&det_rise3
meas tran ready_rise3 when v(ready)=$&vhalf rise=1 td=$&en_fall2

* Measure the power-down with the clock stopped
meas tran ready_fall3 when v(ready)=$&vhalf fall=1 td=$&ready_rise3
meas tran edge_after_stop when v(refclk)=$&vhalf rise=1 td=$&en_fall3
meas tran charge_rise4 when v(fast_charge)=$&vhalf rise=1 td=$&en_fall3
meas tran charge_fall4 when v(fast_charge)=$&vhalf fall=1 td=$&en_rise4
meas tran charge_edge4 when v(refclk)=$&vhalf rise=4 td=$&ok_rise4
meas tran det_rise4 when v(det)=$&vhalf rise=1 td=$&en_rise4
meas tran sample4 when v(refclk)=$&vhalf rise=1 td=$&det_rise4
meas tran ready_rise4 when v(ready)=$&vhalf rise=1 td=$&en_fall3

* Check that every measure found its event
let found = 1
foreach name $measures
  let found = found and ($name gt 0)
end

* Judge the normal wake-up
let window = 2n
let count_time = 100n
let bias_ok = (bias_rise1 - en_rise1 gt 0) and (bias_rise1 - en_rise1 lt window)
let charge_ok = (charge_rise1 - en_rise1 gt 0) and (charge_rise1 - en_rise1 lt window) and (charge_fall1 gt charge_edge1) and (charge_fall1 lt charge_edge1 + window)
let sync_ok = (clk_enable_rise1 gt sync_edge1) and (clk_enable_rise1 lt sync_edge1 + window)
let count_ok = (ready_rise1 gt sample1 + count_time) and (ready_rise1 lt sample1 + count_time + window)
let clock_ok = (clk_enable_fall1 gt ready_rise1 - window) and (clk_enable_fall1 lt ready_rise1 + window)
let hold_ok = (ready_fall1 - en_fall1 gt 0) and (ready_fall1 - en_fall1 lt window)
let seq_normal = found and bias_ok and charge_ok and sync_ok and count_ok and clock_ok and hold_ok

* Judge the short power-down
let setup_ok = (ready_rise2 lt en_fall2) and (edge_after_short gt en_rise3)
let fall_ok = (ready_fall2 - en_fall2 gt 0) and (ready_fall2 - en_fall2 lt window)
let charge_ok = (charge_rise3 - en_rise3 gt 0) and (charge_rise3 - en_rise3 lt window) and (charge_fall3 gt charge_edge3)
let count_ok = (ready_rise3 gt sample3 + count_time) and (ready_rise3 lt sample3 + count_time + window)
let seq_short_low = found and setup_ok and fall_ok and charge_ok and count_ok

* Judge the power-down with the clock stopped
let setup_ok = (ready_rise3 lt en_fall3) and (en_rise4 - en_fall3 gt 299n) and (edge_after_stop gt en_rise4)
let fall_ok = (ready_fall3 - en_fall3 gt 0) and (ready_fall3 - en_fall3 lt window)
let charge_ok = (charge_rise4 - en_rise4 gt 0) and (charge_rise4 - en_rise4 lt window) and (charge_fall4 gt charge_edge4)
let count_ok = (ready_rise4 gt sample4 + count_time) and (ready_rise4 lt sample4 + count_time + window)
let seq_clock_stopped = found and setup_ok and fall_ok and charge_ok and count_ok

echo seq_normal = $&seq_normal
echo seq_short_low = $&seq_short_low
echo seq_clock_stopped = $&seq_clock_stopped
.endc
.end
