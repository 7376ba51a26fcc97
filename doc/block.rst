The wake-up block
=================

The wake-up block is a sensor node that sleeps most of the time, and it is the place where the
library's cells are used together. AON_L counts 32 kHz ticks on the lowered supply and wakes the
switched domain after a programmed number of ticks. SW then counts events on the port clock for a
fixed number of ticks, adds them to a running total held in eight LURDFF_X1, and goes back to
sleep. The total survives every sleep in the balloons. SW runs on VVDD from LUHDR_X4 headers, and
AON_H, on TVDD, holds every cell that must keep its level while SW is off.

The RTL is block/rtl/wakeup.v, the testbench block/tb/wakeup_tb.v and the synthesis script
block/synth.tcl. ``make`` synthesises the block after the library, and ``make test`` runs the
netlist checks and the testbench before the sign-off.

Domains
-------

.. list-table::
   :header-rows: 1

   * - module
     - rows
     - supply
     - content
   * - ``aon_l``
     - AON_L
     - VDDL
     - the power controller with its 16-bit tick counter, synthesised on at most eight kit cell types
   * - ``aon_h``
     - AON_H
     - TVDD
     - a LUSHRCC_X1 on each of the seven signals from AON_L, a kit buffer after each shifter that
       drives more than one load, the two-flop synchroniser of the clock enable, sg13g2_lgcp_1
       gating the port clock into SW, and a LUISOLO_X1 on each bit of the total
   * - ``sw``
     - SW
     - VVDD
     - the 8-bit event counter on kit flops, the adder, the total in eight LURDFF_X1, and the
       LUHDR_X4 headers that make VVDD from TVDD

The top module ``wakeup`` holds exactly one instance of each domain, named after its module, so
every instance name in the netlist begins with its domain (``aon_h/shift_sleep``,
``sw/bits[3].flop``). Our cells, the clock gate and the buffers on the crossings are instantiated
by name, and the rest is synthesised. With ``USE_POWER_PINS`` defined, the top has VDDL, TVDD and
VSS ports and connects the supply pins of our cells, and VVDD is a net inside ``sw`` that only the
headers drive.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - ``clk32``
     - input
     - VDDL
     - 32.768 kHz tick clock of the controller
   * - ``rst_n``
     - input
     - VDDL
     - asynchronous reset, active low, of AON_L and, through its own shifter, of AON_H's flops
   * - ``period[15:0]``
     - input
     - VDDL
     - ticks that SLEEP stays high, at least 1
   * - ``clk``
     - input
     - 1.2 V
     - port clock, 50 MHz, free-running
   * - ``sensor_event``
     - input
     - 1.2 V
     - one event per port clock cycle in which it is high, synchronous to ``clk``
   * - ``total[7:0]``
     - output
     - TVDD
     - the retained total through the clamps, 0 while ISO_N is low
   * - ``state[3:0]``
     - output
     - VDDL
     - the controller's state

The sequence
------------

The controller takes one step per 32 kHz tick, as the sequence table of the architecture gives it.
Every output is a flop that is low in reset, so no decoding glitch reaches an asynchronous pin in
SW, and the reset state is the one that the shifters give while VDDL is missing (headers on,
clamps closed, SW in reset).

.. list-table::
   :header-rows: 1

   * - state
     - code
     - SLEEP
     - SAVE
     - ISO_N
     - RESET_B
     - RESTORE
     - clock enable
     - lasts
   * - START
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - while ``rst_n`` is low, then one tick
   * - WAKE_RELEASE
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1 tick
   * - WAKE_RESTORE
     - 2
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1 tick, skipped until a SAVE has been made
   * - WAKE_OPEN
     - 3
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1 tick
   * - ACTIVE
     - 4
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - 4 ticks (``ACTIVE_TICKS``)
   * - SLEEP_STOP
     - 5
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1 tick
   * - SLEEP_SAVE
     - 6
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1 tick
   * - SLEEP_CLAMP
     - 7
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1 tick
   * - ASLEEP
     - 8
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - ``period`` ticks
   * - WAKE_POWER
     - 9
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1 tick
   * - WAKE_RESET
     - 10
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1 tick, then WAKE_RELEASE

The first wake-up after reset skips WAKE_RESTORE, because the balloons hold only their power-up
state then, and the reset has already cleared the total. RESET_B rises in WAKE_RELEASE, a whole
tick before RESTORE rises, because LURDFF_X1's restore path fights its reset. The reset clears
the event counter, whose kit flops lost their state in sleep, and the slaves of the LURDFF_X1,
never their balloons.

The clock enable reaches AON_H through its shifter and passes two flops on the port clock, reset
to clock off. Their output is ``run``, which goes to SW. A third flop, one port cycle later,
drives the gate's enable. The gate therefore opens one cycle after ``run`` rises, so every edge
of a window sees ``run`` high, and it closes one cycle after ``run`` falls, so the window's last
edge sees ``run`` low. On that edge SW adds the event counter to the total. The counter counts
an event on every edge with ``run`` high, and it is not cleared after the add, so a missing
RESET_B pulse shows in the next window.

The crossings from AON_H into SW stay at 1.2 V. SLEEP, SAVE, RESTORE, ISO_N, RESET_B and the
block reset for AON_H's flops each get a kit buffer after the shifter (sg13g2_buf_4 on SLEEP and
RESET_B, sg13g2_buf_2 on the others), because the shifter's output stage alone gives slews of
2.6 to 8 ns into these loads at ss and the flow will not buffer the crossings. Note that
RESET_B, ``run`` and the gated clock are TVDD signals into pins whose related supply is VVDD, the
switched copy of TVDD, so a supply check that asks every load to be driven from its own supply
net must treat VVDD as TVDD.

Port clock
----------

The port clock runs at 50 MHz (20 ns). The kit's cells and ours meet it at ss (1.08 V, 125 C) with
17.46 ns of setup slack, and the longest path is the adder into ``sw/bits[7].flop`` (2.42 ns).
These figures come from block/sta/synth_ss.tcl, which ``make`` runs on the synthesised netlist with
the kit's slow Liberty and ours at ss, with ideal clocks and no wire load
(build/block/synth_ss_timing.txt, at commit 5c494f6). The least hold slack in that run is 0.13 ns, from ``run``
into ``sw/bits[0].flop``, before the gated clock's tree adds its delay, so the routed block's
timing must hold it. Timing per domain with extracted parasitics is not run yet and stands on the
pending list.

Synthesis
---------

block/synth.tcl reads the kit's typical Liberty and ours, synthesises with the hierarchy kept and
maps each domain on its own. AON_L is mapped with the don't-use list block/aon_l.dont_use, which
leaves eight kit cell types, because each of them will get a lowered-supply characterisation:
sg13g2_dfrbpq_1, sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_xnor2_1,
sg13g2_a21oi_1 and sg13g2_o21ai_1. ABC fails on a library without a buffer, so sg13g2_buf_1 stays
in the set. AON_H and SW take every kit cell but those of the kit platform's don't-use list.

lumora/blocknet.py checks the netlist that Yosys writes as JSON, and ``make test`` runs it:

- the top holds the three domain instances and nothing else;
- the don't-use list leaves at most eight kit cell types, and AON_L uses no other;
- every cell of the library is used;
- every path from a shifter's output or a module input to a clock gate's enable passes at least
  two flops on the gated clock. Paths are followed through data pins only.

.. list-table:: Netlist from ``make`` at commit 5c494f6
   :header-rows: 1

   * - module
     - cells
     - area (um2)
     - kit cell types
   * - ``aon_l``
     - 204
     - 2,747.0
     - 7: sg13g2_a21oi_1, sg13g2_dfrbpq_1, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1,
       sg13g2_o21ai_1, sg13g2_xnor2_1
   * - ``aon_h``
     - 25
     - 439.1
     - 4: sg13g2_buf_2, sg13g2_buf_4, sg13g2_dfrbpq_1, sg13g2_lgcp_1
   * - ``sw``
     - 88
     - 2,300.7
     - 18

The enable passes three port-clock flops before the gate, the synchroniser's two and the gate's
own enable flop.

Header count
------------

SW runs on VVDD from LUHDR_X4 headers, each rated 150 uA at 5 % drop. lumora/headercount.py takes
SW's worst current from VVDD at ss (1.08 V, 125 C) at the 50 MHz port clock, from the synthesised
netlist and the ss Liberty of the kit and ours, and ``make`` writes its report to
build/block/headers.rst. Only energy drawn from VDD counts, because the TVDD shares of LURDFF_X1
and the headers' own currents do not pass the headers. The worst case is a bound, not a workload:

- every flop's clock pin sees both edges in every port cycle;
- every output and every other input pin makes one transition in every cycle, at the mean of its
  rise and fall energy, each edge at its largest energy over the related pins and states, at the
  net's load and an input slew of 0.1 ns;
- a flop's Liberty carries the whole energy of an event on Q and on Q_N alike, so the event
  counts once, at its larger output;
- every net that SW drives draws C V^2 on each rising edge, with C the sum of the rise
  capacitances of the pins on it and no wire before layout;
- every cell leaks its largest state on VDD.

.. list-table:: Header count from ``make block-netlist`` at commit 088fd44
   :header-rows: 1

   * - part
     - energy per cycle (fJ)
     - current (uA)
   * - clock pins
     - 408.16
     - 18.90
   * - outputs
     - 653.66
     - 30.26
   * - other input pins
     - 219.15
     - 10.15
   * - nets
     - 305.19
     - 14.13
   * - leakage
     -
     - 0.10
   * - total
     -
     - 73.53

The current needs one header. Every SW row must hold at least one, and the planned floorplan
(block/floorplan.toml, 160.32 um wide, from the bottom 10 rows of AON_L, 2 of AON_H and 8 of SW)
has 8 SW rows, so the block has 8 headers (``HEADERS`` in ``sw``), and the tool fails when the
netlist's count differs. The same run gives each region's cell area against its rows: AON_L
45.3 %, AON_H 36.2 % and SW 47.5 %, where the tool fails above 70 %. The bound is loose on
purpose. RESET_B, for example, is counted as toggling at 50 MHz on every kit flop, about 5.8 uA,
yet even twice the total would need only one header.

tests/test_headercount.py checks the tool against a hand calculation of a three-cell SW (3.3251 uA)
to a relative 1e-9. Its per-pin energies on the real netlist were also read by hand from the
tables for ``sw/bits[0].flop`` (LURDFF_X1: CLK 17.75 fJ for both edges, Q 25.88 fJ rising and
26.56 fJ falling at its 10.02 fF load, D 2.58 fJ) and for one sg13g2_dfrbpq_1 of the event counter
(CLK 33.27 fJ, Q 19.77 and 20.54 fJ at 10.99 fF), and they agree with the tool's to the printed
digits.

Testbench
---------

block/tb/wakeup_tb.v runs the block through reset, a first wake-up and two full sleep and wake-up
cycles with a free-running port clock, ``period`` at 3 ticks and a pseudo-random event on one port
cycle in four (seed 20261220). ``make test`` runs it on the RTL with ``USE_POWER_PINS``, where our
cells' models follow their supplies (a LURDFF_X1 loses its slave while VVDD is off and keeps its
balloon on TVDD), and on the synthesised netlist, where every supply is on. Both runs use
iverilog with the specify delays of our cells. The testbench prints PASS, or FAIL with every
check that failed, and exits non-zero on a failure.

.. list-table::
   :header-rows: 1

   * - check
     - how
   * - steps
     - the controller's six outputs, sampled in the middle of every tick, follow the sequence
       table step by step, each step lasting its ticks
   * - RESET_B before RESTORE
     - at SW's pins, RESET_B rises at least one tick less 1 ns before every RESTORE rise (the two
       shifters' delays are equal, so the 1 ns covers only rounding)
   * - gated clock
     - no high or low time of the gated clock under 9 ns (90 % of the port clock's half period),
       and no gated edge while SAVE or RESTORE is high
   * - event counter
     - zero at the first gated edge after every wake-up
   * - total
     - when SAVE rises, the total equals the window's first total plus the events counted at the
       gated edges with ``run`` high, and so does the event counter; when the clamps open after
       the next wake-up, the total is still that value, or 0 after reset
   * - outputs
     - no x or z on ``total`` or ``state`` after reset is released

Once the controller leaves the table, the other checks go on to the last planned tick, so a
faulty sequence shows what it breaks.

.. list-table:: Testbench runs from ``make block-sim`` at commit 5c494f6
   :header-rows: 1

   * - figure
     - RTL
     - netlist
   * - result
     - PASS
     - PASS
   * - ticks simulated
     - 37
     - 37
   * - events in the two full windows
     - 1,504 and 1,482
     - 1,504 and 1,482
   * - totals saved and restored
     - 224 and 170
     - 224 and 170
   * - shortest gated clock high and low
     - 10.000 ns and 10.000 ns
     - 10.000 ns and 10.000 ns
   * - least RESET_B rise to RESTORE rise at SW
     - 30,517.578 ns
     - 30,517.578 ns

tests/test_wakeup_tb.py runs the testbench on the RTL with a second root module that disturbs one
signal of the running block (tests/cases/wakeup_tb): a gated clock pulse 0.1 ns either side of the
9 ns bound, high and low, RESET_B rising 0.1 ns either side of its bound, the event counter left at
5, an x on an output, SAVE held for a second tick and one bit of the total inverted. Each
disturbance past its bound must fail with its message, and each inside must pass.

Planted faults
--------------

Each fault is a patch in tests/faults/ with a ``[[fault]]`` entry in signoff/lumora.toml. signoff
applies it to a copy of the project, runs ``make block-netlist`` and then ``make block-sim``, which
must fail and print the entry's message.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - caught by
   * - ``reset_pulse_removed``
     - the controller never pulls RESET_B low in the wake-up
     - the testbench: event counter not zero at the first edge after a wake-up (and the steps)
   * - ``enable_unsynchronised``
     - the clock gate's enable comes straight from its shifter
     - lumora.blocknet: the enable passes 0 flops on the gated clock (the testbench's totals fail
       too, because the last edge no longer sees ``run`` low)
   * - ``reset_with_restore``
     - after a sleep the controller goes from WAKE_RESET to WAKE_RESTORE, so RESET_B rises with
       RESTORE
     - the testbench: RESET_B high for less than one tick before RESTORE rose (and the steps)

Note that no zero-delay simulation can show the runt or late pulse that an unsynchronised enable
gives when the gate's latch closes on a changing level, so the synchroniser is held by the netlist
check, not by the pulse check.

Not built yet
-------------

The block is not placed and routed yet, its timing per domain is not run, and the gate-level
sleep and wake-up simulation of the routed netlist, in which every kit cell takes its row's
supply, is not written. The RTL testbench keeps SW's kit flops powered in sleep. Each of these
stands on signoff/pending.
