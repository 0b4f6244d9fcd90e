Characterisation
================

The characteriser ``ogslice/characterise/`` writes the Liberty of the DICE latch and the DICE SR latch from
ngspice runs on the netlists that ``signoff extract`` writes (``build/extracted/CELL.spice``). ``make lib`` runs
it at the two corners of the specification and writes one library per corner.

.. list-table::
   :header-rows: 1

   * - library
     - corner
   * - ``lib/ogslice_tt_1p20V_27C.lib``
     - tt, 1.20 V, 27 C
   * - ``lib/ogslice_ss_1p08V_125C.lib``
     - ss, 1.08 V, 125 C

Each library says in its first line which command wrote it. The committed copies must equal the rebuilt ones
within signoff's 1 % or 0.5 ps, so the decks fix their options (gear integration, reltol 1e-4, chgtol 1e-16, a 20
ps longest step, seed 1) and run the nominal devices. ss runs first, because its slews set the output limits of both
libraries.

Cell descriptions
-----------------

Each characterised cell has a description ``cells/CELL.toml`` beside its schematic. It states the output, the
cell's share of the transient budget, its clock pins, the Liberty latch group, the arcs with their related pins
and side states, the constraints, the pulses, the pin power entries, the leakage states, the inputs at rest and
the input levels that write each value. The two pins of a doubled pair switch together in every arc,
constraint, pulse and power entry, as the configuration's ``legal`` states, and each pin's timing group carries
the same tables. Each pin's capacitance is measured alone, with the other pins at rest.

A constraint names its constrained pins, its clock pins and their closing edge, its kinds (setup and hold, or
recovery and removal), the edges of the constrained pins that it times, and where needed the levels that the
cell starts from. A power entry names the pins that switch, the levels of the others, and the stored values at
which they switch without moving the output.

Arcs
----

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - Liberty
   * - DICE latch
     - D to Q with both gate pins high
     - ``combinational``, positive unate
   * - DICE latch
     - GATE_A and GATE_B rising to Q
     - ``rising_edge``, setup and hold of D against each gate pin's falling edge
   * - DICE SR latch
     - SA and SB rising to Q rising
     - ``preset``
   * - DICE SR latch
     - RESET_BA and RESET_BB falling to Q falling, with the set pins low and high
     - ``clear``, one group for each state of the set pins with its ``when``
   * - DICE SR latch
     - RESET_BA and RESET_BB rising to Q rising with SA and SB high, the reset's release
     - ``preset`` with ``when : "SA&SB"``, as the kit writes the release of sg13g2_dllrq_1's RESET_B, and
       recovery and removal of the reset pins against each set pin's falling edge

The gate pins of the DICE latch have ``clock : true``. Every gate, set and reset pin has a ``min_pulse_width``
table indexed by its own slew.

Decks
-----

One ngspice process runs each table of one cell at one corner, each row of a delay table, or each transient of
a step of a constraint or pulse search, with its points in one ``.control`` loop of ``alter`` and ``tran``, in a
run folder of its own under ``build/lib/CORNER/CELL/``, on one thread, which the start-up file written into the
folder sets (``set num_threads=1``). The cells of a corner run side by side, and the tables of a cell in
parallel, ``LIB_JOBS`` at a time. Inputs are straight ramps whose 20 to 80 % time is the table's slew. A pulse
whose 50 % width is shorter than its ramps is a truncated triangle. The output carries the table's load.

One transient runs every trial that shares a grid point, one after the other. At a point of the delay tables it
runs every arc and side state. At a point of a constraint table it runs every kind and edge, and at a slew of the
pulse tables every pulse, value and skew. Before each trial after the first, the pins move to the trial's start
levels with edges of 0.0966 ns, and the cell settles for 3 ns and 60 ns per pF of load. The trial is then
measured on its own part of the transient. A run of the DICE latch's arcs one per transient and chained in one
agrees within 0.5 % (``tests/test_characterise_search.py``). A deck that stops on a timestep too small runs
once more with a 10 ps longest step, its transients counted again.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - from the input's 50 % crossing to the output's 50 % crossing
   * - slew
     - the output's 20 to 80 % time
   * - delay and slew grid
     - 5 x 5, input slew 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns by load 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF
   * - side states
     - an arc with several side states takes the slowest delay at each point, with that state's slew and energy,
       unless it is conditional, when each state has a timing group of its own with a ``when``
   * - internal energy of an arc
     - VDD times the mean of the charge that VDD delivers and the charge that VSS takes back, from the start of
       the input ramp until the output has settled, less the cell's mean leakage over that time, less half the
       load's C V squared, and less the held energy of the same edge of the related pins in the held state that
       agrees with the arc's side state, or else in the one whose edges take the most energy
   * - held energy
     - the same quantity for an edge of a pin or pair that leaves the output as it is, at each input slew: the
       gate pins falling and rising with D at the stored value, D while both gate pins are low, the set pins with
       either value stored, and the reset pins with the set pins and Q low. Each pin of a pair carries half of it,
       since both switch together, in a group with the state's ``when``. No group goes without a ``when``, because
       in every other state the pin's edge moves the output, whose arc carries the energy
   * - setup, recovery
     - the least time from the constrained pins' 50 % crossing to the closing clock edge's 50 % crossing at which
       Q takes the new value and stays, with its delay pushed out by under 1 % of its delay with 3.2 ns and both
       pins' full ramps of setup
   * - hold, removal
     - the least time from the closing clock edge to the constrained pins' change at which Q stays within 5 % of
       VDD of the disturbance that the closing edge alone makes on it
   * - constraint grid
     - 3 x 3, clock slew by data slew, 0.0186, 0.3294 and 2.5074 ns, at the least load
   * - recovery and removal of the SR latch
     - RESET_BA and RESET_BB rising against SA and SB falling, from a cell that the reset holds at 0 with SA and
       SB high. The recovery is the least time by which the release must lead the set pins' fall for Q to rise,
       and the removal the least time by which it must follow it for Q to stay low
   * - minimum pulse width
     - at each of the constraint slews, the least pulse of a pin pair, 50 % to 50 %, that writes each value it can
       write, with the pins together and, for the DICE latch's gate pins, with GATE_B 50 ps late and 50 ps early
       (design review case G3); the greatest of these
   * - capacitance
     - the charge that the input's source delivers between the input's 20 and 80 % crossings, divided by 0.6 VDD,
       for each edge, at 0.0966 ns
   * - leakage
     - the power of every source, averaged over the last 5 us of 20 us in each state, so that floating nodes
       settle
   * - max_capacitance
     - the largest load at which the output's slew at ss stays within the library's max_transition of 2.5074 ns,
       for every arc, side state, edge and input slew, written into both libraries

The hold is measured against the closing edge's own disturbance because a fast closing edge couples into Q. At
tt with an 18.6 ps gate edge and 1 fF of load, Q dips by 0.145 V (12 % of VDD) with D never moving.

Search
------

Each constraint and pulse width is found point by point, in the order that the table's neighbours allow. The
first point of a table, at the fastest slews, has no neighbour and starts with a scan of fixed trial values in
one step. Every other point starts from a seed carried on from its neighbours along each axis by the slope of
the step before, and steps away from it by at least 30 % of the change of slew, doubling, until one trial
passes and one fails. A pulse table's second point is carried on from the first by 1.2 ns per ns of slew, since
a pulse must last about as long as its ramps, and a pulse search never tries a width at or below zero. Each
search then bisects its bracket until it is within 1 ps or 5 % of the value, whichever is larger, in at most six
steps. A search that never brackets stops the run. A search that spends its six steps first keeps its least
passing value, which lies on the safe side, and ``make lib`` prints its bracket.

Output limit
------------

The slew tables at ss give the arc, side state, edge and input slew at which the output's slew first reaches
max_transition, and a first load by interpolation. Runs of that point at the load, each followed by the secant
through the last two loads, close it to within 0.5 % below max_transition in at most three runs. Where no slew
of the tables reaches max_transition, the limit is the grid's last load of 0.3 pF.

Budget
------

``make lib`` counts every transient and stops a cell that would pass its share, or a corner that would pass
1,500, the ogslice architecture's budget (section Characterisation). It prints a line for each cell and corner as
it goes, with the count, the time and the output limit, and a line for each library with the seconds per
transient. The counts below are those of the command of ``make lib`` with six jobs on 2026-12-21, on the netlists
extracted from the 35-site DICE latch of commit 6241bd2, while other runs shared the machine. The DICE latch took
360 s at ss and 400 s at tt, 1.44 and 1.56 s a transient over the library.

.. list-table::
   :header-rows: 1

   * - cell
     - share
     - ss
     - tt
   * - ogslice_dice_latch_1
     - 400
     - 129
     - 131
   * - ogslice_dice_srlatch_1
     - 150
     - 122
     - 126
   * - library
     - 1,500
     - 251
     - 257

In that run 33 searches spent their six steps before their bracket closed to 5 %. The DICE latch's hold did so at
16 points of the two corners, its setup at two points at tt and its least pulse at the two slowest gate slews of
each of its six pulse searches at tt. The SR latch's recovery and removal did so at three points at tt. The widest
brackets left are those of the six pulse searches at the slowest gate slew at tt, 11 % (1.43 to 1.62 ns), and every
other one ends within 9 % of its value. The DICE latch of 23 sites left nine such searches, within 7 %.

Checks of the figures
---------------------

signoff's arcs check simulates each delay, slew, setup, hold, pulse width, capacitance, energy and leakage again
at one point, but notes that it cannot show the DICE SR latch's recovery and removal, nor its output energy, with
its allowed input sequences. Each kind of figure is also compared at one point with a separate deck or a hand
value in the tests.

.. list-table::
   :header-rows: 1

   * - figure
     - test
   * - delay, slew and arc energy
     - ``tests/test_characterise.py``, D to Q of the DICE latch against a separate deck with the rails' charges
   * - capacitance
     - ``tests/test_characterise.py``, known capacitors
   * - leakage
     - ``tests/test_characterise.py``, an operating point
   * - setup and hold
     - ``tests/test_characterise.py``, a pass just above the value found and a failure just below
   * - pulse width at the slowest slew
     - ``tests/test_liberty_arcs.py``, every case writes at the tt table's value and one does not a resolution
       short of it
   * - reset release, recovery and removal
     - ``tests/test_liberty_arcs.py``, the release's delay and slew against a separate deck, and a pass at the
       table's recovery and removal with a failure a resolution short
   * - pin energy
     - ``tests/test_liberty_arcs.py``, the gate pins' edges against the rails' charges in a separate deck
   * - output limit
     - ``tests/test_liberty_arcs.py`` and ``tests/test_sta_limits.py``, Q's slew at its max_capacitance within 1 %
       of max_transition, and OpenSTA with no slew violation there and one 2 % past it

Capacitance and energy against the kit
--------------------------------------

Run on the kit's own netlist, the characteriser's first definitions agreed with the kit's Liberty within 10 % in
delay, setup, hold, pulse and leakage, but gave 22 to 26 % more pin capacitance and 25 to 40 % more energy. The
bench ``benches/kit_conventions.py`` measures pin capacitance and internal energy of kit cells by several
definitions on the kit's netlist ``sg13g2_stdcell.spice`` and sets each beside the kit's Liberty. Each case sets
the inputs up with fast edges and then toggles one pin away from its level and back at each of the kit's seven
input slews, with 0.0234 pF on the output. The tables give the figures at an input slew of 0.0966 ns in fF and
fJ, with the difference from the kit in % in brackets. They were made by ``.venv/bin/python
benches/kit_conventions.py`` at tt, 1.2 V, 27 C against ``sg13g2_stdcell_typ_1p20V_25C.lib``, and by
``.venv/bin/python benches/kit_conventions.py --corner ss sg13g2_inv_1 sg13g2_dlhq_1`` at ss, 1.08 V, 125 C
against ``sg13g2_stdcell_slow_1p08V_125C.lib``.

.. list-table::
   :header-rows: 1

   * - definition
     - what it counts
   * - settled
     - capacitance from the charge that the pin's source delivers from the start of the input ramp until the
       cell has settled, over VDD (the characteriser's first definition)
   * - 20 to 80 %
     - capacitance from the charge between the input's 20 and 80 % crossings, over 0.6 VDD
   * - supply
     - energy that VDD delivers from the start of the input ramp until the cell has settled, less the load's
       C V squared for a rising output (the characteriser's first definition)
   * - rails
     - VDD times the mean of the charge that VDD delivers and the charge that VSS takes back, less half the
       load's C V squared for a switching output
   * - rails less held
     - the rails energy less the rails energy of the same pin edge in a state where the output holds, the state
       of the pin's internal_power group with a ``when`` in the kit's Liberty

Capacitance at tt:

.. list-table::
   :header-rows: 1

   * - pin edge
     - kit
     - settled
     - 20 to 80 %
   * - inv_1 A rise
     - 2.92
     - 3.75 (+28)
     - 2.92 (-0)
   * - inv_1 A fall
     - 2.82
     - 3.75 (+33)
     - 2.85 (+1)
   * - buf_1 A rise
     - 2.29
     - 2.8 (+22)
     - 2.6 (+13)
   * - buf_1 A fall
     - 2.23
     - 2.8 (+25)
     - 2.51 (+12)
   * - nand2_1 A rise
     - 2.93
     - 3.75 (+28)
     - 2.75 (-6)
   * - nand2_1 A fall
     - 2.84
     - 3.75 (+32)
     - 2.85 (+0)
   * - nand2_1 B rise
     - 3.1
     - 3.69 (+19)
     - 3.35 (+8)
   * - nand2_1 B fall
     - 2.86
     - 3.63 (+27)
     - 2.83 (-1)
   * - dlhq_1 D rise
     - 2.31
     - 2.8 (+21)
     - 2.63 (+14)
   * - dlhq_1 D fall
     - 2.25
     - 2.79 (+24)
     - 2.54 (+13)
   * - dlhq_1 GATE rise
     - 2.58
     - 3.24 (+25)
     - 3.02 (+17)
   * - dlhq_1 GATE fall
     - 1.69
     - 3.22 (+91)
     - 2.78 (+65)
   * - dllrq_1 D rise
     - 2.26
     - 2.8 (+24)
     - 2.65 (+18)
   * - dllrq_1 D fall
     - 1.82
     - 2.8 (+54)
     - 2.56 (+41)
   * - dllrq_1 GATE_N fall
     - 1.97
     - 3.23 (+63)
     - 2.81 (+42)
   * - dllrq_1 GATE_N rise
     - 2.57
     - 3.24 (+26)
     - 3.05 (+19)
   * - dllrq_1 RESET_B fall
     - 2.87
     - 3.22 (+12)
     - 2.93 (+2)
   * - dllrq_1 RESET_B rise
     - 3.1
     - 2.8 (-10)
     - 3 (-3)

Capacitance at ss:

.. list-table::
   :header-rows: 1

   * - pin edge
     - kit
     - settled
     - 20 to 80 %
   * - inv_1 A rise
     - 2.76
     - 3.56 (+29)
     - 2.65 (-4)
   * - inv_1 A fall
     - 2.65
     - 3.56 (+34)
     - 2.59 (-2)
   * - dlhq_1 D rise
     - 2.17
     - 2.64 (+22)
     - 2.2 (+2)
   * - dlhq_1 D fall
     - 2.1
     - 2.65 (+26)
     - 2.15 (+2)
   * - dlhq_1 GATE rise
     - 2.42
     - 3.04 (+26)
     - 2.54 (+5)
   * - dlhq_1 GATE fall
     - 1.55
     - 3.05 (+96)
     - 2.4 (+55)

The settled charge is 12 to 34 % above the kit on most pin edges. Most of the excess is Miller charge that flows
after the input ramp has ended, while the node that the pin drives finishes its swing. The 20 to 80 % window
comes within 3 % of the kit for sg13g2_inv_1 and sg13g2_nand2_1's falling inputs at tt, and within 5 % for
sg13g2_inv_1 and sg13g2_dlhq_1's D and rising GATE at ss. It stays 12 to 19 % above the kit for sg13g2_buf_1 and
for D and the rising gate pin of both latches at tt. The kit's figures for the falling clock pins and the falling
D of sg13g2_dllrq_1 sit at the bottom of its stated ``rise_capacitance_range`` and ``fall_capacitance_range``,
and no window here reproduces them.

Energy at tt:

.. list-table::
   :header-rows: 1

   * - input edge
     - kit
     - supply
     - rails
     - rails less held
   * - inv_1 A rise, Y fall
     - 1.75
     - 1 (-157)
     - 1.63 (-7)
     - none
   * - inv_1 A fall, Y rise
     - 1.71
     - 4.4 (+157)
     - 1.75 (+2)
     - none
   * - buf_1 A rise, X rise
     - 5.78
     - 3.57 (-38)
     - 5.64 (-2)
     - none
   * - buf_1 A fall, X fall
     - 5.79
     - 7.73 (+34)
     - 5.65 (-2)
     - none
   * - nand2_1 A rise, Y fall
     - 2.53
     - 0.485 (-119)
     - 2.54 (+0)
     - 3.35 (+32)
   * - nand2_1 A fall, Y rise
     - 1.88
     - 5.27 (+181)
     - 2.28 (+21)
     - 0.986 (-48)
   * - nand2_1 B rise, Y fall
     - 4.19
     - 0.415 (-110)
     - 3.38 (-19)
     - 3.61 (-14)
   * - nand2_1 B fall, Y rise
     - 1.93
     - 7.01 (+263)
     - 3.34 (+73)
     - 2.98 (+54)
   * - dlhq_1 D rise, Q rise
     - 14.8
     - 15.6 (+5)
     - 17.6 (+19)
     - 14.1 (-5)
   * - dlhq_1 D fall, Q fall
     - 15.7
     - 19.6 (+25)
     - 17.6 (+12)
     - 14.6 (-7)
   * - dlhq_1 D rise, Q held
     - 3.49
     - 1.5 (-57)
     - 3.51 (+1)
     - none
   * - dlhq_1 D fall, Q held
     - 3.59
     - 5 (+39)
     - 2.98 (-17)
     - none
   * - dlhq_1 D rise, Q held
     - 3.51
     - 1.08 (-69)
     - 3.1 (-12)
     - none
   * - dlhq_1 D fall, Q held
     - 3.55
     - 4.92 (+38)
     - 2.9 (-18)
     - none
   * - dlhq_1 GATE rise, Q fall
     - 14
     - 18.5 (+32)
     - 20.8 (+49)
     - 13.4 (-4)
   * - dlhq_1 GATE rise, Q held
     - 8.05
     - 5.13 (-36)
     - 7.46 (-7)
     - none
   * - dlhq_1 GATE fall, Q held
     - 14.9
     - 9.07 (-39)
     - 6.74 (-55)
     - none
   * - dllrq_1 D rise, Q rise
     - 6.77
     - 15.6 (+130)
     - 17.9 (+165)
     - 14.8 (+119)
   * - dllrq_1 D fall, Q fall
     - 0.643
     - 19.5 (+2938)
     - 17.2 (+2576)
     - 14.1 (+2094)
   * - dllrq_1 D fall, Q held
     - 3.72
     - 5.11 (+37)
     - 3.1 (-17)
     - none
   * - dllrq_1 D rise, Q held
     - 3.21
     - 1.07 (-67)
     - 3.09 (-4)
     - none
   * - dllrq_1 GATE_N fall, Q rise
     - 6.73
     - 23 (+242)
     - 21 (+212)
     - 13.8 (+105)
   * - dllrq_1 GATE_N rise, Q held
     - 0
     - 4.64
     - 6.97
     - none
   * - dllrq_1 GATE_N fall, Q held
     - 15.2
     - 9.51 (-37)
     - 7.19 (-53)
     - none
   * - dllrq_1 RESET_B fall, Q fall
     - 7.85
     - 17.2 (+119)
     - 14.9 (+90)
     - none

Energy at ss:

.. list-table::
   :header-rows: 1

   * - input edge
     - kit
     - supply
     - rails
     - rails less held
   * - inv_1 A rise, Y fall
     - 1.5
     - 0.62 (-141)
     - 1.42 (-5)
     - none
   * - inv_1 A fall, Y rise
     - 1.47
     - 3.54 (+141)
     - 1.49 (+1)
     - none
   * - dlhq_1 D rise, Q rise
     - 11.5
     - 12.4 (+8)
     - 13.9 (+21)
     - 11.2 (-2)
   * - dlhq_1 D fall, Q fall
     - 12.3
     - 15.5 (+26)
     - 14 (+14)
     - 11.7 (-5)
   * - dlhq_1 D rise, Q held
     - 2.58
     - 1.18 (-54)
     - 2.72 (+5)
     - none
   * - dlhq_1 D fall, Q held
     - 2.86
     - 3.87 (+35)
     - 2.32 (-19)
     - none
   * - dlhq_1 D rise, Q held
     - 2.87
     - 0.86 (-70)
     - 2.4 (-17)
     - none
   * - dlhq_1 D fall, Q held
     - 2.71
     - 3.78 (+40)
     - 2.24 (-17)
     - none
   * - dlhq_1 GATE rise, Q fall
     - 10.6
     - 14.8 (+40)
     - 16.6 (+57)
     - 10.6 (+0)
   * - dlhq_1 GATE rise, Q held
     - 6.96
     - 4.17 (-40)
     - 5.94 (-15)
     - none
   * - dlhq_1 GATE fall, Q held
     - 12.1
     - 7.23 (-40)
     - 5.45 (-55)
     - none

The kit shares the charge of the cell's own nodes evenly between the two edges of a toggle, as the rails
definition does. Rails comes within 7 % of the kit for both edges of sg13g2_inv_1 and sg13g2_buf_1 at both
corners. The supply definition puts all of that charge on the edge where VDD delivers it, 34 to 263 % above the
kit on one edge and 38 to 157 % below on the other, and the comparisons on the reference pages read the
greater edge. For an output edge of a latch the kit also takes off the held energy of the same pin edge, which its
Liberty states in the input pin's internal_power groups. Rails less held comes within 7 % of the kit for every
output edge of sg13g2_dlhq_1 at both corners. Three sets of the kit's figures are not reproduced by any
definition here: the output energies of sg13g2_dllrq_1, which every definition puts at 1.6 to 30 times the
kit's, sg13g2_nand2_1's B input, 19 % under the kit for Y falling and 73 % over for Y rising, and the falling
clock pins of both latches with Q held, near the rails energy of both edges together.

The characteriser therefore counts capacitance in the 20 to 80 % window and internal energy by rails less held,
and writes the held energies as the input pins' own internal power, as the Definitions section states. Both
libraries are read together by OpenSTA's delay calculation and ``report_power`` in a block that uses the kit's
cells too. A rise and a fall of the same output carry the same total by either energy definition, so the total
power of a toggling net does not change. Neither sg13g2_nor2_1 nor the kit's flip-flops were run, and no case
varies the output load in the capacitance.

Limits
------

The 5 x 5 grids carry no added points where a table bends, which the ogslice architecture plans, and
``signoff/pending`` keeps that item open.
