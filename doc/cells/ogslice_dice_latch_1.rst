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
The inverted clock phase is also made twice, GATE_BA for the drivers of X0 and X1 in row 0 and GATE_BB for the
drivers of X2 and X3 in row 1. No net with diffusion therefore serves both nodes of a same-value pair. A strike
on such a shared net rewrote an earlier form of the latch, as the Design review records in case L1.

Q is taken from a C-element on X0 and X2, followed by an output inverter. While X0 and X2 agree, the C-element
drives QB to their complement. While they disagree, as after a strike on one of them, QB keeps its charge, so Q
holds its value.

Every nmos is 0.30 um wide and every pmos 0.44 um wide, all with a length of 0.13 um and one finger, 38
transistors in all.

Layout
------

The cell is 25 sites (12.00 um) wide and 7.56 um tall, 90.72 um2. That is 2.9 times the area of sg13g2_dlhq_1,
the kit's positive latch of 8.16 x 3.78 um.

Each column holds one nmos and one pmos on a shared gate x, with the nmos on the VSS side of its row, at a column
pitch of 1.02 um. An inverter takes one column. A clocked inverter takes two, the data-input transistors on the
left with their sources on the rails and the clock transistors on the right with the storage node on their
drains, and Metal1 bars join the series nodes between them. The C-element takes two columns in the same way.
Row 0 holds the nodes X0 and X1 with their drivers, and row 1, the mirror of row 0 about the VDD rail, holds X2
and X3.

.. list-table::
   :header-rows: 1

   * - row
     - columns from left to right
   * - 0
     - X1 driver, X0 pull-up and pull-down, X0 driver, GATE_BA inverter, X1 pull-up and pull-down, DB0
       inverter, C-element, one free column
   * - 1
     - X3 driver, X2 driver, X3 pull-up and pull-down, output inverter, GATE_BB inverter, DB2 inverter, X2
       pull-up and pull-down, two free columns

Gate pads and drains reach Metal2 through Via1, and the nets run on horizontal Metal3 tracks. A net that serves
both rows crosses the VDD rail on Metal2, either as a drop from its one track or as a jumper in a free column
between a track in each row. D, QB and X0 to X3 cross the rail this way. GATE takes a track in each row, and
both tracks join the clock spine on Metal3.

The layout picture is built by ``make pictures`` into ``build/pictures/`` and is not committed.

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
     - fails with 1.300 um against the 2.0 um rule

The write bench applies the shortest GATE pulse that the latch must accept, 700 ps from 50 % to 50 %. The
Single-event study describes the strike benches and their results. A strike on the driver of GATE holds GATE
open for over a nanosecond and writes D, which no node of the latch can prevent. The Design review keeps this as
case S1, and the pending list holds it.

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
bench ``node_spacing`` as ``python -m ogslice.checks.node_spacing`` ran it on this layout on 2026-12-20, and
"none" marks a kind of diffusion that one of the two nets does not have.

.. list-table::
   :header-rows: 1

   * - pair
     - n+
     - p+
   * - DB0, DB2
     - 5.660
     - 1.300
   * - GATE_BB, X1
     - 5.660
     - 1.300
   * - W0P, X2
     - none
     - 1.300
   * - W1P, W3P
     - none
     - 1.300
   * - W2P, X0
     - none
     - 1.300
   * - X1, X3
     - 5.660
     - 1.300
   * - W0P, W2P
     - none
     - 1.306
   * - W1P, X3
     - none
     - 1.306
   * - W3P, X1
     - none
     - 1.306
   * - DB0, GATE_BB
     - 5.701
     - 1.467
   * - DB0, X2
     - 5.701
     - 1.467
   * - GATE_BA, GATE_BB
     - 5.701
     - 1.467
   * - GATE_BA, X3
     - 5.701
     - 1.467
   * - X0, X2
     - 5.701
     - 1.467
   * - DB2, GATE_BA
     - 5.910
     - 2.140
   * - GATE_BA, X2
     - 5.910
     - 2.140
   * - GATE_BB, X0
     - 5.910
     - 2.140
   * - GATE_BA, W2P
     - none
     - 2.530
   * - GATE_BB, W0P
     - none
     - 2.530
   * - DB2, X0
     - 6.280
     - 3.015
   * - DB2, W0P
     - none
     - 3.445
   * - DB0, W2P
     - none
     - 4.406
   * - GATE_BA, W3P
     - none
     - 4.406
   * - GATE_BB, W1P
     - none
     - 5.389
   * - W0N, X2
     - 5.660
     - none
   * - W1N, W3N
     - 5.660
     - none
   * - W2N, X0
     - 5.660
     - none
   * - W0N, W2N
     - 5.661
     - none
   * - W1N, X3
     - 5.661
     - none
   * - W3N, X1
     - 5.661
     - none
   * - GATE_BA, W2N
     - 6.062
     - none
   * - GATE_BB, W0N
     - 6.062
     - none
   * - DB2, W0N
     - 6.497
     - none
   * - DB0, W2N
     - 7.054
     - none
   * - GATE_BA, W3N
     - 7.054
     - none
   * - GATE_BB, W1N
     - 7.706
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

The latch fails the project's 2.0 um rule. 14 pairs lie under it, all in p+, because the two rows' PMOS bands
face each other 1.30 um apart across the VDD rail and the columns of each of those pairs lie within one column
pitch of each other in x. The least is 1.300 um. The latch keeps its columns until the shared-diffusion issue
redraws it, and the pending list holds the row with these figures.
