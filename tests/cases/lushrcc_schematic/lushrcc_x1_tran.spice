LUSHRCC_X1 transient testbench, 1 MHz square wave

* Set PDK_ROOT and PDK=ihp-sg13g2, then run from a folder holding a copy of
* the kit's ngspice .spiceinit so that its sourcepath finds the model and
* standard-cell libraries named below.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include lushrcc_x1.spice
.temp 25

.param vddl=0.4 vdd=1.2 period=1u
.param wn1=0.60u wn2=0.60u wn3=0.30u wp12=0.30u wp34=0.30u wp56=0.30u wp7=0.50u

* supplies
* The shifter, its driver and its load each get their own source to split
* the supply currents.
Vvdd vdd 0 {vdd}
Vvddload vddload 0 {vdd}
Vvddl vddl 0 {vddl}
Vvddldrv vddldrv 0 {vddl}

* input driver and load
Vin in 0 pulse(0 {vddl} {period/2} 1n 1n {period/2-1n} {period})
Xdrive a in vddldrv 0 sg13g2_inv_1
Xshift a y vdd vddl 0 LUSHRCC_X1 wn1={wn1} wn2={wn2} wn3={wn3}
+ wp12={wp12} wp34={wp34} wp56={wp56} wp7={wp7}
Xload yb y vddload 0 sg13g2_inv_1

.tran 0.1n {4*period}

* edge delays
* The first period starts from the operating point, so we take the edges of
* the second period (A falls at 1.5 us and rises at 2 us).
.meas tran delay_fall trig v(a) val={vddl/2} fall=2 targ v(y) val={vdd/2} fall=2
.meas tran delay_rise trig v(a) val={vddl/2} rise=2 targ v(y) val={vdd/2} rise=2

* power over whole periods after the first
.meas tran p_shift avg par('-(i(Vvdd)*vdd + i(Vvddl)*vddl)') from={period} to={4*period}
.meas tran p_total avg par('-(i(Vvdd)*vdd + i(Vvddload)*vdd + (i(Vvddl) + i(Vvddldrv))*vddl)') from={period} to={4*period}

.control
set num_threads=1
run
wrdata lushrcc_x1_tran.txt v(a) v(y)
.endc

.end
