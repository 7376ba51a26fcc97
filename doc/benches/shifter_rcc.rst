shifter_rcc bench
=================

The shifter_rcc testbench puts the extracted LUSHRCC_X1 between the two kit cells it meets in the block.
An ideal pulse between 0 and VDDL drives a kit sg13g2_inv_1 on VDDL, whose output is the shifter's A. The
shifter's Y drives one sg13g2_inv_1 on VDD as its load. VDD is the corner's vdd, and VDDL is set by the
bench for each measurement, so the corner's own vddl is not used. The bench is lumora/shifterbench.py, and
signoff runs it as a command at every corner and temperature of the rows that name its figures.

.. list-table::
   :header-rows: 1

   * - Instance or source
     - Connection
     - Counted in the shifter's power
   * - ``vin``, ideal pulse 0 to VDDL, edges 0.1 ns
     - input of the driver
     - no, it is the stimulus
   * - ``xdriver``, sg13g2_inv_1
     - output to A through the 0 V source ``vsense``, supply ``vdrive`` at VDDL
     - yes, less the reference driver
   * - ``xdut``, LUSHRCC_X1
     - VDD from ``vvdd``, VDDL from ``vvddl``
     - yes, both pins
   * - ``xload``, sg13g2_inv_1
     - input on Y, supply ``vload`` at VDD
     - no, but the charge of its input comes through the shifter's VDD

The driver has its own supply, so that its current can be charged to the low supply less the same driver
into a plain capacitor, as the architecture's LUSHRCC_X1 section asks and doc/characterisation.rst does for
the Liberty's VDDL energy. The load inverter's own supply is never the shifter's.

Stimulus
--------

The pulse runs at 1 MHz. Its first edge (rising, so A falls) comes at 10 ns, and a transient covers four
whole periods and half a period more, so that A follows the ninth pulse edge too. Every transient starts
from the DC operating point with the pulse low. The time step is at most 2 ns, with ngspice's breakpoints at
the pulse edges. We use the characteriser's options (Gear, ``reltol=1e-4``) and one thread a run.

Working criterion
-----------------

At a frequency the shifter works when its output crosses both 10 % and 90 % of VDD in each half period and
follows the input. A half period runs from one crossing of VDDL / 2 by A to the next. After A rises, Y must
cross 10 % of VDD rising and then 90 %, both after A's edge and before A's next one, and after A falls Y must
cross 90 % and then 10 % falling in the same way. A crossing just after A's next edge, an output of the wrong
sense or an output that moves before A all fail. The criterion is ``works()``, and it judges the half
periods that start at A's edges 4 to 7 (counted from 0), that is the third and fourth periods. The first
two periods are left out while the inner nodes settle. A waveform with fewer than 10 samples, with values
that are not finite or with too few edges of A to form one judged half period is an error, never a
"does not work".

The bench adds one condition of its own. A must cross VDDL / 2 once for every pulse edge, nine times in all.
At a low VDDL the kit inverter cannot pull A down against the current that the shifter sends into A through
Mn2, and A stays above VDDL / 2. At tt and 25 C this happens at 0.15 V, where A stays between 0.11 V and
0.18 V. Such a VDDL counts as not working, because the pair of driver and shifter does not convert.

Figures
-------

``min_vddl_1mhz_v``
   The lowest VDDL that works at 1 MHz. The bracket's top is the corner's VDD and its bottom 0 V, and both ends
   are simulated first. The top must work, or the run fails with that reason. At 0 V A has no edges, so the
   bottom is checked by Y alone, which must not cross both 10 % and 90 % of VDD after the first two periods.
   The interval is then halved ceil(log2(VDD / 5 mV)) times (8 at both corners), which leaves it at most
   5 mV wide, and the figure is its top, the lowest VDDL that worked. A bisection takes 10 transients.

``delay_ns``
   At VDDL 0.4 V and 1 MHz, the delay from A crossing VDDL / 2 to Y crossing VDD / 2, for the rising and the
   falling edge of the fourth period. Each edge's delay must agree with the third period's within 1 %, and
   the figure is the slower edge.

``total_power_nw``
   At VDDL 0.4 V and 1 MHz, the energy over the third and fourth periods divided by their time. It is the
   sum of VDD times the shifter's VDD current, VDDL times its VDDL pin current and VDDL times the driver's
   supply current, less the reference. A's capacitance for each edge is the charge through ``vsense`` over
   the half period after the edge, less the DC current of the old state until A crosses VDDL / 2 and of the
   new state after it, divided by VDDL. A second transient drives one copy of the inverter into a capacitor
   of A's rise capacitance and another into one of A's fall capacitance, from the same pulse. The reference
   is the first copy's supply energy over the half periods in which A rises and the second copy's over those
   in which A falls. The energy of the two periods must agree within 1 %.

``static_power_nw``
   At VDDL 0.4 V with the pulse held low (A high) and held high (A low), the DC power of VDD, of the VDDL pin
   and of the driver, less the same driver into a capacitor in the same state. The figure is the mean of
   the two states, each taken as the first point of a short transient, which is the operating point. The
   gate current of the load inverter comes through Y from the shifter's VDD and is counted (20 pA at tt with
   Y high), as the charge of the load's input is in the total power.

``out_without_vddl_frac``
   VDDL, the driver's supply and the pulse are all at 0 V, and VDD (with the load inverter's supply) ramps
   from 0 V to the corner's VDD in 1 us and then holds for 9 us. The figure is the highest value of Y over
   the last 2 us, divided by VDD. Y rises to about 0.3 V during the ramp and is at 0 V within 2 us at tt and
   ss, both at -40 C and at the corner's own temperature.

Every figure is attempted in every run. Where the shifter does not work at VDDL 0.4 V, the run prints no
``delay_ns`` and no ``total_power_nw`` and says why on stderr, because neither is a figure of a working
shifter. This is the case at ss and -40 C, where the least working VDDL is 0.418 V. No row judges those two
figures there, since they are held at tt only. A simulation error, a missing waveform, an unsettled period
or a failed static state ends the run with a non-zero exit.

Cross-check
-----------

The test ``test_total_power_against_the_liberty`` runs the bench's total-power measurement at tt and the
corner's VDDL of 0.6 V and compares it with the power that the typical Liberty (lumora_tt_1p20V_25C)
predicts for the same bench. The Liberty terms are interpolated in the 5 x 5 tables at A's own 20 to 80 %
slew in the bench, 0.127 ns rising and 0.134 ns falling, and at the load inverter's input capacitance from
the kit's typical Liberty, 2.867 fF.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - nW
   * - internal energy of Y rising, from VDD, times 1 MHz
     - ``rise_power`` of Y from A, ``related_pg_pin`` VDD
     - 6.901
   * - internal energy of Y rising, from VDDL, times 1 MHz
     - ``rise_power`` of Y from A, ``related_pg_pin`` VDDL (driver less reference included)
     - -0.383
   * - internal energy of Y falling, from VDD, times 1 MHz
     - ``fall_power`` of Y from A, ``related_pg_pin`` VDD
     - 11.475
   * - internal energy of Y falling, from VDDL, times 1 MHz
     - ``fall_power`` of Y from A, ``related_pg_pin`` VDDL
     - 0.338
   * - load, C VDD^2 times 1 MHz
     - sg13g2_inv_1 pin A ``capacitance`` in the kit's Liberty
     - 4.129
   * - leakage, mean of the states A and !A
     - ``leakage_power`` of LUSHRCC_X1, both supplies
     - 0.090
   * - Liberty total
     -
     - 22.551
   * - bench, ``dynamic()`` at 0.6 V
     -
     - 25.426

The bench is 12.7 % above the Liberty, inside the test's 15 %. A factor of 2 fails it, and so does a lost VDD
supply or a Liberty sum without its load term. The VDDL terms, under 0.4 nW each at 0.6 V, are too small to be
seen in it. Most of the difference is a slow tail of the shifter's VDD current, which the Liberty does
not hold. At the end of each 500 ns half period the VDD current is still 0.71 nA (A high) and 0.95 nA (A low),
against 0.03 nA and 0.12 nA of DC leakage. The characteriser closes an edge's energy window about 9 ns after
the edge, and the VDD charge drawn later than 10 ns after the edges, less the leakage, is 2.9 fC a period,
or 3.5 nW at 1 MHz. The load inverter also takes 3.73 fC an edge in the bench, against 3.44 fC from its
Liberty capacitance.

Note that at 0.6 V the bench's falling edge (1.110 ns) is slower than the Liberty's at the same slew and
load (0.952 ns), while the rising edges agree (1.098 against 1.087 ns). The characteriser drives A with an
ideal ramp, while in the bench the kit inverter must sink Q2's charge through Mn2 as A falls, which is also
why A's fall capacitance (15.8 fF) is so much larger than its rise capacitance (2.8 fF).

The minimum VDDL is checked once against a plain sweep by ``test_bisection_agrees_with_a_sweep`` at tt. It
bisects, then sweeps 13 points in 5 mV steps around the result, and asserts that the sweep's lowest working
VDDL lies within 5 mV of the bisection's and that every sweep point above it works. At commit 37d319f the
bisection gave 0.2625 V, and the sweep failed from 0.230 V to 0.255 V and worked from 0.260 V to 0.290 V.

Results
-------

All figures below are from ``signoff sim signoff/lumora.toml shifter_rcc --corner tt`` and ``--corner ss``
at commit 37d319f, on the netlists that signoff extracts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - min_vddl_1mhz_v (V)
     - delay_ns
     - total_power_nw
     - static_power_nw
     - out_without_vddl_frac
   * - tt, 1.2 V
     - 25 C
     - 0.2625
     - 14.511
     - 21.034
     - 0.10491
     - 2.3e-06
   * - tt, 1.2 V
     - -40 C
     - 0.3375
     - 59.994
     - 18.594
     - 0.019398
     - 1.9e-07
   * - tt, 1.2 V
     - 125 C
     - 0.13125
     - 3.2786
     - 28.269
     - 4.8149
     - 1.7e-05
   * - ss, 1.08 V
     - 125 C
     - 0.21516
     - 11.983
     - 18.102
     - 0.56254
     - 3.5e-06
   * - ss, 1.08 V
     - -40 C
     - 0.41766
     - none, does not work at 0.4 V
     - none, does not work at 0.4 V
     - 0.0021068
     - 2.0e-07

At tt and 25 C the two edges at VDDL 0.4 V take 13.45 ns (rising) and 14.51 ns (falling), so the falling
edge is the slower one. Every binding row is met, with ss at -40 C (0.418 V against 0.50 V) the worst case
of ``rcc_min_vddl_temp``. At tt and 125 C the least working VDDL is 0.131 V, where A's falling crossing
comes about 150 ns after the pulse edge and Y takes most of each half period to cross 10 %. The criterion
accepts it, and no row asks for a margin in time.

One run at one corner and temperature takes about 20 s of wall time on one core (tt at 25 C, run alone with
``build/venv/bin/python -m lumora.shifterbench --corner tt``), 13 transients and one deck of operating points
in all. The six corner and temperature pairs of sign-off take about two minutes of one core.

What was not run
----------------

The bench has run on the extracted netlists at tt and ss at the temperatures above. It has not run on the
schematic, at the ff corner or with mismatch. The sweep check and the Liberty cross-check run at tt only.
The study's minimum VDDL at 10 kHz, 100 kHz and 10 MHz, and the Figures 9 to 12 and Table II of the
reference brief (A fast and very low power voltage level shifter with a regulated cross-coupled pull-up
network, Section IV), are not part of this bench.
