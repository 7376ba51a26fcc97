header_x4 bench
===============

LUHDR_X4 is a row of 20 PMOS fingers (W 0.58 um, L 0.13 um) in a TVDD island, with sources on TVDD,
drains on the VDD rail and gates on SLEEP. It has no logic, so the header_x4 bench stands in for its
logic and arcs checks and gives the three figures of the specification rows ``header_drop``,
``header_leak`` and ``header_wake``. The bench is lumora/headerbench.py, run by signoff as
``build/venv/bin/python -m lumora.headerbench`` and configured as ``[[bench]] header_x4`` in
signoff/lumora.toml.

Circuit
-------

The cell's ``[[cell]]`` entry has ``parasitics = "rc"``, so the netlist that signoff hands to the
bench is the extraction with wire resistors (48 of them, and the pieces of VDD, TVDD and SLEEP
appear as ``VDD__*``, ``TVDD__*`` and ``SLEEP__*`` nodes inside the cell). The testbench connects
the cell's ports to nets of the same names and feeds them from ideal sources.

.. list-table::
   :header-rows: 1

   * - net
     - drop
     - off leakage
     - wake-up
   * - TVDD
     - corner's vdd
     - corner's vdd
     - corner's vdd
   * - VSS
     - 0 V
     - 0 V
     - 0 V
   * - SLEEP
     - 0 V
     - TVDD
     - falls from TVDD to 0 V
   * - VDD
     - 150 uA to VSS
     - held at 0 V
     - 10 pF to VSS, starts at 0 V

Each figure has its own deck and run folder, and the three ngspice runs of one setting go one after
another with one thread each, because signoff runs the corners side by side. Drop and leakage are
DC operating points (``op``) with ``reltol=1e-4 abstol=1e-15 chgtol=1e-17``. The wake-up is a
500 ns transient with a 50 ps maximum step and ngspice's default abstol and chgtol. With the
femtoamp tolerances it took ten times as long at ss 125 C and moved the crossing by under 1 ps.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - definition
   * - ``drop_pct``
     - ``header_drop``
     - (TVDD - VDD) / TVDD in per cent, with SLEEP at 0 V and 150 uA drawn from VDD to VSS
   * - ``off_leak_na``
     - ``header_leak``
     - current out of the TVDD source in nA, with SLEEP at TVDD and VDD held at 0 V
   * - ``wake_ns``
     - ``header_wake``
     - time from SLEEP falling through TVDD/2 to VDD rising through 90 % of TVDD

Every run computes all three figures. signoff runs the bench at tt (25 C) and ss (125 C), and at
125 C at both corners for ``header_leak``, so the ss 125 C setting is run twice with the same
result.

SLEEP falls as a linear ramp of 1 ns from TVDD to 0 V, starting 2 ns into the transient. We chose
an edge on the slow side for a buffer in AON_H driving a few header gates (12 fF each in the
Liberty), because a slower edge gives a longer wake time: the switch is still partly off when
SLEEP crosses TVDD/2.

VDD starts discharged through ``.ic v(vdd)=0`` without ``uic``. The operating point is then solved
with VDD held at 0 V, and the cell's ``VDD__*`` pieces settle to 0 V through their resistors. With
``uic`` every node that ``.ic`` does not name, TVDD's pieces among them, would start at 0 V. The
bench fails the run if VDD starts above 5 % of TVDD, if SLEEP does not start at TVDD, if SLEEP never
falls through TVDD/2, if VDD is already above 90 % of TVDD when SLEEP crosses TVDD/2 (a switch that
does not hold off), or if the transient ends before its 500 ns.

If VDD has not reached 90 % of TVDD by the end of the 500 ns window, ``wake_ns`` is printed as the
time from the SLEEP crossing to the window's end, and a note on stderr says that it is a lower
bound. That value is above 497 ns, so the row fails, and the run still gives the other two figures
instead of voiding them. The fault below depends on this.

Results
-------

From ``signoff sim signoff/lumora.toml header_x4`` at commit 04bb105, on the rc netlists.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 25 C
     - tt 125 C
     - ss 125 C
     - limit
   * - ``drop_pct`` (%)
     - 2.2027
     - 2.385
     - 3.5661
     - 5
   * - ``off_leak_na`` (nA)
     - 0.5291
     - 31.337
     - 4.4511
     - 50, at 125 C
   * - ``wake_ns`` (ns)
     - 6.7714
     - 7.0138
     - 10.130
     - 50

All three rows are met. ``header_drop`` and ``header_wake`` are judged at tt 25 C and ss 125 C,
and ``header_leak`` at 125 C at both corners, so the tt 25 C leakage and the tt 125 C drop and wake
time are printed but not judged. At ss the drop is 38.5 mV against 54 mV. Case 4 of the Design
review gives 52.7 mV for 14 fingers at ss before wiring, which is about 36.9 mV for our 20, so the
wiring adds about 1.6 mV. The leakage agrees with case 8's 15-finger figures scaled to 20 fingers
(30.7 nA at tt 125 C, 4.4 nA at ss 125 C).
One bench run at one corner takes about 5 s, almost all of it the wake-up transient, and the whole
``signoff sim`` of four settings about 10 s.

Cross-checks
------------

Both cross-checks are in tests/test_headerbench.py and run on build/extracted, the same rc netlist.

**Drop against the on-resistance (tt).** A DC sweep of the VDD load from 0 to 20 uA in 2 uA steps,
with SLEEP at 0 V, gives R_on as the slope of TVDD - VDD over the current. In the triode region
I = beta (Vov Vds - Vds^2 / 2), so the channel's resistance grows with Vds, and the drop at 150 uA lies
above R_on x 150 uA by about Vds / (2 Vov). The wiring is linear. The test requires the ratio of
the bench's drop to R_on x 150 uA to lie between 1.0 and 1.10, which catches a factor of 2 either
way. The sweep must also start at a drop of under 0.1 mV with no load.

.. list-table::
   :header-rows: 1

   * - corner
     - R_on
     - R_on x 150 uA
     - bench drop
     - ratio
   * - tt 25 C
     - 173.7 ohm
     - 26.05 mV
     - 26.43 mV
     - 1.015
   * - ss 125 C (not in the test)
     - 249.5 ohm
     - 37.43 mV
     - 38.51 mV
     - 1.029

By the triode formula a ratio of 1.015 at Vds = 26 mV means Vov near 0.87 V at tt, a
threshold near 0.33 V. The same sweep bounds the wake time from below. The channel never carries more
than Vds / R_on, so VDD cannot charge 10 pF to 90 % faster than R_on C ln 10 = 4.0 ns at tt. The
bench gives 6.77 ns. The excess is the start of the wake-up, in which the switch is in saturation
and carries less than Vds / R_on.

**Off leakage against the Liberty (ss 125 C and tt 25 C).** lumora/characterise.py
(``switch_tables``) holds SLEEP at TVDD and VDD at 0 V on the same extracted netlist and reads
TVDD's current at the operating point (the first sample of a short transient). It writes the
product of that current and the corner's TVDD as the ``leakage_power`` group with ``when : "SLEEP"``
and ``related_pg_pin : TVDD``. The test runs the bench's command line at each corner, reads that
group from the committed Liberty through lumora/liberty.py, divides it by the library's TVDD
``voltage_map`` and requires agreement within 1 %.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty, SLEEP
     - as current
     - ``off_leak_na``
   * - ss 125 C
     - 4807.15 pW
     - 4.4511 nA
     - 4.4511 nA
   * - tt 25 C
     - 634.918 pW
     - 0.52910 nA
     - 0.52910 nA

The definitions agree in the stimulus, the netlist and the supply that is read. They differ in
three ways. The Liberty gives a power at the library's TVDD, and the bench a current. The tt Liberty
is at 25 C, so the row's tt 125 C value (31.3 nA, the worst case of ``header_leak``) has no Liberty
counterpart and is compared only with case 8 of the Design review, scaled. Neither counts the
current of the SLEEP source, which is gate leakage of about 6 pA at tt 25 C.

The fault
---------

tests/faults/header_gate_on_vdd.patch ties every finger's gate to the VDD rail, in the generator
(lumora/cells/header.py) and in cells/LUHDR_X4.cdl alike. The gate bar's pad moves to the source
column two fingers left of SLEEP's and a Metal1 column takes it up to the VDD rail, and the SLEEP
pin keeps its place on a Metal1 stub that reaches no gate. Each finger is then a PMOS diode from
TVDD to VDD. The fault entry asks for ``spec:header_leak`` to fail, because with VDD held at 0 V the
gates sit at 0 V and the switch is fully on whatever SLEEP does. That needs no threshold value.

On a patched copy, ``make views`` and ``signoff run signoff/lumora.toml --only drc,lvs`` pass, and
netgen's layout netlist shows the gates on VDD. The bench on the patched copy's extraction gives:

.. list-table::
   :header-rows: 1

   * - figure
     - tt 25 C
     - tt 125 C
     - ss 125 C
   * - ``drop_pct`` (%)
     - 50.83
     - 46.14
     - 58.31
   * - ``off_leak_na`` (nA)
     - 2.299e6
     - 2.258e6
     - 1.340e6
   * - ``wake_ns`` (ns)
     - 497.5, lower bound
     - 497.5, lower bound
     - 497.5, lower bound

``signoff run signoff/lumora.toml --only faults`` reports the fault caught by
``spec:header_leak`` (2,257,510 nA at tt 125 C against 50 nA).

What is not covered
-------------------

The bench has no ff corner, no cold corner and no mismatch samples, because the specification has
none for the header yet. TVDD and SLEEP come from ideal sources, so the in-rush current that the
wake-up draws from TVDD and its drop on the TVDD straps are not seen, and neither is the AON_H
driver's own edge. The wake-up charges 10 pF with no load current, and the drop is taken with the
rating drawn at the VDD pin, not spread along the rail.
