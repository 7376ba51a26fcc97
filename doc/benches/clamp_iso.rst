clamp_iso bench
===============

The clamp_iso bench holds LUISOLO_X1 in its clamped state, with ISO_N at 0 V, and shows that Y stays low
whatever A does, A left open included. It also measures what the clamped cell draws from its supply. The
bench is lumora/clampbench.py, run by signoff as the command bench ``clamp_iso`` on the extracted
netlists of LUISOLO_X1 and sg13g2_inv_1.

Circuit
-------

The cell and its load each have their own supply source, so the cell's current is read alone.

.. list-table::
   :header-rows: 1

   * - Net or part
     - Connection
   * - VDD of LUISOLO_X1
     - source ``vdd``, at the corner's VDD (1.2 V at tt, 1.08 V at ss)
   * - VSS of both cells
     - ground
   * - ISO_N
     - source ``viso_n`` at 0 V in every case
   * - A
     - source ``va``, or a 1 Tohm resistor to one rail (see below)
   * - Y
     - input of an extracted sg13g2_inv_1, the cell's load
   * - VDD of the load
     - source ``vdd_load``, at the same voltage as ``vdd``

Stimulus
--------

There are five cases. In the three driven cases A is held by a source, and the result is the DC operating
point (the first sample of a short transient, as in the characteriser's leakage runs).

.. list-table::
   :header-rows: 1

   * - Case
     - A
     - Analysis
   * - a_0
     - 0 V
     - operating point
   * - a_half
     - VDD/2
     - operating point
   * - a_vdd
     - VDD
     - operating point
   * - a_open_vss
     - open, 1 Tohm to VSS
     - power-up transient
   * - a_open_vdd
     - open, 1 Tohm to VDD
     - power-up transient

An open A has no DC path in ngspice, so we define it as a floating net with a 1 Tohm resistor to one rail,
once to VSS and once to VDD. Each open case is a transient that starts with both supplies at 0 V, so every
node starts at 0 V. Both supplies ramp to VDD in 1 us and the run lasts 20 ms, with time steps of at most
1 us. A couples up to about 0.73 V (ss) or 0.83 V (tt) on the ramp. It then moves, within about 5 ms, to the
level where the resistor's current meets the gate leakage of the A devices. On the VSS side that level is
0.61 V at tt, 0.69 V at tt 125 C and 0.42 V at ss, and on the VDD side it is VDD. The open cases therefore
hold A near mid-rail and at VDD after passing through the coupled level of the ramp.

An open case is judged from the end of the ramp to the end of the run. The bench fails when VDD stays
below 99.9 % of its final value after the ramp, or when A still moves by more than 1 % of VDD over the
second half of the run, because A has then not reached its DC level.

Figures
-------

Both figures are computed in every run of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - ``clamped_out_frac``
     - Y over VDD, the highest over the five cases. A driven case gives its operating point's Y, and an
       open case the highest Y from the end of the ramp to the end of the run.
     - clamp_output, at most 0.1, at tt and ss
   * - ``clamped_current_na``
     - Current out of the cell's VDD source in case a_half, in nA. The load's supply and the A source are
       not counted.
     - clamp_current, at most 20 nA, at 125 C at tt and ss

Every case must give a finite value. A case that is missing, or whose ngspice run fails, fails the bench
with a non-zero exit, as does a driven case whose A is more than 1 mV away from its level. The bench
prints each case's Y and A, and Y's peak during the ramp, to its log (command.log under signoff).

Y is not judged while VDD ramps. While VDD is below the devices' thresholds the cell cannot hold Y, and
Y peaks at 0.153 V at tt (when VDD is 0.28 V), 0.124 V at ss and 0.081 V at tt 125 C. Against the final
VDD the tt peak is 13 %, above the row's 10 %, so the row describes the powered cell only.

The current is the subthreshold leakage of the NAND stack with ISO_N off and of the output inverter's
PMOS. A at VDD/2 changes little, because the ISO_N PMOS holds the inner node at VDD and the ISO_N NMOS
is off, so a_half lies between the characteriser's leakage states with A low and A high.

Cross-check
-----------

tests/test_clampbench.py runs the bench's own driven-case method at ss (1.08 V, 125 C) with A at 0 V and
at VDD, and compares the supply power with the ``leakage_power`` of LUISOLO_X1 in the committed
lumora_ss_1p08V_125C Liberty, read with liberty-parser. The power is VDD times the current out of the VDD
source, plus VDD times the current out of A's source where that source feeds the cell, as
lumora.characterise counts leakage. The test allows 2 %, so a factor of 2, a current of the wrong sign or
the load's supply counted in would fail it. It needs the netlists that ``make extracted`` writes and fails
without them.

.. list-table::
   :header-rows: 1

   * - State (``when``)
     - Bench (pW)
     - Liberty (pW)
   * - ``!A & !ISO_N``
     - 273.635
     - 273.635
   * - ``A & !ISO_N``
     - 312.145
     - 312.145

The two agree to every printed digit. Both decks use the same extracted netlist and the same models, so
the cross-check proves the bench's deck (source, sign, temperature and supply split), not the models.

The tests also cover the choice of the highest case with unequal values in both orders, a failed and a
missing case, the open case's limits on the supply and on A just inside and just past each, a run cut
short, a garbled waveform and a netlist whose ports differ.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Setting
     - Value
     - Row
     - Run
   * - ``clamped_out_frac``
     - tt, 25 C
     - 4.11e-6
     - met
     - ``signoff sim signoff/lumora.toml clamp_iso --corner tt`` at commit 46c6ae5
   * - ``clamped_out_frac``
     - ss, 125 C
     - 6.82e-6
     - met
     - ``signoff sim signoff/lumora.toml clamp_iso --corner ss`` at commit 46c6ae5
   * - ``clamped_current_na``
     - tt, 125 C
     - 2.014
     - met
     - ``signoff sim signoff/lumora.toml clamp_iso --corner tt`` at commit 46c6ae5
   * - ``clamped_current_na``
     - ss, 125 C
     - 0.2723
     - met
     - ``signoff sim signoff/lumora.toml clamp_iso --corner ss`` at commit 46c6ae5

The same runs printed figures that no row judges: ``clamped_current_na`` 0.0504 nA at tt 25 C and
``clamped_out_frac`` 7.65e-6 at tt 125 C. In every run the driven cases give the same Y, and the open
cases' highest Y comes at the end of the ramp, before A's level departs between them. One run at one
corner takes about 9 s, most of it in the two 20 ms transients.

The design review lists 0.09 nA at tt with A at VDD/2 and ISO_N low, from the schematic. The extracted
cell draws 0.050 nA at tt 25 C and 2.01 nA at tt 125 C, the row's temperature. A one-off operating point
of the CDL schematic with the same sources gave 0.052 nA at 25 C and 2.02 nA at 125 C, so the review's
figure matches neither temperature, and the row's value is about 22 times it. It is still a tenth of the
20 nA limit.

Not run
-------

The bench has not been run at ff or at the cold slow corner, which the specification does not hold yet,
nor with mismatch. Only a 1 us supply ramp was tried. ISO_N was held at 0 V, never at a weak low, and A
was never driven by an unpowered kit cell of SW, which is how the block leaves it in sleep.
