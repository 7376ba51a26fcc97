LURDFF_X1 power-up testbench, both supply orders

* Set PDK_ROOT and PDK=ihp-sg13g2, then run from a folder holding a copy of
* the kit's ngspice .spiceinit so that its sourcepath finds the model and
* standard-cell libraries named below.
* corner (the slow runs use mos_ss with vdd=1.08 at 125 C and -40 C)
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

.include sg13g2_stdcell.spice
.include lurdff_x1.spice

* order=0 brings TVDD up first, order=1 brings VDD up first.
.param v=1 order=0 ramp=100n
.param tvdd_on={100n+1900n*order} vdd_on={2000n-1900n*order}

* supplies
Vtvdd tvdd 0 pwl(0 0 {tvdd_on} 0 {tvdd_on+ramp} {vdd})
Vvdd vdd 0 pwl(0 0 {vdd_on} 0 {vdd_on+ramp} {vdd})
Vvddload vddload 0 pwl(0 0 {vdd_on} 0 {vdd_on+ramp} {vdd})

* inputs
* All inputs stay at 0 V until both supplies are up.
Vreset reset_b 0 pwl(0 0 2300n 0 2300.5n {vdd})
Vd d 0 pwl(0 0 2350n 0 2350.5n {v*vdd} 2500n {v*vdd} 2500.5n {(1-v)*vdd})
Vclk clk 0 pwl(0 0 2400n 0 2400.5n {vdd} 2420n {vdd} 2420.5n 0
+ 2550n 0 2550.5n {vdd} 2570n {vdd} 2570.5n 0)
Vsave save 0 pwl(0 0 2450n 0 2450.5n {vdd} 2470n {vdd} 2470.5n 0)
Vrestore restore 0 pwl(0 0 2600n 0 2600.5n {vdd} 2630n {vdd} 2630.5n 0)

* cell and output loads
Xflop d clk reset_b save restore q q_n vdd tvdd 0 LURDFF_X1
Xloadq qb q vddload 0 sg13g2_inv_1
Xloadqn qnb q_n vddload 0 sg13g2_inv_1

* The two balloon nodes are alike, so a cold TVDD ramp would leave them
* balanced at mid-rail in simulation. A 50 mV start on one side breaks the
* tie. It usually gives a balloon holding v, but the check below only asks
* that the state taken on the TVDD ramp survives the VDD ramp.
.ic v(xflop.bal)={0.05*v} v(xflop.baln)={0.05*(1-v)}

.control
set num_threads=1
let failures = 0

foreach sequence 0 1
  foreach bit 0 1
    alterparam order=$sequence
    alterparam v=$bit
    reset
    tran 0.1n 2750n 0 0.2n
    echo order $sequence value $bit

    * second supply ramp
    * With TVDD first the balloon must hold across the VDD ramp. With VDD
    * first the flop sits in reset and Q must stay low while TVDD comes up.
    meas tran tvdd_level find v(tvdd) at=2200n
    let half = tvdd_level/2
    meas tran bal_before find v(xflop.bal) at=1990n
    meas tran bal_after find v(xflop.bal) at=2290n
    meas tran bal_high max v(xflop.bal) from=1990n to=2290n
    meas tran bal_low min v(xflop.bal) from=1990n to=2290n
    meas tran q_high max v(q) from=1990n to=2290n
    meas tran i_tvdd_peak min i(Vtvdd) from=1990n to=2290n
    meas tran i_vdd_peak min i(Vvdd) from=1990n to=2290n
    let bal_disturbance = max(abs(bal_high - bal_before), abs(bal_low - bal_before))
    let i_tvdd_peak_ua = -i_tvdd_peak*1e6
    let i_vdd_peak_ua = -i_vdd_peak*1e6
    print bal_disturbance q_high i_tvdd_peak_ua i_vdd_peak_ua

    * save and restore after power-up
    meas tran q_saved find v(q) at=2440n
    meas tran q_wrong find v(q) at=2590n
    meas tran q_read find v(q) at=2700n
    let bad = ((q_saved gt half) ne $bit) + ((q_wrong gt half) eq $bit) + ((q_read gt half) ne $bit)
    let bad = bad + (abs(bal_after - half) lt 0.4*tvdd_level)
    if $sequence eq 0
      let bad = bad + ((bal_after gt half) ne (bal_before gt half)) + (bal_disturbance gt 0.1*tvdd_level)
    else
      let bad = bad + (q_high gt 0.1*tvdd_level)
    end
    print bad
    let failures = failures + bad
  end
end

print failures
.endc

.end
