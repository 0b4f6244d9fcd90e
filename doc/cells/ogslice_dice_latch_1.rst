ogslice_dice_latch_1
====================

``ogslice_dice_latch_1`` is a positive latch that holds its value on four storage nodes in a dual interlocked
cell (DICE), so that an upset of one node is restored by the others. Its gate pin is doubled: it is transparent
while GATE_A and GATE_B are both high and holds while either is low, so that a strike on the driver of one gate
pin cannot write it. Tying GATE_A to GATE_B gives an ordinary single-clock latch, at the cost of that hardness.
It is a slice on the template that the Slice template document describes.

Function
--------

.. list-table::
   :header-rows: 1

   * - GATE_A
     - GATE_B
     - D
     - Q
   * - 1
     - 1
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 1
   * - 0
     - any
     - any
     - the value held when the pins last were both high
   * - any
     - 0
     - any
     - the value held when the pins last were both high

The two gate pins switch together in use, and the signoff configuration states ``legal = "!(GATE_A ^ GATE_B)"``.
They may be skewed by up to 50 ps in either order, which the write bench covers. The Verilog model holds while
the pins disagree.

Ports
-----

Each data pin is a Metal1 pin under a Metal2 stub in an edge site, as the Slice template describes in section
Pins and reserved positions. Each gate pin also has its own Metal3 clock spine.

.. list-table::
   :header-rows: 1

   * - name
     - direction
     - pin layers
   * - D
     - input
     - Metal1 pin and Metal2 stub at the left edge, centred on y = 2.94
   * - GATE_A
     - input
     - Metal1 pin and Metal2 stub at the left edge, centred on y = 6.72, and the Metal3 clock spine at x = 0.72
   * - GATE_B
     - input
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 0.84, and the Metal3 clock spine at
       x = W - 0.72 = 16.08
   * - Q
     - output
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 4.62
   * - VDD
     - inout
     - Metal1 rail at y = 3.78
   * - VSS
     - inout
     - Metal1 rails at y = 0 and y = 7.56

D and Q lie outside the other gate pin's spine, so each reaches the cell's inner wiring on Metal1 under that spine,
to a Via1 at x = 1.175 for D and x = 15.525 for Q. In the LEF each signal pin is its Metal1 pin and Metal2 stub,
and the rest of its net, the clock spines among it, is an obstruction (Slice template document, section LEF
view).

Circuit
-------

The value is stored on the four nodes X0 to X3. Each node is pulled up by a pmos gated by the previous node and
pulled down by an nmos gated by the next one, in the order X0, X1, X2, X3 and back to X0. X0 and X2 carry D, and
X1 and X3 carry its complement, so X0 with X2 and X1 with X3 are the same-value pairs. Any two forced nodes of
the ring flip it, so the circuit keeps one rule: a single struck net, a gate pin's driver included, never opens
write paths into more than one storage node.

Each node has two write drivers in parallel, two clocked inverters, each with its own series nodes (W0N and W0P
for the first driver of X0, W0N2, W0N3 and W0P2 for the second). The drivers of X1 and X3 take D directly, and
those of X0 and X2 each take their own complement of D, DB0 for X0 and DB2 for X2. The nmos clock devices of the X0 and X1
drivers take GATE_A, and those of the X2 and X3 drivers take GATE_B. The pmos clock devices take two NAND gates
of GATE_A and GATE_B, GATE_BA for the X0 and X1 drivers and GATE_BB for the X2 and X3 drivers. This is the NAND
form of the plan.

D reaches X0 and X1 in opposite senses, so GATE_A alone opens the nmos half of only the one of them that D
pulls down, a single forced node that the ring holds, and GATE_B does the same for X2 and X3. A NAND output
alone opens the pmos halves of one neighbouring pair, again a single node in either sense. No net with diffusion
serves both nodes of a same-value pair, and the two NAND outputs form a sensitive pair, which the node spacing
check keeps apart.

The second driver's nmos stack holds a third device, on the other gate pin (GATE_B for X0 and X1, GATE_A for
X2 and X3), so one gate pin alone opens only the first driver of its nodes. With both drivers opened by one pin,
the node that D opposes was pulled to 0.33 V at ss 150 C while the other pin stayed low, past VDD/2, where the
hold bench requires it to stay on its own side. With one driver it stays at 0.83 V or more (section Results).

Q is taken from a C-element on X0 and X2, followed by an output inverter. While X0 and X2 agree, the C-element
drives QB to their complement. While they disagree, as after a strike on one of them, QB keeps its charge, so Q
holds its value.

Every nmos is 0.30 um wide and every pmos 0.44 um wide, all with a length of 0.13 um and one finger, 62
transistors in all. The write drivers are doubled because the write is ratioed. Each driver's two series nmos
must pull its node down against the ring pmos of 0.44 um that holds it, and with one driver per node the least
write pulse on the extracted 23-site latch was 525 to 575 ps at ss. Section Write drive sizing gives the trial
that chose the doubling.

The other form
--------------

The plan offers a second form, in which each node is pulled down through parallel stacks of its own gate pin and
its data, with no pmos write half and no NAND. The choice between the two was made on a trial before the layout
was drawn. The netlist that signoff extracted from the 20-site single-GATE latch was rewired into each form, the
added devices without wiring capacitance, and the write bench's deck ran on it at each pulse width in 25 ps
steps with the pins together, with the kit's corner models at 1.08 V for ss and 1.2 V for tt. The rewiring and
the sweep were scripts of that trial and are not in the project. The least pulse that wrote both values was:

.. list-table::
   :header-rows: 1

   * - form
     - ss -40 C
     - ss 27 C
     - ss 125 C
     - ss 150 C
     - tt, all four
   * - single GATE, as extracted
     - 425 ps
     - 400 ps
     - 425 ps
     - 425 ps
     - 250 to 300 ps
   * - NAND form
     - 500 ps
     - 475 ps
     - 500 ps
     - 500 ps
     - 300 to 350 ps
   * - NAND form, NAND pull-down doubled
     - 425 ps
     - 425 ps
     - 450 ps
     - 450 ps
     - 250 to 300 ps
   * - pull-down only, three stacks
     - 325 ps
     - 300 ps
     - 275 ps
     - 275 ps
     - 175 ps
   * - pull-down only, two stacks
     - 750 ps
     - 575 ps
     - 525 ps
     - 500 ps
     - 275 to 300 ps

The pull-down-only form with three stacks is the only one under 450 ps, but it puts 33 of its 42 transistors in
the nmos bands, 17 nmos gates in row 0, each with its own pad in the one pad row. With one spine, the column
generator's placement of that form needs 28 sites (13.18 um for row 0), where the NAND form placed in 20. The NAND form was drawn as the smaller. With one write driver per node its least pulse on the extracted 23-site
layout was 525 to 575 ps at ss, and no form reached both the 450 ps bound and the width. The second drivers of
section Write drive sizing bring the NAND form to 400 to 425 ps at ss (section Results).

Write drive sizing
------------------

``make sizing`` runs ``benches/dice_latch_sizing.py``, which rewrites the schematic for each sizing of the write
drivers, the ring and the output inverter and measures it. The first table is on the schematic with 3 fF on each
storage node, the second on the netlist that ``make extract`` writes from the drawn cell, with its own wiring and
no added load. The bench states in each table the commit, the date and the runs that made it.

.. include:: ../tables/dice_latch_sizing.rst

.. include:: ../tables/dice_latch_sizing_extracted.rst

The sweep's rows keep one stack of each kind per node, so none of them is the drawn form, whose second nmos stack
holds the device on the other gate pin; the extracted row is the drawn cell. The width column counts from the
drawn 35 sites with their empty slots, so the row of the 23-site latch reads 29 sites where that latch was drawn in
23. The bench's capacitance of D, the charge over a whole ramp and the 2 ns after it, is greater than the
Liberty's, which counts the charge between the input's 20 and 80 % crossings (Characterisation document).

The latch is drawn with two write drivers per node, the second with a third nmos on the other gate pin, and the
ring and the output inverter as they were. On the extracted netlist of the 23-site latch, doubling the nmos halves alone wrote 400 ps pulses at ss
125 and 150 C but left one write of six failed at ss -40 C, and doubling the pmos halves alone wrote none of
them, while doubling both wrote every one at all three temperatures. Those runs scaled the devices' multiplier on
that netlist without added wiring, by a script of the trial that is not in the project. A 34-site layout with
both halves doubled wrote 400 ps pulses at every ss temperature, 375 ps at 27, 125 and 150 C, but failed the
hold bench at tt 125 and 150 C and ss 125 and 150 C. With one gate pin high and D opposite, the two open nmos
halves pulled the opposed node to 0.33 V at ss 150 C and 0.37 V at tt 125 C, against the ring pmos. Rewired from
that layout's extracted netlist by scripts of the same kind, three forms kept one pin to one driver. Taking the
second driver's clock device from an AND of the two NAND outputs wrote with 450 ps at ss -40 C and 425 ps at 125
and 150 C, a third nmos on the other pin in the second stack with 425 ps and 400 ps, and the same with the first
driver's clock devices doubled with 400 ps and 375 ps. The hold bench passed the second and third at tt and ss,
125 and 150 C, and was not run on the first. The second form is drawn, because the
third doubles a device whose series node would then join three devices and need a wire. The ring keeps its
strength, because weakening it costs the pair charges that the critical-charge study holds.

Layout
------

The cell is 35 sites (16.80 um) wide and 7.56 um tall, 127.01 um2. That is 4.1 times the area of sg13g2_dlhq_1,
the kit's positive latch of 8.16 x 3.78 um (30.84 um2). The plan aims at 1.5 times, so the pending list holds the
width with what stood in the way, which section Width describes.

The column generator (``ogslice/cells/columns.py``) draws it, as the single-GATE latch before it. Each column holds
one nmos and one pmos on a shared gate x. Neighbouring columns whose facing source or drain is the same net share
one contacted strip, and series transistors share an uncontacted strip at the least gate spacing of 0.31 um. The
column order of each row is the Euler path written in ``cells/ogslice_dice_latch_1.py``.

.. list-table::
   :header-rows: 1

   * - row
     - columns from left to right
   * - 0
     - DB0 inverter, the two X0 drivers, X0 pull-up and pull-down, two empty slots, C-element, X3 pull-up and
       pull-down, the two X3 drivers, one empty slot and the GATE_BB NAND
   * - 1
     - GATE_BA NAND, two empty slots, the two X1 drivers, X1 pull-up and pull-down, output inverter, two empty
       slots, X2 pull-up and pull-down, the two X2 drivers and the DB2 inverter

The two drivers of a node stand side by side with the node's strip between them, so that each driver's series
nodes are uncontacted strips and the node has one strip in the drivers and one in its pull-up and pull-down. The
third nmos of the second driver stands in a column of its own with no pmos above it.
X0's drivers sit at the left of row 0 and X2's at the right of row 1, X1's at the left of row 1 and X3's at the
right of row 0, so each same-value pair lies diagonally across the VDD rail with the C-element or the output
inverter between them. The empty slots keep the pairs that the node spacing check derives 2.0 um apart, as
section Width describes. The generator refuses a diffusion that holds both nets of a sensitive pair.

The router (``ogslice/cells/router.py``) joins the pins on vertical Metal2 lanes and horizontal Metal3 tracks. No
net but GATE_A places Metal3 left of x = 1.03, and no net but GATE_B right of x = 15.77, the inner edges of the
two spines' columns, and every Via1 pin of another net lies within them. A net whose own wires on neighbouring
half-lanes join into metal 0.39 um wide, beside other Metal2 closer than 0.24 um for more than 1.0 um, routes
again, since the kit's rule Mn.e forbids it.

.. image:: ../../build/pictures/ogslice_dice_latch_1.png
   :alt: layout of ogslice_dice_latch_1

The picture is built by ``make pictures`` into ``build/pictures/`` and is not committed.

The wiring capacitance of each storage node is below, on the netlist that ``make extract`` writes, summed over
every capacitor with one end on the node by ``python -m ogslice.checks.netlists
build/extracted/ogslice_dice_latch_1.spice X0 X1 X2 X3``.

.. list-table::
   :header-rows: 1

   * - node
     - wiring capacitance, fF
   * - X0
     - 6.53
   * - X1
     - 6.73
   * - X2
     - 7.86
   * - X3
     - 6.24

Results
-------

The results below are those of ``signoff run signoff/ogslice.toml`` on this commit.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, without antenna rules, which signoff does not run
   * - lvs, pex, lef, abutment, original, logic, rebuilt
     - pass, logic with the configured ``legal``
   * - dice_latch_write, the write bench ``benches/dice_latch_write.py`` on the extracted netlist
     - pass, no write of either value with 450 ps on both pins, together and with GATE_B 50 ps early and 50 ps
       late, left a storage node or Q off its rail, at tt 1.2 V and ss 1.08 V, each at -40, 27, 125 and 150 C
   * - dice_latch_write_fast, the same bench with 400 ps pulses at ss
     - fails at -40 and 27 C and passes at 125 and 150 C, a listed miss of the pending list
   * - dice_latch_hold, the hold bench ``benches/dice_latch_hold.py``
     - pass, with GATE_A or GATE_B alone high for 100 us and D opposite the stored value, at tt and ss, each at
       125 and 150 C
   * - dice_latch_strike, the standard strike on each storage node
     - pass, no upset at tt and ss, each at -40, 27, 125 and 150 C
   * - dice_latch_strike_all, the standard strike on every net but the supplies and on the drivers of D, GATE_A
       and GATE_B
     - pass, no upset at tt 27 C and at ss 125 C
   * - node_spacing, the least distance between the diffusions of a sensitive pair
     - pass, 2.019 um against the 2.0 um rule
   * - node_spacing, the least distance of an adjacent pair
     - pass, 2.073 um against the 2.0 um rule
   * - guard contacts
     - pass

The least pulse on both gate pins that wrote both values, with GATE_B together with GATE_A, 50 ps early and 50 ps
late, is below. It comes from the write bench's own command on the netlist that ``make extract`` writes, with the
kit's corner models at each temperature, in 25 ps steps from 250 ps, a script of the redraw that is not in the
project having set the bench's pulse width. The stated pulse of the bench is one step above the worst, and the
locked row ``dice_latch_write_fast`` asks for 400 ps at every ss temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
     - 150 C
   * - tt 1.2 V
     - 250 ps or less
     - 250 ps or less
     - 275 ps
     - 275 ps
   * - ss 1.08 V
     - 425 ps
     - 425 ps
     - 400 ps
     - 400 ps

While one gate pin alone is high with D opposite the stored value, the first driver's nmos write half of one
node fights that node's storage pmos, and the node stands off its rail, at 0.834 V at ss 150 C and 0.887 V at tt
125 C on the extracted netlist, while the other three nodes and Q keep their rails. The second driver stays shut,
because its stack holds a device on the other pin. The hold bench therefore allows that one node, and only that
one, to stand off its rail while the pin is high, on its own side of VDD/2, and judges every node and Q against
10 % of VDD once the pin has fallen again. A copy of the schematic in which GATE_A also clocks X2's drivers pulls
X0 and X2 off their rails together and fails the bench (``tests/test_dice_latch_hold.py``).

The Single-event study describes the strike benches. The gate pins and D are driven by inverters of
sg13g2_inv_1's size, and their outputs are struck with the rest. The widest Q glitch among the strikes that the
latch held is 2848 ps at tt 27 C and 3421 ps at ss 125 C, from strikes on QB, which has one driver, in 148
strikes at each corner.

The Single-event study gives the critical charge of every net and sensitive pair of the 23-site latch in its
section Critical charge. ``make study`` has not been run on this latch, which the pending list holds, and its
storage-node pairs are in section Comparison with the 23-site latch.
The Liberty views at tt and ss and the specify block of the Verilog model come from ``make lib`` and ``make
verilog`` (Characterisation document).

Comparison with the kit
-----------------------

The table below sets the latch beside sg13g2_dlhq_1, the kit's positive latch, at tt 27 C and ss 125 C. Each
figure is read at one point of its table. Delays and energies are at an input slew of 0.0966 ns and a load of
0.0234 pF. Setup and hold are at a slew of 0.0186 ns on both D and the gate, and the least pulse has edges of
0.0186 ns and, in a second row, of 2.5074 ns, the slowest slew of both libraries. Where a figure has two edges, such as the rising and falling Q of a delay or the rising and falling D
of a setup, the table gives the greater. The delays, constraints and pulse of GATE_A and GATE_B are those of the
two pins switched together, and their capacitance is the greater of the two pins'. Energy is the internal energy
of one output edge as the Characterisation document defines it. The output limit is each library's
max_capacitance of Q.

Each row has three figures at each corner. The first is read from this cell's Liberty in ``lib/``, which
``make lib`` wrote on 2026-12-21 from the extracted netlist. The second is read from the kit's Liberty at the
nearest corner, ``sg13g2_stdcell_typ_1p20V_25C.lib`` beside tt and ``sg13g2_stdcell_slow_1p08V_125C.lib`` beside
ss, since the kit's corners are 25 C and 125 C. Its tables have 7 x 7 and 4 x 4 grids with other indexes than
this cell's, so they are interpolated bilinearly at the point. The third comes from the characteriser's own
procedures run at this cell's corners on the kit's netlist, ``sg13g2_stdcell.spice`` in the kit's
``libs.ref/sg13g2_stdcell/spice/``, with the description ``benches/kit/sg13g2_dlhq_1.toml``. That netlist is the
schematic, without wiring capacitance. The setup and hold of the third column are the characteriser's search at
the one slew, and its pulses those of the characteriser's table over the three constraint slews. The bench finds
no output limit. All three columns were read or run by ``.venv/bin/python benches/kit_compare.py`` on
2026-12-21.

.. list-table::
   :header-rows: 1

   * - figure of ogslice_dice_latch_1
     - figure of sg13g2_dlhq_1
     - tt 27 C, ogslice Liberty
     - tt 25 C, kit Liberty
     - tt 27 C, bench on the kit's netlist
     - ss 125 C, ogslice Liberty
     - ss 125 C, kit Liberty
     - ss 125 C, bench on the kit's netlist
   * - D to Q delay, ps
     - D to Q delay, ps
     - 609
     - 277
     - 264
     - 986
     - 417
     - 397
   * - GATE_A and GATE_B to Q delay, ps
     - GATE to Q delay, ps
     - 621
     - 252
     - 242
     - 1014
     - 384
     - 364
   * - setup of D, ps
     - setup of D, ps
     - 328
     - 103
     - 106
     - 431
     - 159
     - 162
   * - hold of D, ps
     - hold of D, ps
     - -166
     - -36.7
     - -31.2
     - -278
     - -61.1
     - -56.2
   * - least pulse on GATE_A and GATE_B, ps
     - least pulse on GATE, ps
     - 238
     - 79.8
     - 75.0
     - 375
     - 121
     - 116
   * - least pulse on GATE_A and GATE_B at 2.5074 ns slew, ps
     - least pulse on GATE at 2.5074 ns slew, ps
     - 1616
     - 4138
     - 396
     - 2083
     - 4138
     - 602
   * - max_capacitance of Q, fF
     - max_capacitance of Q, fF
     - 157
     - 300
     - not run
     - 157
     - 300
     - not run
   * - capacitance of D, fF
     - capacitance of D, fF
     - 16.9
     - 2.31
     - 2.62
     - 16.2
     - 2.17
     - 2.20
   * - capacitance of GATE_A or GATE_B, fF
     - capacitance of GATE, fF
     - 17.8
     - 2.58
     - 3.02
     - 17.4
     - 2.42
     - 2.52
   * - energy of D to Q, fJ
     - energy of D to Q, fJ
     - 71.0
     - 15.7
     - 14.7
     - 56.4
     - 12.3
     - 11.7
   * - energy of GATE_A and GATE_B to Q, fJ
     - energy of GATE to Q, fJ
     - 72.8
     - 14.0
     - 13.4
     - 60.1
     - 10.6
     - 10.7
   * - leakage, pW
     - leakage, pW
     - 393
     - 369
     - 366
     - 1831
     - 1701
     - 1682

The DICE latch is more than twice as slow as sg13g2_dlhq_1 at both corners and needs about three times its setup.
Against the bench on the kit's netlist, D loads its driver six and a half to seven and a half times as much as the
kit's D, each gate pin six to seven times as much as GATE, and each output edge takes about five times the
energy. Its leakage is 7 to 9 % higher. Its least pulse on both gate pins is about three times the bench's at the
fastest slew and three and a half to four times at the slowest. Q's max_capacitance is about half of the kit's
0.3 pF, because at 0.3 pF Q's slew passes max_transition.

The bench on the kit's netlist agrees with the kit's Liberty within 9 % in delay, setup, pulse at the fastest slew,
energy and leakage, and within 15 % in hold. Its capacitances are 1 to 17 % higher, where the first definitions
gave 22 to 26 %, and the Characterisation document shows in section Capacitance and energy against the kit how
the definitions were brought to the kit's. At the slowest slew the kit's pulse is 4138 ps, close to the 4180 ps
of one whole ramp, where the bench writes with 396 ps at tt and 602 ps at ss, so the kit's figure there looks
bounded by the edge itself rather than by the cell.

Comparison with the 23-site latch
---------------------------------

The table below sets the latch beside the 23-site latch that it replaces, which had one write driver per node,
and beside sg13g2_dlhq_1. Liberty figures are read as in the section above, at tt 27 C and ss 125 C. Those of the
23-site latch were read by ``benches/kit_compare.py`` from the Liberty of commit 7b8b069, and those of this
latch by the same command from the Liberty of this commit, both on 2026-12-21. The least write pulse is the
write bench's, on each latch's extracted netlist with all three skews, the 23-site latch's from ``signoff sim``
on that commit. The pair charges are per struck net, from ``make study`` on commit b84513d for the 23-site latch
and from ``make sizing`` on the extracted netlist of this latch, which strikes the storage nodes as the study
does.

.. list-table::
   :header-rows: 1

   * - figure
     - 23-site latch
     - this latch
     - sg13g2_dlhq_1, kit Liberty
   * - width, sites
     - 23
     - 35
     - 17
   * - D to Q delay, tt and ss, ps
     - 746 and 1209
     - 609 and 986
     - 277 and 417
   * - setup of D, tt and ss, ps
     - 544 and 900
     - 328 and 431
     - 103 and 159
   * - least pulse in the Liberty, tt and ss, ps
     - 350 and 550
     - 238 and 375
     - 79.8 and 121
   * - least write pulse of the write bench at ss, -40 to 150 C, ps
     - 550 to 575
     - 400 to 425
     - not run
   * - capacitance of D, tt and ss, fF
     - 13.6 and 12.8
     - 16.9 and 16.2
     - 2.31 and 2.17
   * - leakage, tt and ss, pW
     - 318 and 1460
     - 393 and 1831
     - 369 and 1701
   * - least same-value pair charge, tt 27 C and ss 125 C, fC
     - 74.5 and 50.1
     - 76.0 and 51.0
     - not applicable
   * - least adjacent pair charge, tt 27 C and ss 125 C, fC
     - 34.3 and 20.2
     - 34.9 and 20.9
     - not applicable

The second drivers cut D to Q by a fifth, setup by two fifths to a half and the least pulse by about a third,
and keep both pair charges. They cost twelve sites, a quarter more load on D and a quarter more leakage.

Sensitive pairs
---------------

The node spacing check derives 112 sensitive pairs from the schematic, as the Single-event study describes in
section Node spacing. The driving set of each storage node is the node, the series nodes of its two write drivers
and the clock-phase and data-complement nets on the drivers' gates. GATE_A and GATE_B have no diffusion in the
cell, and the NAND's series nodes do not open a write path alone, so neither is in a set.

.. list-table::
   :header-rows: 1

   * - storage node
     - driving set
   * - X0
     - X0, W0P, W0N, W0P2, W0N2, W0N3, GATE_BA, DB0
   * - X1
     - X1, W1P, W1N, W1P2, W1N2, W1N3, GATE_BA
   * - X2
     - X2, W2P, W2N, W2P2, W2N2, W2N3, GATE_BB, DB2
   * - X3
     - X3, W3P, W3N, W3P2, W3N2, W3N3, GATE_BB

Each net is measured by the diffusion whose strike pushes it in the direction that writes its node, at each
stored value.

.. list-table::
   :header-rows: 1

   * - net of a driving set
     - node high
     - node low
   * - the storage node
     - n+
     - p+
   * - series node of a pull-down stack (W0N, W0N2, W0N3)
     - n+
     - not measured
   * - series node of a pull-up stack (W0P, W0P2)
     - not measured
     - p+
   * - data complement on both halves of a driver (DB0, DB2)
     - p+
     - n+
   * - clock phase on the pmos halves (GATE_BA, GATE_BB)
     - not measured
     - n+

Every net of X0's set paired with every net of X2's, and every net of X1's with every net of X3's, at both stored
values, gives 81 measures. The twelve least are below, from ``python -m ogslice.checks.node_spacing`` on this
layout, as the signoff bench ``node_spacing`` runs it.

.. list-table::
   :header-rows: 1

   * - pair
     - diffusion
     - distance, um
   * - X1, X3
     - p+
     - 2.019
   * - X0, X2
     - p+
     - 3.440
   * - W1P2, X3
     - p+
     - 3.589
   * - W3P2, X1
     - p+
     - 3.659
   * - W3P, X1
     - p+
     - 5.128
   * - W2P2, X0
     - p+
     - 5.205
   * - W1P, X3
     - p+
     - 5.263
   * - W0P2, X2
     - p+
     - 5.360
   * - W1P2, W3P2
     - p+
     - 5.379
   * - X1, X3
     - n+
     - 5.867
   * - W1N3, X3
     - n+
     - 6.286
   * - W3N3, X1
     - n+
     - 6.319

Every pair keeps the project's 2.0 um rule. The least is X1 and X3 in p+ at 2.019 um, across the VDD rail.

Adjacent pairs
--------------

Neighbouring nodes of the ring hold opposite values, and strikes that write the low node up and the high node
down together flip the latch with less charge than a same-value pair. The check pairs every net of each node's
driving set with every net of its neighbours' sets, 442 pairs, and measures each net as the table of section
Sensitive pairs gives, the low node's set at the low value and the high node's at the high value, 160 measures in
all. The least of each neighbouring pair and stored value is below.

.. list-table::
   :header-rows: 1

   * - low node, high node
     - least pair
     - distance, um
     - guard bars between
   * - X3, X2
     - W3P (p+), DB2 (p+)
     - 2.073
     - none, across the VDD rail
   * - X2, X3
     - GATE_BB (n+), W3N (n+)
     - 2.270
     - none, both in row 0
   * - X1, X0
     - W1P (p+), DB0 (p+)
     - 2.385
     - none, across the VDD rail
   * - X1, X2
     - X1 (p+), X2 (n+)
     - 2.617
     - inner n+ and inner p+ bars of row 1
   * - X2, X1
     - X2 (p+), X1 (n+)
     - 2.617
     - inner n+ and inner p+ bars of row 1
   * - X0, X1
     - GATE_BA (n+), W1N (n+)
     - 2.780
     - none, both in row 1
   * - X0, X3
     - X0 (p+), X3 (n+)
     - 3.275
     - inner p+ and inner n+ bars of row 0
   * - X3, X0
     - X3 (p+), X0 (n+)
     - 3.275
     - inner p+ and inner n+ bars of row 0

Every adjacent pair keeps the rule. The first form of the check measured each net of the low node's set by its
p+ and each of the high node's by its n+, whatever the net drove. It paired GATE_BB's p+ with X3's n+ at 1.987 um
on the 23-site latch and missed the pairs whose strike pulls a clock phase down or a data complement up. That
layout is kept in ``tests/cases/landed_latch/``, and on it the check now reports GATE_BB against X3 in n+ at
1.655 um, GATE_BA against X1 in n+ at 1.960 um and DB2 against X3 in p+ at 1.341 um. A strike that pulls a NAND
output up only closes the pmos halves it drives, so GATE_BB's p+ is no longer measured. In this layout it lies
2.628 um from X3's n+, by the check's own distance on the kit's LVS report of the cell.

Width
-----

The 23-site latch had one write driver per node. The second drivers add five gates to each row. The data
complements and clock phases then had to be held 2.0 um from the storage nodes and drivers of the neighbouring
nodes, which the first form of the check did not ask. The rows were built from fixed blocks (each node's drivers
with its pull-up and pull-down, the C-element, the output inverter and the NANDs), and the orders, mirrorings and
empty slots between the blocks were tried on the generator's placement and measured as the check measures,
before routing. The scripts of that search are not in the project. Of the 49 placements tried for the form drawn,
with up to three empty slots between blocks, after about 360 for a form with both nmos halves doubled, the only
arrangements that kept every pair at 2.0 um or more are the one drawn
and the same with one more slot in row 1, which needs 36 sites. The one drawn needs 35 sites, with three empty
slots in row 0 and four in row 1. Its least pairs are 2.019 um and 2.073 um, and each placement tried with fewer
slots brought a pair under the rule.
