Design review
=============

This table holds the failing cases found in the architecture of the library and
the wake-up block, with the fix each one got and the test or run that covers it.
Cases 1 to 11 come from the design review, and cases 12 to 15 from a second
reading of the architecture, in which nothing was simulated, so their severities
are our own estimate. Case 18 comes from a review of the changed architecture, and
case 21 from the stacking probe in "Design review of the architecture", section
"Probes after the first landings and a review of the changed plan". Case P1 is our own:
it came from a place-and-route try of a 191-instance block with ten of each
first-wave cell, routed by OpenROAD on the kit platform's power grid, and its
number keeps it apart from that review's. Where a part is not built yet, the cover column says open
and names what will cover it. Bench figures in the cover column are those of
views/bench/values.csv, whose first line names the sign-off run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 32 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pdngen places only switch cells that span two rows (PDN-0223), so a
       3.78 um LUHDR_X4 is never inserted and VVDD has no source.
     - high
     - Our own OpenROAD script places the headers as fixed instances under the
       TVDD straps of every SW row, and pdngen builds only the rails and straps.
     - Open, the routed block through signoff's routed check.
   * - 2
     - An island with its bottom at 0.31 um is 0.16 um from the substrate tie of
       the flipped cell below (NW.f, 0.24 um). With its sides at 2.03 um it comes
       closer than 1.80 um (NW.b1) to a kit cell whose well reaches 0.30 um past
       its side.
     - high
     - The island bottom is at y 0.39 um or above, its sides at least 2.10 um
       from the cell edge, and its fingers at most 0.58 um. sg13g2_o21ai_1,
       sg13g2_nor2b_1, sg13g2_dlhq_1 and sg13g2_slgcp_1 are in the abutment
       list.
     - tests/test_island.py places LUHDR_X4 between sg13g2_o21ai_1,
       sg13g2_slgcp_1 and sg13g2_dlhq_1, under and over kit rows with decap
       cells, and runs the kit's DRC clean. The deck nets the island to the
       VDD rail through the PMOS channels and so never applies NW.b1 to a
       neighbour's well: a well pushed 0.02 um into the cell raises nothing.
       That case is a listed miss, and our net-blind clearance check
       (lumora.islands) catches it. LURDFF_X1 is in the same rows and passes
       both.
   * - 3
     - Two island cells that share a VSS rail face each other 0.78 um apart. The
       abutment array takes their TVDD pins as two nets and asks for 1.80 um
       (NW.b1), although the block's TVDD straps make them one net and NW.b
       (0.62 um) holds.
     - high
     - TVDD is declared ``joined`` in the abutment array. If the check still
       sees two nets, the pair becomes a 'tool:' row and our own two-cell DRC
       with the TVDD pins strapped stands in.
     - signoff's abutment check, in which LUHDR_X4 meets itself flipped across
       a VSS rail and passes with TVDD ``joined``, so no 'tool:' row was needed.
       LURDFF_X1 passes the same way, facing itself and LUHDR_X4, and
       tests/test_island.py runs the kit's DRC clean on both pairs with their
       TVDD pins strapped.
   * - 4
     - Within 50 um2 the header drops 52.7 mV at 150 uA at ss against a 54 mV
       limit before any wiring, and 5.9 % at the 180 uA that the same load draws
       at ss.
     - medium
     - One rating of 150 uA at every corner, an area limit of 60 um2, the bench
       run with "rc" parasitics, and the header count set from the SW domain's
       current at ss.
     - The goal ``LUHDR_X4.area_um2`` is met (59.875 um2, 20 fingers of
       0.58 um). The header_x4 bench on the rc netlist meets ``header_drop``
       with 3.57 % at ss (38.5 mV at 150 uA) and 2.20 % at tt.
   * - 5
     - The SW clock was a free-running port and a controller step lasts
       30.5 us, so at 10 MHz about 310 rising edges fall inside one RESTORE
       pulse and SAVE can sample a changing slave.
     - high
     - A sg13g2_lgcp_1 in AON_H gates the SW clock, enabled by the controller
       through a shifter. The clock is stopped before SAVE and started again
       only after ISO_N rises.
     - The block's testbench runs with a free-running 50 MHz port clock and
       finds no gated clock edge while SAVE or RESTORE is high, on the RTL and
       on the netlist. Open for the routed block's sequence simulation.
   * - 6
     - A shifter's VDDL pin in an AON_H row and a header's TVDD pin in the SW
       row that shares its VSS rail meet end to end on one Metal2 track. DRC
       sees one shape, and only the routed LVS fails, for some placements.
     - medium
     - Every second-supply Metal2 pin stops short of the top and bottom edges,
       at first by 0.105 um. Case P1 showed that this was not enough, and the
       inset is now 0.355 um for every Metal2 shape of a cell, drawn in the row
       template (lumora/template.py).
     - tests/test_island.py stacks LUSHRCC_X1 over a flipped LUHDR_X4 with
       VDDL and TVDD on one track: the pins keep the 0.21 um Metal2 space and
       the kit's DRC is clean. A full-height pin that touches is reported by
       the test's geometric check, which the kit's DRC alone does not flag.
       LURDFF_X1 under LUSHRCC_X1 passes the same test. Open for the routed
       block's LVS.
   * - 7
     - At the RCC's device sizes the DCVS baseline stays stuck at vddl 0.6 V
       (tt) and 0.54 V (ss), while signoff's logic check drives A at the
       corner's vddl.
     - high
     - The DCVS and current-mirror baselines get their own sign-off
       configuration at vddl 1.0 V with that reason written in it. In the block
       they carry spare crossings from a 1.2 V source.
     - Open, the baselines' sign-off configuration and the shifter study.
   * - 8
     - The corners pair slow only with hot. The RCC's minimum VDDL is worst at
       ss -40 C (0.44 V against 0.23 V at ss 125 C), and a header leaks most at
       tt and ff 125 C, not at ss.
     - medium
     - The minimum-VDDL row is also held from -40 C to 125 C at each corner
       (signoff's ``at``), and the leakage rows are taken at 125 C at every
       corner. The ff corner will bring its own rows.
     - ``rcc_min_vddl_temp`` through the shifter_rcc bench, whose worst case
       is indeed ss -40 C (doc/benches/shifter_rcc.rst). ``header_leak`` is
       met by the header_x4 bench: 31.3 nA at tt 125 C and 4.45 nA at ss
       125 C. ``clamp_current`` is met by the clamp_iso bench: 2.01 nA at tt
       125 C and 0.27 nA at ss 125 C. ``retention_leak`` is met by the
       retention_x1 bench: 1.37 nA at tt 125 C and 0.16 nA at ss 125 C.
   * - 9
     - The kit's sg13g2.map lists only the metals, vias and a few markers, so
       front-end layers such as NWell and Activ cannot be taken from it.
     - medium
     - Layers are read by name from the kit's sg13g2.lyp, and a layer missing
       there is an error at import.
     - The layer reader test on a copy of sg13g2.lyp lacking NWell.
   * - 10
     - A 5 x 5 constraint table bisected point by point costs LURDFF_X1 about
       1,630 runs a corner (13.6 min on 2 cores), and 19 kit cell types in
       AON_L would add about 26 min to a CI run that must end within 60 min.
     - high
     - 3 x 3 constraint tables with several flop copies in one deck, at most
       eight kit cell types in AON_L, and stage budgets set from a measured CI
       run with 10 min to spare.
     - The CI run at commit 0a5be35 on 2 cores took 2,025 s in all, 16 min
       inside the 50 min that leave 10 min to spare. LURDFF_X1 took 659
       ngspice runs a corner (666 s at tt and 612 s at ss), because one flop
       copy a deck came out cheaper than several (README, characterising the
       retention flop). The unit tests took 226 s, and signoff's arcs 307 s,
       spec 327 s, logic 121 s and faults 76 s. The block's don't-use list
       leaves eight kit cell types for AON_L, of which the synthesised netlist
       uses seven, and lumora.blocknet checks both (doc/block.rst). Open, their
       lowered-supply Liberty.
   * - 11
     - An area limit of 78.9 um2 leaves 14.4 um of width for the flop once the
       island zone has taken 6.2 um, against 13.92 um for the kit's hand-packed
       sg13g2_dfrbp_1, so one site is left for the retention logic.
     - medium
     - The area limit is 100 um2.
     - The goal ``LURDFF_X1.area_um2`` is met at 94.349 um2: a 15.46 um flop
       core and a 9.5 um balloon block around the island.
   * - 12
     - The retention bench can pass a flop whose SAVE or RESTORE writes only one
       of the two values. Without mismatch the slave and the balloon always power
       up in the same state, so a RESTORE too weak to write a 0 at ss still gives
       ``lost_values`` = 0, while on silicon some slaves wake at 1.
     - high
     - The retention bench saves the complement of each tested value into the
       balloon before the tested SAVE. After power-up it clocks the complement
       into the flop and returns CLK low before the RESTORE pulse, and every
       wrong result counts in ``lost_values``.
     - The retention_x1 bench (``retention_kept``, doc/benches/retention_x1.rst)
       saves the complement before each value, clocks the complement in after
       the wake-up and checks that it stands on Q before RESTORE. It runs in
       both supply orders and counts every wrong Q and Q_N. With SAVE and
       RESTORE exchanged it loses all 8 values.
   * - 13
     - The sequence simulation keeps the kit cells of SW rows powered in sleep,
       because only our cells have supply-aware models and signoff takes every
       supply as on. A kit buffer in an SW row on SAVE or SLEEP stops driving
       once VVDD falls, yet simulation, DRC and LVS all pass.
     - high
     - Not built yet. When built, the sequence simulation must give every kit
       cell the supply of its row in the routed block. While VVDD is off, every
       SW kit cell drives X and its flops lose their state.
     - Open, the block's sequence simulation. The case stands on the pending
       list.
   * - 14
     - The event counter in SW is built from kit flops without a balloon, so it
       loses its state in sleep and nothing sets it on waking. It counts on from
       a random value, which the opened clamps pass to AON_L.
     - medium
     - The controller pulls RESET_B low for one 32 kHz step (WAKE_RESET) once
       VVDD is up and releases it a whole step before the RESTORE pulse.
       RESET_B clears the event counter and the slaves of the LURDFF_X1, never
       their balloons, so RESTORE still returns the saved total.
     - The block's testbench (doc/block.rst) finds the event counter at zero at
       the first gated clock edge after each of the three wake-ups, and the
       total restored after both sleeps, on the RTL and on the netlist. The
       fault ``reset_pulse_removed`` (no RESET_B pulse) is caught by that
       check. The retention_x1 bench restores both values after a RESET_B
       pulse, and its least RESET_B-to-RESTORE time is -20.31 ns at tt and
       -20.53 ns at ss. The case stays open for the routed block's sequence
       simulation, in which SW's kit flops lose their state (case 13).
   * - 15
     - The SW clock enable goes from the 32 kHz controller through a shifter
       straight into sg13g2_lgcp_1, which is clocked by the unrelated port
       clock. Its latch can close on an intermediate level and give a short or
       late pulse, so some SW flops take new data, others keep the old, and
       SAVE stores the mixed state while STA sees only a budgeted port delay.
     - high
     - The enable passes a two-flop synchroniser in AON_H on the port clock,
       reset to clock off by the block reset through its own shifter. A third
       flop drives the gate one port cycle later, so the window's last edge
       sees the synchroniser's output low and adds the events to the total.
     - lumora.blocknet checks the netlist: every path from a shifter or a
       module input to a clock gate's enable passes at least two flops on the
       gated clock (three in the block). The fault ``enable_unsynchronised``
       fails it with 0 flops. The testbench measures the gated clock's
       shortest high and low times (10.000 ns each at 50 MHz), but a
       zero-delay simulation cannot show a latch closing on a changing level,
       so the netlist check is what holds the case.
   * - 18
     - RESET_B's release and RESTORE's rise came from one controller edge.
       Through two shifters and unequal loads RESTORE rises first, and the
       restore path fights the reset for up to the 1.64 ns restore time.
     - high
     - The controller releases RESET_B in WAKE_RELEASE, a whole 32 kHz step
       before RESTORE rises in WAKE_RESTORE. The retention bench gives the
       least RESET_B-to-RESTORE time for LURDFF_X1's datasheet.
     - The block's testbench measures RESET_B's rise to RESTORE's rise at SW's
       pins, 30,517.578 ns (one tick) in both wake-ups, and fails under a tick
       less 1 ns. The fault ``reset_with_restore`` (RESET_B released on the
       RESTORE step) fails it. The retention_x1 bench finds that both a saved
       0 and a saved 1 still come back with RESTORE rising 20.31 ns (tt) and
       20.53 ns (ss) before RESET_B, so one tick leaves a wide margin.
   * - 21
     - LUHDR_X4 drew no VDD-edge well band or well-tie strip, and LURDFF_X1
       ended both at x 15.455 and 15.215 um, short of its island. Every kit
       cell and our other cells draw both from edge to edge, so across a shared
       VDD rail the two rows' bands and strips merge at any offset, and an end
       that falls just short of an edge in the row across leaves a gap under
       the rule. The review counts NW.b gaps of 0.145 to 0.48 um (NW.b
       0.62 um) at 32 of 3,520 stacked placements and Act.b gaps of 0.145 um
       (Act.b 0.21 um) at 12. The kit's DRC flags each; signoff's abutment
       array, which stacks a cell over itself and a sample of the others at
       one offset, does not place them so.
     - high
     - Every cell draws the band (y 3.39 to 4.17 um, 0.24 um past each side)
       and the strip (y 3.63 to 3.93 um, contacted to the rail) from edge to
       edge, island cells included; the row template draws them before any
       device. The band's edges are NW.e around the strip, and the island's
       top is NW.b1 under the band, so an island ends 1.80 um below it. The
       template refuses an island that comes within NW.b1 of the band or NW.f
       of the substrate ties. Areas are unchanged.
     - tests/test_stacked_rows.py stacks every ordered pair of our cells with
       an island cell in it, each cell both ways round, at every site offset
       at which they overlap and two sites beyond, across a shared VDD rail
       and across a shared VSS rail with the TVDD pins strapped, kit
       neighbours (o21ai_1, nor2b_1, dlhq_1, slgcp_1) beside every cell. An
       arrangement and its reflections in x and in the rail are kept once, so
       1,782 meetings stand for the 6,400; lumora.stacking packs them into two
       stacks of 38 rows and the kit's DRC runs on both. The planted faults
       ``header_band_removed`` and ``flop_strip_short`` fail it with NW.b and
       Act.b. The test writes the least distance from an island to a VDD well
       in the stacks to build/stackedrows/margins.txt; its run on this change
       gave 1.800 um for both island cells, NW.b1 with no margin, as the hand
       figure 3.39 - 1.59 um gives. Its run at f3eaf0a took 106 s pinned to 2 cores.
   * - P1
     - Where a power stripe crosses a row, pdngen drops a via stack on the rail
       whose Metal2 pad is 0.29 um tall and centred on the rail, so it reaches
       0.145 um into the row. A second-supply pin that stops 0.105 um inside
       the cell (case 6) overlaps that pad by 0.04 um, and the TVDD or VDDL pin
       shorts to VSS or VDD wherever the placer puts it under a stripe. The
       kit's DRC sees one shape, the router reports nothing, and the routed
       LVS fails only for such a placement.
     - high
     - Every Metal2 shape of a cell stays 0.355 um inside the top and bottom
       edges, the pad's reach plus M2.b (0.21 um). The row template refuses any
       Metal2 shape closer to an edge. LURDFF_X1 brings TVDD to its balloon on
       Metal1, so its TVDD pin is one vertical Metal2 rectangle with no arms
       for the router to meet.
     - tests/test_grid_pads.py runs pdngen with the kit platform's power grid
       and reads the pad's height from the via stacks it builds, which sets
       the inset. It then draws that pad on both rails over every cell at every
       site position in all four orientations: the kit's DRC is clean, and a
       net-aware check finds no pad touching or within M2.b of another net's
       Metal2. A VDDL pin 5 nm closer than the inset fails both, and a pin at
       the old 0.105 um inset is reported as a short.
