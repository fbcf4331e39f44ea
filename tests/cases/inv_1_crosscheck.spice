* birow_r333__inv_1 at tt_025C_1v80, cross-check of one Liberty entry of each kind, measured with ngspice's own meas and op
*
* Table point (2,2): input slew 0.08782 ns (20%-80%), load 0.01854 pF on Y.
* A straight ramp whose 20%-80% time is 0.08782 ns runs 0% to 100% in 0.08782/0.6 = 0.1463667 ns,
* so each edge starts 0.0731833 ns before its 50% point.
*   A rises with its 50% point at 2 ns  (ramp 1.9268167 ns to 2.0731833 ns): Y falls
*   A falls with its 50% point at 12 ns (ramp 11.9268167 ns to 12.0731833 ns): Y rises
* Each edge gets a 10 ns window that starts before its ramp, while the cell still sits at its DC point:
*   rising A / falling Y: 1.9 ns to 11.9 ns;  falling A / rising Y: 11.9 ns to 21.9 ns.
* (The characteriser's windows start at the ramp's start and last 22.5 ns; the 27 ps before the ramp add only
* standing power, under 2e-20 J, and Y has settled long before either window ends.)
*
* The two placeholders in .lib and .include are filled by tests/test_crosscheck.py with the kit's root ($PDK_ROOT)
* and the absolute path of build/extracted/birow_r333__inv_1.spice, which make writes with signoff extract.
* Every figure is printed in SI units (s, C, J, W) as one line `name = value`.

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25
* gmin=1e-15 is also the leakage definition. The transient uses ngspice's default trapezoidal integration (the
* characteriser uses gear) with a 2 ps step ceiling; runs of this deck with a 0.2 ps ceiling, or with gear, moved
* no printed figure by more than 0.1%.
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 gmin=1e-15

* port order of the extracted subcircuit: A VGND VNB VPB VPWR Y
xinv a vgnd vnb vpb vpwr y birow_r333__inv_1
vpwr vpwr 0 dc 1.8
vpb vpb 0 dc 1.8
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0
va a 0 pwl(0 0 1.9268167n 0 2.0731833n 1.8 11.9268167n 1.8 12.0731833n 0 22n 0)
cload y 0 0.01854p

.control
set num_threads=1
tran 1p 22n 0 2p

* delays, 50% of the input to 50% of the output
meas tran m_tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran m_tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
* output slews, 20% to 80% of 1.8 V
meas tran m_trise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran m_tfall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1

* charge into the cell from the A source over the rising input edge. ngspice's i(va) is the current flowing
* into the source's + terminal, so the charge the source delivers is minus its integral.
meas tran m_qa_rise integ i(va) from=1.9n to=11.9n
meas tran m_ia_end find i(va) at=11.9n

* energy from VPWR and VPB (both at 1.8 V; VGND and VNB are at 0 V and give none) over each output edge window
let p_supply = -1.8 * (i(vpwr) + i(vpb))
meas tran m_e_fall integ p_supply from=1.9n to=11.9n
meas tran m_e_rise integ p_supply from=11.9n to=21.9n
meas tran m_p_end_fall find p_supply at=11.9n
meas tran m_p_end_rise find p_supply at=21.9n

* Standing-current corrections (the characteriser subtracts the current at a window's end over the whole window):
* printed as the window's 10 ns times the standing power or current, for the test to subtract. Each is read at
* its window's end, 27 ps before the next ramp starts, so none of the next edge's current is in it. Their sizes in
* a run of this deck:
*   energy, falling Y: 0.504 nW (A high) * 10 ns = 5.0e-18 J, 0.5% of that edge's -9.5e-16 J and 0.08% of the
*     rise+fall internal energy of 6.3e-15 J;
*   energy, rising Y:  0.2 pW (A low) * 10 ns = 2e-21 J, 3e-8 of that edge's 6.7e-14 J;
*   charge of A: gate leakage of about 1e-20 A (with gear; trapezoidal integration leaves a ringing of up to
*     3e-16 A instead), times 10 ns, under 1e-23 C against 4.6e-15 C.
let delay_fall = m_tphl
let delay_rise = m_tplh
let slew_rise = m_trise
let slew_fall = m_tfall
let charge_a_rise = -m_qa_rise
let charge_a_standing = -m_ia_end * 10e-9
let energy_fall = m_e_fall
let energy_rise = m_e_rise
let standing_fall = m_p_end_fall * 10e-9
let standing_rise = m_p_end_rise * 10e-9
print delay_fall
print delay_rise
print slew_rise
print slew_fall
print charge_a_rise
print charge_a_standing
print energy_fall
print energy_rise
print standing_fall
print standing_rise

* leakage: power from VPWR and VPB at the DC operating point (gmin=1e-15, set above), A low then A high; an op
* takes a PWL source's value at time 0. v(y) is printed to show which state each op solved.
alter @va[pwl] = [ 0 0 1n 0 ]
op
let leakage_a0 = -1.8 * (i(vpwr) + i(vpb))
let vy_a0 = v(y)
print leakage_a0
print vy_a0
alter @va[pwl] = [ 0 1.8 1n 1.8 ]
op
let leakage_a1 = -1.8 * (i(vpwr) + i(vpb))
let vy_a1 = v(y)
print leakage_a1
print vy_a1
echo crosscheck finished
quit
.endc
.end
