retention_x1 bench
==================

The retention_x1 bench takes LURDFF_X1 through the sleep and wake-up sequence of
the power controller and counts the values it loses. It also gives the current
that the balloon latch draws from TVDD in sleep, and the least time from RESET_B
rising to RESTORE rising for the datasheet. The bench is lumora/retentionbench.py,
and signoff runs it as the command bench ``retention_x1`` at every corner and
``at`` temperature of its rows.

Circuit
-------

The testbench holds one extracted LURDFF_X1 with 5 fF on Q and on Q_N. VDD and
TVDD come from PWL sources at the corner's supply (1.2 V at tt, 1.08 V at ss), and
VSS is ground. Every input is a behavioural source that gives a share of its own
supply: SAVE and RESTORE follow TVDD, while D, CLK and RESET_B follow VDD. When VDD
goes down, D, CLK and RESET_B therefore go to 0 V with it, as the outputs of a
powered-down SW domain do. Input edges take 100 ps, and a supply ramp takes 100 ns.

The sleep is held for 10 ms. The save stack whose lower device is off keeps the
charge of the last SAVE pulse on its middle node, and that node loses it by
leakage alone. After a 10 us hold the TVDD current still read 12 % below its DC
value at ss 125 C. ngspice may take steps of up to 10 us during the hold, so each
supply ramp is drawn with a PWL corner every 2 ns to keep its steps near 1 ns,
because a coarse step through a ramp can carry the balloon over to its other
state. The deck runs with Gear integration, reltol 1e-4 and abstol 1e-14.

Stimulus
--------

A simulation has no mismatch, so a powered-down slave always wakes in the same
state, and the balloon powers up in one fixed state too. A flop whose RESTORE
writes only one of the two values would still keep that value. For each value v
the bench therefore saves the complement of v before v, and clocks the complement
into the slave after the wake-up, before RESTORE. Each value is run with either
supply coming up first, which gives four runs.

Every step is long against the cell's delays. Clock-to-Q is a few hundred
picoseconds and the restore takes under 2 ns, so logic steps are 10 ns apart and
SAVE, RESTORE and the RESET_B pulse last 20 ns. The times below are those of the
ramps' starts. W stands for 10.00182 ms, when VDD is back at full swing.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time
     - Event
   * - 0
     - Both supplies and every input at 0 V, RESET_B high (at VDD), D at the
       complement of v.
   * - 100 ns, 1.1 us
     - The first supply ramps up, then the second (VDD then TVDD, or TVDD then
       VDD).
   * - 1.51 us, 1.52 us
     - CLK rises and falls, clocking the complement in.
   * - 1.53 us to 1.55 us
     - SAVE pulse, the balloon takes the complement.
   * - 1.56 us
     - D goes to v.
   * - 1.57 us, 1.58 us
     - CLK rises and falls, clocking v in.
   * - 1.59 us to 1.61 us
     - SAVE pulse, the balloon takes v.
   * - 1.62 us
     - VDD ramps down to 0 V. TVDD stays up.
   * - 9.00172 ms to 10.00172 ms
     - Sleep current window.
   * - 10.00172 ms
     - VDD ramps up again.
   * - W + 100 ns
     - RESET_B falls, and rises again 20 ns later.
   * - W + 130 ns
     - D goes to the complement of v.
   * - W + 140 ns, W + 150 ns
     - CLK rises and falls, clocking the complement in.
   * - W + 200 ns
     - Q and Q_N must hold the complement of v, or the run fails as a bench error.
   * - W + 210 ns to W + 230 ns
     - RESTORE pulse with CLK low, 90 ns after RESET_B rose.
   * - W + 260 ns
     - Q and Q_N are read with CLK low.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - ``lost_values``
     - The number of wrong outputs at the read, over both values and both supply
       orders (0 to 8). Q must be within 10 % of the swing of v's rail and Q_N
       within 10 % of the other rail. A level between the two bands is wrong.
   * - ``balloon_leak_na``
     - The mean current out of the TVDD source over the sleep window, in nA. VDD
       is 0 V, SAVE and RESTORE are low and D, CLK and RESET_B are at 0 V. The
       figure is the largest of the four runs, so the larger of the two
       retained values.
   * - ``reset_to_restore_ns``
     - The least time from RESET_B rising to RESTORE rising at which a saved 0
       and a saved 1 both come back on Q and Q_N, in ns. Its row
       ``reset_to_restore`` is a stretch row.

Each run fails, with no figure, when ngspice reports an error, a waveform is
missing, garbled, too short or not finite, VDD is not down or TVDD not up through
the sleep window, or the complement does not stand on Q and Q_N before RESTORE.

Reset and restore
~~~~~~~~~~~~~~~~~

The controller releases RESET_B a whole 32 kHz step before RESTORE rises,
because RESET_B and RESTORE race through their shifters and buffers when they come
from one controller edge. The bench bisects the time from RESET_B rising to
RESTORE rising. In each run both supplies are up from the start, the complement
of v and then v are saved as above, the complement is clocked in, and RESET_B is
held low for 60 ns. RESTORE keeps its 20 ns pulse and the bench's 100 ps edges.
A delay passes when a saved 1 and a saved 0 both come back, with Q and Q_N within
10 % of their rails as for ``lost_values``. The 1 is run first and the 0 only at
a delay where the 1 came back, so a failing delay costs one ngspice run and a
passing delay two. The search returns a delay at which it has run both values.

The bisection starts from -30 ns and +10 ns and ends at 20 ps or after 12 steps.
The low end must fail. There RESTORE is over before RESET_B rises, so the reset
wins and the 1 is lost. The high end must pass with both values. The search
takes 13 runs of the 1 and one run of the 0 for every delay that passes, which
was 4 runs of the 0 at tt and 7 at ss (17 and 20 runs in all).

Note that a 0 that comes back does not show that RESTORE wrote it, because the
reset leaves 0 on Q too. The runs of the 0 show that neither RESTORE nor the
release of RESET_B disturbs a 0 at the delay found. Every run of the 0 came back,
so the 1 sets the figure at both corners.

The figure is -20.3 ns at tt and -20.5 ns at ss. RESTORE's stack overpowers the
reset, which reaches the slave only through the keeper while CLK is low, so a
saved 1 survives when RESET_B is still low as RESTORE rises. The 1 is lost only
when RESTORE falls (at half swing) more than 0.31 ns at tt or 0.53 ns at ss before
RESET_B rises. The figure therefore depends on the RESTORE pulse width, and the
datasheet should give it with the 20 ns pulse. The controller's whole step
between the two edges leaves a wide margin.

Cross-check
-----------

The characteriser's leakage table in views/lib/lumora_ss_1p08V_125C.lib gives
LURDFF_X1's TVDD share separately (``related_pg_pin : TVDD``), but with VDD up,
which is not the sleep state. The bench's sleep current is therefore compared
with a second simulation. tests/test_retentionbench.py takes the DC operating
point of the extracted cell in sleep at ss 125 C, with the balloon set to each
value by ``.nodeset``, and requires every one of the four sleep currents to be
within 10 % of it. That test also runs the bench on the cell with SAVE and RESTORE
exchanged at its ports and requires 8 lost values.

.. list-table::
   :header-rows: 1

   * - ss 125 C
     - Stored 0
     - Stored 1
   * - Bench, VDD first
     - 0.1594 nA
     - 0.1598 nA
   * - Bench, TVDD first
     - 0.1587 nA
     - 0.1598 nA
   * - DC operating point
     - 0.1599 nA
     - 0.1599 nA

The Liberty's TVDD leakage of the same flop with VDD up is 149.6 pW at ss, which
is 138.5 pA. A DC operating point of that state gives 159.9 pA, the same as in
sleep, so the Liberty figure reads 13 % low. The characteriser reads its leakage
2 us after the last SAVE edge, before the save stack's middle node has settled.
This is listed in signoff/pending as ``miss:flop_leakage_unsettled``.

The counting is tested on recorded and synthetic waveforms: levels just inside
and just past 10 % on each rail, a level in between, unequal counts in either
supply order, and missing, garbled, ragged, short and non-finite waveforms, which
must fail.

Fault
-----

tests/faults/save_restore_swapped.patch exchanges SAVE and RESTORE inside the
cell in the balloon generator and the CDL alike. The balloon's write devices
take their gates from RESTORE and the slave's restore devices from SAVE, and the
two gate tracks trade names, so the devices keep their places. On the patched
copy drc, lvs and abutment pass (``signoff run --only drc,lvs`` and
``--only logic,abutment`` in a scratch copy after ``make views``). The bench loses all 8 values, because each SAVE
pulse now restores the balloon into the slave and the final RESTORE pulse saves
the complement instead of restoring v. signoff's logic check also fails on the
patched copy, although it holds RESTORE low. It drives SAVE high while the slave
differs from the balloon, and Q then follows the balloon instead of the flop
(57 of 142 steps differ at tt).

Results
-------

The figures below come from ``signoff sim signoff/lumora.toml retention_x1`` at
commit 7700ed5, on the extracted netlists. signoff runs the bench at each corner's
own temperature and at 125 C, the ``at`` of ``retention_leak``, so ss runs twice
at 125 C with the same result.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``lost_values``
     - ``balloon_leak_na``
     - ``reset_to_restore_ns``
   * - tt, 25 C
     - 0
     - 0.0442
     - -20.31
   * - tt, 125 C
     - 0
     - 1.369
     - -20.31
   * - ss, 125 C
     - 0
     - 0.1598
     - -20.53

Both rows are met. ``retention_kept`` allows no lost value, and
``retention_leak`` allows 20 nA at 125 C, where the worst case is tt at 1.37 nA.
Run alone with ``--corner`` and one ngspice process, the bench gives the same
figures at tt and ss. It takes about 70 s at one corner, of which the search
takes 45 s at tt and 52 s at ss. signoff starts the four runs together, and the
whole ``signoff sim`` took 84 s at that commit, when the search ran only the 1.

``signoff run signoff/lumora.toml --only faults`` at the same commit passed all
three faults. Under save_restore_swapped the bench gave 8 lost values at tt and
at ss, so ``retention_kept`` went from met to failed. A bench that exits with an
error does not count as a caught fault, so the bisection runs only when no value
is lost, and a flop that loses values prints no ``reset_to_restore_ns``.

Not covered
-----------

The bench does not run at -40 C, at ff, or with mismatch. In the block RESET_B
comes from the controller through AON_H and may stay at TVDD through the sleep,
while the bench takes it to 0 V with VDD. Only the TVDD current is judged in
sleep, and no path from TVDD into the powered-down VDD domain is checked.
