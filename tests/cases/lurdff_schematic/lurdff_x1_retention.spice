LURDFF_X1 retention testbench, save, sleep and restore of both values

* Set PDK_ROOT and PDK=ihp-sg13g2, then run from a folder holding a copy of
* the kit's ngspice .spiceinit so that its sourcepath finds the model and
* standard-cell libraries named below.
* corner (the slow runs use mos_ss with vdd=1.08 at 125 C and -40 C)
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

.include sg13g2_stdcell.spice
.include lurdff_x1.spice

.param v=1 ramp=100n down=400n up=11500n

* supplies
* VDD is the switched supply and is held off for 11 us.
Vtvdd tvdd 0 {vdd}
Vvdd vdd 0 pwl(0 {vdd} {down} {vdd} {down+ramp} 0 {up} 0 {up+ramp} {vdd})
Vvddload vddload 0 pwl(0 {vdd} {down} {vdd} {down+ramp} 0 {up} 0 {up+ramp} {vdd})

* inputs
* D, CLK and RESET_B come from the switched domain, so they sit at 0 V
* through the sleep. SAVE and RESTORE are TVDD-level.
Vreset reset_b 0 pwl(0 0 20n 0 20.5n {vdd} 300n {vdd} 300.5n 0
+ 11700n 0 11700.5n {vdd})
Vd d 0 pwl(0 0 30n 0 30.5n {(1-v)*vdd} 130n {(1-v)*vdd} 130.5n {v*vdd}
+ 300n {v*vdd} 300.5n 0 11720n 0 11720.5n {(1-v)*vdd})
Vclk clk 0 pwl(0 0 50n 0 50.5n {vdd} 70n {vdd} 70.5n 0
+ 150n 0 150.5n {vdd} 170n {vdd} 170.5n 0
+ 11750n 0 11750.5n {vdd} 11770n {vdd} 11770.5n 0
+ 11950n 0 11950.5n {vdd} 11970n {vdd} 11970.5n 0)
Vsave save 0 pwl(0 0 90n 0 90.5n {vdd} 110n {vdd} 110.5n 0
+ 190n 0 190.5n {vdd} 210n {vdd} 210.5n 0)
Vrestore restore 0 pwl(0 0 11800n 0 11800.5n {vdd} 11830n {vdd} 11830.5n 0)

* cell and output loads
Xflop d clk reset_b save restore q q_n vdd tvdd 0 LURDFF_X1
Xloadq qb q vddload 0 sg13g2_inv_1
Xloadqn qnb q_n vddload 0 sg13g2_inv_1

* The balloon starts out holding v, so both saves must flip it.
.ic v(xflop.bal)={v*vdd} v(xflop.baln)={(1-v)*vdd}

.control
set num_threads=1
let lost = 0

foreach bit 0 1
  alterparam v=$bit
  reset
  * The step is capped at 0.2 ns. With 2 ns steps a 5 ns VDD ramp let the
  * solver land the balloon in its other state within one step.
  tran 0.1n 12000n 0 0.2n

  * checks along the sequence
  * Q and the balloon are compared with half of TVDD, which is also the
  * level of the slave and Q once VDD is back.
  meas tran tvdd_level find v(tvdd) at=100n
  meas tran q_first find v(q) at=100n
  meas tran bal_first find v(xflop.bal) at=120n
  meas tran q_saved find v(q) at=180n
  meas tran bal_saved find v(xflop.bal) at=220n
  meas tran bal_sleep find v(xflop.bal) at=11400n
  meas tran q_wrong find v(q) at=11790n
  meas tran q_read find v(q) at=11900n
  meas tran bal_read find v(xflop.bal) at=11900n
  meas tran q_after find v(q) at=11990n
  let half = tvdd_level/2
  let bad_setup = ((q_first gt half) eq $bit) + ((bal_first gt half) eq $bit)
  let bad_setup = bad_setup + ((q_saved gt half) ne $bit) + ((bal_saved gt half) ne $bit)
  let bad_setup = bad_setup + ((q_wrong gt half) eq $bit) + ((q_after gt half) eq $bit)
  meas tran bal_high max v(xflop.bal) from=400n to=11790n
  meas tran bal_low min v(xflop.bal) from=400n to=11790n
  let bal_disturbance = max(abs(bal_high - bal_sleep), abs(bal_low - bal_sleep))
  let bal_lost = ((bal_sleep gt half) ne $bit) + (bal_disturbance gt 0.1*tvdd_level)
  let q_lost = (q_read gt half) ne $bit
  let lost = lost + q_lost
  print bad_setup bal_disturbance bal_lost q_lost

  * sleep currents
  * The TVDD source feeds the balloon only, so its current in the last
  * microseconds of the sleep is the balloon leakage. A current in the VDD
  * source while it is at 0 V would mean a path from TVDD into the domain.
  meas tran i_tvdd_sleep avg i(Vtvdd) from=10000n to=11400n
  meas tran i_vdd_sleep avg i(Vvdd) from=10000n to=11400n
  let leak_na = -i_tvdd_sleep*1e9
  let vdd_path_na = i_vdd_sleep*1e9
  print leak_na vdd_path_na

  * save and restore delays
  meas tran save_delay trig v(save) val=$&half td=180n rise=1 targ v(xflop.bal) val=$&half td=180n cross=1
  meas tran restore_delay trig v(restore) val=$&half rise=1 targ v(q) val=$&half td=11800n cross=1
  wrdata lurdff_x1_retention_v{$bit}.txt v(vdd) v(clk) v(save) v(restore) v(q) v(xflop.bal) v(xflop.baln) v(xflop.s1) v(xflop.s2)
end

print lost
.endc

.end
