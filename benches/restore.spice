* restore: switching point, pass level, margin and settle time of the pass cells' restoring inverters, worst case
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

* cplxor2_1: the same figures for its two restoring inverters, Y's on N1 and X's on N2. Its keepers are gated by
* the other pass node and not by an output, so the outputs are left free: holding them would change nothing.
* Switching points: B and B_N both low keep every pass device off, and the mux's sweep drives N1 or N2.
xswitch_y vgnd vgnd vgnd vgnd vgnd vgnd vpwr vpwr xswx_unused yswitch_y birow_r333__cplxor2_1
xswitch_x vgnd vgnd vgnd vgnd vgnd vgnd vpwr vpwr xswitch_x_out yswx_unused birow_r333__cplxor2_1
esweep_y xswitch_y.n1 0 xswitch.p 0 1
esweep_x xswitch_x.n2 0 xswitch.p 0 1

* DC pass levels: A high with B low puts N1 high through B_N, and A high with B high puts N2 high through B.
xhigh_n1 vpwr vgnd vgnd vpwr vgnd vgnd vpwr vpwr xhigh_n1_x xhigh_n1_y birow_r333__cplxor2_1
xhigh_n2 vpwr vgnd vpwr vgnd vgnd vgnd vpwr vpwr xhigh_n2_x xhigh_n2_y birow_r333__cplxor2_1

* Settle time: each pair switches together, A with A_N and B with B_N, with the other pair held.
xrise_n1_a a0_up a0_down vgnd vpwr vgnd vgnd vpwr vpwr xo1 yo1 birow_r333__cplxor2_1
xrise_n2_a a0_up a0_down vpwr vgnd vgnd vgnd vpwr vpwr xo2 yo2 birow_r333__cplxor2_1
xrise_n1_b vgnd vpwr s_up s_down vgnd vgnd vpwr vpwr xo3 yo3 birow_r333__cplxor2_1
xrise_n2_b vpwr vgnd s_up s_down vgnd vgnd vpwr vpwr xo4 yo4 birow_r333__cplxor2_1
xfall_n1_a a0_down a0_up vgnd vpwr vgnd vgnd vpwr vpwr xo5 yo5 birow_r333__cplxor2_1
xfall_n2_a a0_down a0_up vpwr vgnd vgnd vgnd vpwr vpwr xo6 yo6 birow_r333__cplxor2_1
xfall_n1_b vgnd vpwr s_down s_up vgnd vgnd vpwr vpwr xo7 yo7 birow_r333__cplxor2_1
xfall_n2_b vpwr vgnd s_down s_up vgnd vgnd vpwr vpwr xo8 yo8 birow_r333__cplxor2_1
cxo1 xo1 0 2f
cyo1 yo1 0 2f
cxo2 xo2 0 2f
cyo2 yo2 0 2f
cxo3 xo3 0 2f
cyo3 yo3 0 2f
cxo4 xo4 0 2f
cyo4 yo4 0 2f
cxo5 xo5 0 2f
cyo5 yo5 0 2f
cxo6 xo6 0 2f
cyo6 yo6 0 2f
cxo7 xo7 0 2f
cyo7 yo7 0 2f
cxo8 xo8 0 2f
cyo8 yo8 0 2f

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

let high_n1 = v(xhigh_n1.n1)
let high_n2 = v(xhigh_n2.n2)
set high_n1_text = "$&high_n1"
set high_n2_text = "$&high_n2"

let sweep_step = supply / 2000
set step_text = "$&sweep_step"
dc vsweep 0 $supply_text $step_text
meas dc switch_point when v(yswitch)=$half_text cross=1
meas dc switch_y when v(yswitch_y)=$half_text cross=1
meas dc switch_x when v(xswitch_x_out)=$half_text cross=1
set switch_text = "$&switch_point"
set switch_y_text = "$&switch_y"
set switch_x_text = "$&switch_x"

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
let rise_n1_a = 2e-6
let rise_n2_a = 2e-6
let rise_n1_b = 2e-6
let rise_n2_b = 2e-6
let fall_n1_a = 2e-6
let fall_n2_a = 2e-6
let fall_n1_b = 2e-6
let fall_n2_b = 2e-6
meas tran rise_n1_a trig v(a0_up) val=$half_text rise=1 targ v(xrise_n1_a.n1) val=$switch_y_text rise=1
meas tran rise_n2_a trig v(a0_up) val=$half_text rise=1 targ v(xrise_n2_a.n2) val=$switch_x_text rise=1
meas tran rise_n1_b trig v(s_up) val=$half_text rise=1 targ v(xrise_n1_b.n1) val=$switch_y_text rise=1
meas tran rise_n2_b trig v(s_up) val=$half_text rise=1 targ v(xrise_n2_b.n2) val=$switch_x_text rise=1
meas tran fall_n1_a trig v(a0_down) val=$half_text fall=1 targ v(xfall_n1_a.n1) val=$switch_y_text fall=1
meas tran fall_n2_a trig v(a0_down) val=$half_text fall=1 targ v(xfall_n2_a.n2) val=$switch_x_text fall=1
meas tran fall_n1_b trig v(s_down) val=$half_text fall=1 targ v(xfall_n1_b.n1) val=$switch_y_text fall=1
meas tran fall_n2_b trig v(s_down) val=$half_text fall=1 targ v(xfall_n2_b.n2) val=$switch_x_text fall=1
let slowest = rise_data0
foreach case rise_data1 rise_select1 rise_select0 fall_data0 fall_data1 fall_select1 fall_select0 rise_n1_a rise_n2_a rise_n1_b rise_n2_b fall_n1_a fall_n2_a fall_n1_b fall_n2_b
  let slowest = (slowest + $case + abs(slowest - $case)) / 2
end

* figures, from the inverter with the least margin
let vm_v = $switch_text
let pass_high_v = $pass_text
let margin_y = ($high_n1_text - $switch_y_text) / $supply_text
let margin_x = ($high_n2_text - $switch_x_text) / $supply_text
if margin_y lt (pass_high_v - vm_v) / $supply_text
  let vm_v = $switch_y_text
  let pass_high_v = $high_n1_text
end
if margin_x lt (pass_high_v - vm_v) / $supply_text
  let vm_v = $switch_x_text
  let pass_high_v = $high_n2_text
end
let margin_mux = ($pass_text - $switch_text) / $supply_text
let margin_frac = (pass_high_v - vm_v) / $supply_text
let settle_ns = slowest * 1e9
print margin_mux
print margin_y
print margin_x
print vm_v
print pass_high_v
print margin_frac
print settle_ns
quit
.endc
.end
