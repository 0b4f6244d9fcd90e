ogslice_dice_latch_1
====================

``ogslice_dice_latch_1`` is a positive latch that holds its value on four storage nodes in a dual interlocked
cell (DICE), so that an upset of one node is restored by the others. It is transparent while GATE is high and
holds while GATE is low. It is a slice on the template that the Slice template document describes.

Function
--------

.. list-table::
   :header-rows: 1

   * - GATE
     - D
     - Q
   * - 1
     - 0
     - 0
   * - 1
     - 1
     - 1
   * - 0
     - any
     - the value held when GATE fell

Ports
-----

Each data pin is a Metal1 pin under a Metal2 stub in an edge site, as the Slice template describes in section
Pins and reserved positions.

.. list-table::
   :header-rows: 1

   * - name
     - direction
     - pin layers
   * - D
     - input
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 2.94
   * - GATE
     - input
     - Metal1 pin and Metal2 stub at the left edge, centred on y = 0.84, and the Metal3 clock spine at x = 0.72
   * - Q
     - output
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 6.72
   * - VDD
     - inout
     - Metal1 rail at y = 3.78
   * - VSS
     - inout
     - Metal1 rails at y = 0 and y = 7.56

The LEF that Magic writes from the layout gives D, GATE and Q the geometry of their whole nets, GatPoly and the
Metal3 tracks among it, where only the pin pads are meant. Signoff's lef check passes, and the pending list keeps
the item open until the LEF pins are the Metal1 pads that the router needs.

Circuit
-------

The value is stored on the four nodes X0 to X3. Each node is pulled up by a pmos gated by the previous node and
pulled down by an nmos gated by the next one, in the order X0, X1, X2, X3 and back to X0. X0 and X2 carry D, and
X1 and X3 carry its complement, so X0 with X2 and X1 with X3 are the same-value pairs.

Each node has its own write driver, a clocked inverter that drives the node while GATE is high. The drivers of X1
and X3 take D directly. The drivers of X0 and X2 each take their own complement of D, DB0 for X0 and DB2 for X2.
The inverted clock phase is also made twice, GATE_BA for the drivers of X0 and X1 and GATE_BB for the drivers
of X2 and X3. No net with diffusion therefore serves both nodes of a same-value pair. A strike
on such a shared net rewrote an earlier form of the latch, as the Design review records in case L1.

Q is taken from a C-element on X0 and X2, followed by an output inverter. While X0 and X2 agree, the C-element
drives QB to their complement. While they disagree, as after a strike on one of them, QB keeps its charge, so Q
holds its value.

Every nmos is 0.30 um wide and every pmos 0.44 um wide, all with a length of 0.13 um and one finger, 38
transistors in all.

Layout
------

The cell is 20 sites (9.60 um) wide and 7.56 um tall, 72.58 um2. That is 2.35 times the area of sg13g2_dlhq_1,
the kit's positive latch of 8.16 x 3.78 um (30.84 um2). The plan aims at 13 sites and the shared-diffusion issue
at 14 or fewer, so the pending list holds the width with what stood in the way, which section Width describes.

The column generator (``ogslice/cells/columns.py``) draws it. Each column holds one nmos and one pmos on a shared
gate x, the nmos on the VSS side of its row. Neighbouring columns whose facing source or drain is the same net
share one contacted strip, and the series transistors of a clocked inverter or of the C-element share an
uncontacted strip at the least gate spacing of 0.31 um (Gat.a1 plus Gat.b). The column order of each row is the
Euler path written in ``cells/ogslice_dice_latch_1.py``. Each row has one break in its diffusion, the least that
its devices allow.

.. list-table::
   :header-rows: 1

   * - row
     - columns from left to right
   * - 0
     - DB0 inverter, X0 driver, X0 pull-up and pull-down, C-element, then after the break the X3 driver, X3
       pull-up and pull-down and the GATE_BB inverter
   * - 1
     - GATE_BA inverter, X1 driver, X1 pull-up and pull-down, output inverter, then after the break the X2
       pull-up and pull-down, the X2 driver and the DB2 inverter

X0's drivers sit at the left of row 0 and X2's at the right of row 1, X1's at the left of row 1 and X3's at the
right of row 0, so each same-value pair lies diagonally across the VDD rail with the C-element or the output
inverter between them. The generator refuses a diffusion that holds both nets of a sensitive pair, which it
derives from the schematic as the node spacing check does.

Every gate has its own Metal1 pad with a Via1 in the pad row beside its rail. Every Via1 lies on a grid of
0.205 um, half a Metal2 lane, and an output drain keeps a whole lane (0.41 um) from the gate pads beside it.
The router (``ogslice/cells/router.py``) joins the pins on vertical Metal2 lanes and horizontal Metal3 tracks,
with short Metal3 jogs between tracks where the nets cross the VDD rail. It routes net by net in a fixed order,
rips up the nets that stand in the way of one that finds no path, and stops with the name of the net when one is
ripped up more than ten times. GATE reaches its pins from the Metal3 clock spine.

.. image:: ../../build/pictures/ogslice_dice_latch_1.png
   :alt: layout of ogslice_dice_latch_1

The picture is built by ``make pictures`` into ``build/pictures/`` and is not committed.

The wiring capacitance of each storage node is below, on the netlist that ``make extract`` writes, summed over
every capacitor with one end on the node by ``python -m ogslice.checks.netlists
build/extracted/ogslice_dice_latch_1.spice X0 X1 X2 X3``. The first drawing, without shared diffusion, had about
11 fF on X0.

.. list-table::
   :header-rows: 1

   * - node
     - wiring capacitance, fF
   * - X0
     - 5.59
   * - X1
     - 6.87
   * - X2
     - 6.73
   * - X3
     - 6.57

Results
-------

The results below are those of ``signoff run signoff/ogslice.toml`` on this commit.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, without antenna rules, which signoff does not run
   * - lvs
     - pass
   * - pex
     - pass
   * - lef
     - pass
   * - abutment
     - pass
   * - original
     - pass
   * - logic
     - pass
   * - dice_latch_write, the write bench ``benches/dice_latch_write.py`` on the extracted netlist
     - pass, no write of either value left a storage node or Q off its rail, at tt 1.2 V and ss 1.08 V, each at
       -40, 27, 125 and 150 C
   * - dice_latch_strike, the standard strike on each storage node
     - pass, no upset at tt and ss, each at -40, 27, 125 and 150 C, and no Q glitch
   * - dice_latch_strike_all, the standard strike on every net but the supplies
     - fails with 2 upsets at tt 27 C and at ss 125 C, both from a strike on the driver of GATE
   * - node_spacing, the least distance between the diffusions of a sensitive pair
     - pass, 2.360 um against the 2.0 um rule

The write bench applies the shortest GATE pulse that the latch must accept, 450 ps from 50 % to 50 %. The least
pulse that wrote both values is below, found by running the bench with ``--width-ps`` on the netlist of ``make
extract``, in 25 ps steps at ss and 50 ps steps at tt. The plan aims at 200 ps at ss 125 C, and the pending list
holds the difference.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
     - 150 C
   * - tt 1.2 V
     - 250 ps
     - 250 ps
     - 300 ps
     - 300 ps
   * - ss 1.08 V
     - 425 ps
     - 400 ps
     - 425 ps
     - 425 ps

The Single-event study describes the strike benches. A strike on the driver of GATE holds GATE past VDD/2 for
1381 ps at tt 27 C and 1846 ps at ss 125 C and writes D, which no node of the latch can prevent. The Design
review keeps this as case S1, and the pending list holds it. The widest Q glitch among the strikes that the latch
held is 2862 ps at tt 27 C and 3440 ps at ss 125 C, from strikes on QB.

The critical charge, the Liberty views and the specify block of the Verilog model are not built yet.

Sensitive pairs
---------------

The node spacing check derives 40 sensitive pairs from the schematic, as the Single-event study describes in
section Node spacing. The driving set of each storage node is the node, the series nodes of its write driver and
the clock-phase and data-complement nets on the driver's gates.

.. list-table::
   :header-rows: 1

   * - storage node
     - driving set
   * - X0
     - X0, W0P, W0N, GATE_BA, DB0
   * - X1
     - X1, W1P, W1N, GATE_BA
   * - X2
     - X2, W2P, W2N, GATE_BB, DB2
   * - X3
     - X3, W3P, W3N, GATE_BB

Every net of X0's set paired with every net of X2's, and every net of X1's with every net of X3's, gives the
pairs below with their least edge-to-edge distances in um, least first. The distances come from the signoff
bench ``node_spacing`` as ``python -m ogslice.checks.node_spacing`` ran it on this layout, and
"none" marks a kind of diffusion that one of the two nets does not have.

.. list-table::
   :header-rows: 1

   * - pair
     - n+
     - p+
   * - X0, X2
     - 5.993
     - 2.360
   * - W3P, X1
     - none
     - 2.893
   * - W2P, X0
     - none
     - 3.033
   * - X1, X3
     - 6.357
     - 3.173
   * - W0P, X2
     - none
     - 3.219
   * - W1P, W3P
     - none
     - 3.790
   * - W0P, W2P
     - none
     - 3.936
   * - W1P, X3
     - none
     - 4.083
   * - GATE_BA, X2
     - 4.120
     - 4.120
   * - DB2, X0
     - 6.882
     - 4.125
   * - DB0, X2
     - 7.001
     - 4.320
   * - GATE_BB, X0
     - 4.555
     - 4.555
   * - GATE_BB, X1
     - 7.265
     - 4.737
   * - GATE_BA, W2N
     - 4.890
     - none
   * - GATE_BA, W2P
     - none
     - 4.890
   * - GATE_BA, W3P
     - none
     - 4.910
   * - DB0, W2P
     - none
     - 5.060
   * - DB2, W0P
     - none
     - 5.060
   * - GATE_BA, X3
     - 7.582
     - 5.210
   * - GATE_BB, W0N
     - 5.530
     - none
   * - GATE_BB, W0P
     - none
     - 5.530
   * - GATE_BB, W1P
     - none
     - 5.681
   * - DB2, GATE_BA
     - 6.065
     - 6.065
   * - DB0, DB2
     - 8.296
     - 6.203
   * - W3N, X1
     - 6.222
     - none
   * - W2N, X0
     - 6.288
     - none
   * - W0N, X2
     - 6.380
     - none
   * - W1N, W3N
     - 6.686
     - none
   * - DB0, GATE_BB
     - 6.705
     - 6.705
   * - W0N, W2N
     - 6.770
     - none
   * - GATE_BA, GATE_BB
     - 8.775
     - 6.830
   * - W1N, X3
     - 6.857
     - none
   * - GATE_BA, W3N
     - 7.379
     - none
   * - DB0, W2N
     - 7.480
     - none
   * - DB2, W0N
     - 7.480
     - none
   * - GATE_BB, W1N
     - 7.913
     - none
   * - W0N, W2P
     - none
     - none
   * - W0P, W2N
     - none
     - none
   * - W1N, W3P
     - none
     - none
   * - W1P, W3N
     - none
     - none

Every pair keeps the project's 2.0 um rule. The least is X0 and X2 in p+ at 2.360 um, across the VDD rail.

Width
-----

Three things set the width. Every gate needs its own Metal1 pad of 0.43 um (M1.d at one Via1 of height) in the
one pad row beside its rail, since poly cannot cross the guard straps, so a row of ten gates needs at least
6.1 um of pad row with M1.b between the pads. Each output drain keeps a Metal2 lane from the gate pads beside it,
so that those gates reach the inner tracks, which widens the strip beside each clocked inverter's clock
transistor. And the nets that cross the VDD rail must pass both rows of pmos gate pads, which stand on either
side of the rail. The placement fits 19 sites, but there the router found no way for all the crossing nets with
any of the four edge-pin positions tried.
