Characterisation
================

Every figure in our Liberty comes from ngspice on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice), with the kit's ``cornerMOSlv.lib`` section of the corner's process and
the corner's temperature. `make` extracts the cells, characterises them at tt and ss, and writes the
Liberty, the Verilog models and the energy report. Each ngspice process runs in its own folder under
build/char/runs with one thread, and the runs are spread over ``nproc`` workers.

Tables and thresholds
---------------------

Delay and output slew tables are 5 x 5, by input slew (0.02, 0.1, 0.3, 0.8 and 2 ns) and output load
(1, 5, 20, 60 and 150 fF). Delays are taken between the 50 % points of the input and output swings, and
slews are the 20 to 80 % times, as in the kit's Liberty (``slew_derate_from_library`` 1). An input is
a straight ramp whose 20 to 80 % time is the table's slew, so the whole ramp lasts slew / 0.6.

The swing of a pin is its related supply. The shifter's A swings to VDDL, so its delays start where A
crosses VDDL / 2.

Each edge starts from the DC operating point of its old input state. We tried taking each edge a few
ns after the opposite one instead: an inner node of LUSHRCC_X1 settles slowly, and such an edge is up
to 5 % faster at tt (1.61 against 1.68 ns at 0.1 ns and 20 fF). The crossings of the block toggle at the
controller's 32 kHz, so the settled start is the one that describes them.

Where more than one side state lets an input move an output, every state is simulated and each table
entry takes the slowest state's delay, with the slew and energy of that same state.

Energy and leakage
------------------

The energy of an edge is taken from each supply separately: the integral of supply voltage times
supply current over the edge's window, less the DC leakage of the old state until the output crosses
50 % and of the new state after it. On a rising output the load's C x VDD^2 is taken off the output's
own supply. What is left is written as ``internal_power`` with ``related_pg_pin``.

The shifter's VDDL energy is what the cell draws from the low supply through its input driver. The
VDDL pin itself drives only Mn2's gate, so nearly all of it flows through A. For each input slew we
drive A from the kit's sg13g2_inv_1 on VDDL, whose input is a ramp of that slew, and integrate the
inverter's supply current. The same inverter into a plain capacitor equal to A's rise or fall
capacitance gives the reference, and the difference is added to the VDDL pin's own energy for that
edge. At tt this is a fraction of a fJ against about 7 to 11 fJ from VDD.

Leakage is the DC power of each input state, a row per state and supply. A source that feeds the
cell through a pin held high counts to that pin's supply.

LURDFF_X1 has two stable states for each input state, so its leakage is read at the end of a transient
that stores the value with SAVE high and then holds the state for 20 ms. The middle node of a save
stack whose lower device is off charges by leakage alone, over milliseconds. After a 2 us hold the
TVDD share read 13 % low at ss. A flop edge that moves no output (a pin energy) takes off the currents
just before its window opens and at the window's end, which are those of its old and new states.

Input capacitance is charge over swing at the second slew and the second load, the larger of the
side states for each edge. ``capacitance`` is the mean of the rise and fall figures.

LUHDR_X4 has no arc. Its SLEEP capacitance is taken with VDD held at TVDD, and its leakage with the
switch on (VDD at TVDD) and off (VDD at 0 V). The switched VDD is the cell's output, so its current is
no supply's.

Views
-----

The Verilog models take their specify delays from the typical Liberty at the second slew and second
load (index_1[1], index_2[1]).

The kit check characterises sg13g2_inv_1 and sg13g2_and2_1 on their extracted layouts at tt and
compares their delays with the kit's typical Liberty. The median error must stay within 10 %.
