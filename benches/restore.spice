* restore: switching point, pass level, margin and settle time of the pass mux's restoring inverter
.option gmin=1e-15

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Switching point. A source drives the pass node itself, and A0 is tied to it, so the selected pass device
* carries nothing and S low keeps the other one off. The sweep then sees the restoring inverter alone.
xswitch xswitch.p vgnd vgnd vgnd vgnd vpwr vpwr yswitch birow_r333__pmux2i_1
vsweep xswitch.p 0 0

* DC pass level, A0 selected and A1 selected, with the other data input low. Y is held at VPWR by vforce0 and
* vforce1, so that a keeper (gate on Y) stays off and the pass devices alone set the level.
xhigh0 vpwr vgnd vgnd vgnd vgnd vpwr vpwr yhigh0 birow_r333__pmux2i_1
vforce0 yhigh0 0 {vdd}
xhigh1 vgnd vpwr vpwr vgnd vgnd vpwr vpwr yhigh1 birow_r333__pmux2i_1
vforce1 yhigh1 0 {vdd}

* Settle time. Each cell starts at its DC point and gets one edge at 0.1 us, and then 2 us to move its pass node
* through the switching point. data0 and data1 switch the selected data input (A0 with S low, A1 with S high);
* select1 and select0 switch S between a low and a high data input, towards A1 and towards A0.
xrise_data0 a0_up vgnd vgnd vgnd vgnd vpwr vpwr yrise_data0 birow_r333__pmux2i_1
xrise_data1 vgnd a1_up vpwr vgnd vgnd vpwr vpwr yrise_data1 birow_r333__pmux2i_1
xrise_select1 vgnd vpwr s_up vgnd vgnd vpwr vpwr yrise_select1 birow_r333__pmux2i_1
xrise_select0 vpwr vgnd s_down vgnd vgnd vpwr vpwr yrise_select0 birow_r333__pmux2i_1
xfall_data0 a0_down vgnd vgnd vgnd vgnd vpwr vpwr yfall_data0 birow_r333__pmux2i_1
xfall_data1 vgnd a1_down vpwr vgnd vgnd vpwr vpwr yfall_data1 birow_r333__pmux2i_1
xfall_select1 vgnd vpwr s_down vgnd vgnd vpwr vpwr yfall_select1 birow_r333__pmux2i_1
xfall_select0 vpwr vgnd s_up vgnd vgnd vpwr vpwr yfall_select0 birow_r333__pmux2i_1
va0_up a0_up 0 pwl(0 0 100n 0 100.1n {vdd})
va1_up a1_up 0 pwl(0 0 100n 0 100.1n {vdd})
va0_down a0_down 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
va1_down a1_down 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vs_up s_up 0 pwl(0 0 100n 0 100.1n {vdd})
vs_down s_down 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
crise_data0 yrise_data0 0 2f
crise_data1 yrise_data1 0 2f
crise_select1 yrise_select1 0 2f
crise_select0 yrise_select0 0 2f
cfall_data0 yfall_data0 0 2f
cfall_data1 yfall_data1 0 2f
cfall_select1 yfall_select1 0 2f
cfall_select0 yfall_select0 0 2f

.control
set num_threads=1

op
let supply = v(vpwr)
let half = supply / 2
set supply_text = "$&supply"
set half_text = "$&half"
let pass_a0 = v(xhigh0.p)
let pass_a1 = v(xhigh1.p)
let pass_low = pass_a0
if pass_a1 lt pass_a0
  let pass_low = pass_a1
end
set pass_text = "$&pass_low"

let sweep_step = supply / 2000
set step_text = "$&sweep_step"
dc vsweep 0 $supply_text $step_text
meas dc switch_point when v(yswitch)=$half_text cross=1
set switch_text = "$&switch_point"

* A pass node that never reaches the switching point leaves its measure failed, and the case then counts as its
* whole 2 us window, so settle_ns reads as too slow rather than going missing.
tran 0.1n 2.1u 0 1n
let rise_data0 = 2e-6
let rise_data1 = 2e-6
let rise_select1 = 2e-6
let rise_select0 = 2e-6
let fall_data0 = 2e-6
let fall_data1 = 2e-6
let fall_select1 = 2e-6
let fall_select0 = 2e-6
meas tran rise_data0 trig v(a0_up) val=$half_text rise=1 targ v(xrise_data0.p) val=$switch_text rise=1
meas tran rise_data1 trig v(a1_up) val=$half_text rise=1 targ v(xrise_data1.p) val=$switch_text rise=1
meas tran rise_select1 trig v(s_up) val=$half_text rise=1 targ v(xrise_select1.p) val=$switch_text rise=1
meas tran rise_select0 trig v(s_down) val=$half_text fall=1 targ v(xrise_select0.p) val=$switch_text rise=1
meas tran fall_data0 trig v(a0_down) val=$half_text fall=1 targ v(xfall_data0.p) val=$switch_text fall=1
meas tran fall_data1 trig v(a1_down) val=$half_text fall=1 targ v(xfall_data1.p) val=$switch_text fall=1
meas tran fall_select1 trig v(s_down) val=$half_text fall=1 targ v(xfall_select1.p) val=$switch_text fall=1
meas tran fall_select0 trig v(s_up) val=$half_text rise=1 targ v(xfall_select0.p) val=$switch_text fall=1
let slowest = rise_data0
foreach case rise_data1 rise_select1 rise_select0 fall_data0 fall_data1 fall_select1 fall_select0
  let slowest = (slowest + $case + abs(slowest - $case)) / 2
end

* figures
let vm_v = $switch_text
let pass_high_v = $pass_text
let margin_frac = (pass_high_v - vm_v) / $supply_text
let settle_ns = slowest * 1e9
print vm_v
print pass_high_v
print margin_frac
print settle_ns
quit
.endc
.end
