LUSHRCC_X1 static testbench, input held and VDDL off

* Set PDK_ROOT and PDK=ihp-sg13g2, then run from a folder holding a copy of
* the kit's ngspice .spiceinit so that its sourcepath finds the model and
* standard-cell libraries named below.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include lushrcc_x1.spice
.temp 25

.param vddl=0.4 vdd=1.2 inhigh=0 powerup=0
.param wn1=0.60u wn2=0.60u wn3=0.30u wp12=0.30u wp34=0.30u wp56=0.30u wp7=0.50u

* supplies
* With powerup=1 both VDD sources ramp from 0 V over 1 us, which lets the
* latch pick its own state instead of the operating-point solution.
Vvdd vdd 0 pwl(0 {vdd*(1-powerup)} 1u {vdd})
Vvddload vddload 0 pwl(0 {vdd*(1-powerup)} 1u {vdd})
Vvddl vddl 0 {vddl}
Vvddldrv vddldrv 0 {vddl}

* input driver and load
Vin in 0 {inhigh*vddl}
Xdrive a in vddldrv 0 sg13g2_inv_1
Xshift a y vdd vddl 0 LUSHRCC_X1 wn1={wn1} wn2={wn2} wn3={wn3}
+ wp12={wp12} wp34={wp34} wp56={wp56} wp7={wp7}
Xload yb y vddload 0 sg13g2_inv_1

.control
set num_threads=1

* input held low, A high
op
let p_shift_a_high = -(i(vvdd)*v(vdd) + i(vvddl)*v(vddl))
let p_total_a_high = p_shift_a_high - i(vvddload)*v(vddload) - i(vvddldrv)*v(vddldrv)
let y_a_high = v(y)
print p_shift_a_high p_total_a_high y_a_high

* input held high, A low
alterparam inhigh=1
reset
op
let p_shift_a_low = -(i(vvdd)*v(vdd) + i(vvddl)*v(vddl))
let p_total_a_low = p_shift_a_low - i(vvddload)*v(vddload) - i(vvddldrv)*v(vddldrv)
let y_a_low = v(y)
print p_shift_a_low p_total_a_low y_a_low

* VDDL off
alterparam vddl=0
alterparam inhigh=0
reset
op
let y_vddl_off_op = v(y)
print y_vddl_off_op
alterparam powerup=1
reset
tran 1n 20u
meas tran y_vddl_off_ramp find v(y) at=20u
meas tran q1_vddl_off_ramp find v(xshift.q1) at=20u
meas tran q2_vddl_off_ramp find v(xshift.q2) at=20u
.endc

.end
