ogslice_dice_srlatch_1
======================

``ogslice_dice_srlatch_1`` is a set-reset latch that holds its value on four storage nodes in a dual interlocked
cell (DICE), with every control pin doubled, so that neither an upset of one node nor a transient on one control
pin changes the stored value. It is reset dominant with active-low reset pins. It serves as the RS trigger on the
PLL LOCK output, following section 5 and Fig. 13 of the reference paper. It is a slice on the template that the
Slice template document describes.

Function
--------

The cell sets only while SA and SB are both high, and resets only while RESET_BA and RESET_BB are both low. The
two pins of a pair are meant to switch together, each driven by its own time filter. While the two pins of a pair
disagree, the cell holds.

.. list-table::
   :header-rows: 1

   * - SA
     - SB
     - RESET_BA
     - RESET_BB
     - Q
   * - 1
     - 1
     - 1
     - 1
     - 1
   * - any
     - any
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 1
     - the value held
   * - 1
     - 0
     - 1
     - 1
     - the value held
   * - 0
     - 1
     - 1
     - 1
     - the value held
   * - 0
     - 0
     - 0
     - 1
     - the value held
   * - 0
     - 0
     - 1
     - 0
     - the value held

The Verilog model ``verilog/ogslice_dice_srlatch_1.v`` sets only while all four pins allow it and holds on any
disagreeing pair. The signoff configuration states ``legal = "!(SA ^ SB) & !(RESET_BA ^ RESET_BB)"``, so
signoff's logic check switches the two pins of a pair together. Tying SA to SB and RESET_BA to RESET_BB gives an
ordinary reset-dominant SR latch, without the hardness against a transient on a driver.

One state outside the legal inputs forces a single node. While SA and SB are both high, a reset pair that
disagrees opens the set stacks of one node only, X1's with RESET_BB low and X3's with RESET_BA low, and a single
forced node is not a safe hold, as the Design review records in cases C3 and E6. The pins of a pair must
therefore not disagree for long while the cell is being set.

Ports
-----

Each data pin is a Metal1 pin under a Metal2 stub in an edge site, as the Slice template describes in section
Pins and reserved positions.

.. list-table::
   :header-rows: 1

   * - name
     - direction
     - pin layers
   * - SA
     - input
     - Metal1 pin and Metal2 stub at the left edge, centred on y = 6.72
   * - SB
     - input
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 6.72
   * - RESET_BA
     - input
     - Metal1 pin and Metal2 stub at the left edge, centred on y = 4.62
   * - RESET_BB
     - input
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 4.62
   * - Q
     - output
     - Metal1 pin and Metal2 stub at the right edge, centred on y = 0.84
   * - VDD
     - inout
     - Metal1 rail at y = 3.78
   * - VSS
     - inout
     - Metal1 rails at y = 0 and y = 7.56

The two pins of each pair stand at opposite edges, so that their drivers can stand apart. As for the DICE latch,
each signal pin of the LEF is its Metal1 pin and Metal2 stub.

Circuit
-------

The storage and the output are those of ``ogslice_dice_latch_1``. The value is stored on X0 to X3, each node
pulled up by a pmos gated by the previous node and pulled down by an nmos gated by the next one. X0 and X2 carry
Q, and X1 and X3 its complement. Q is taken from a C-element on X0 and X2 and an output inverter.

Set and reset act on X1 and X3 only, and forcing that pair writes the cell.

* Each of X1 and X3 is pulled down by three parallel stacks of three series nmos, gated from the node by SA, SB
  and the node's own reset pin, RESET_BA for X1 and RESET_BB for X3.
* Each of X1 and X3 is pulled up by three parallel stacks of two series pmos. X1's stacks take RESET_BA at VDD
  and RESET_BB at the node, X3's take RESET_BB at VDD and RESET_BA at the node.

A single pin therefore opens no stack, and no control pin goes through an inner inverter. The reset pins in the
set stacks make the cell reset dominant. Each stack has its own inner nodes, X1_SA1, X1_SB1 and X1_RA1 for the
first stacks of X1, and likewise for the others.

Every transistor is a single finger, 0.30 um wide for the nmos and 0.44 um for the pmos, with a length of
0.13 um, 44 transistors in all. A forced node fights the storage transistor that holds it, so one stack of each
kind is too weak to write the cell. The number of stacks was chosen before the layout by simulating the
schematic at ss -40 C with the stacks' widths scaled in steps of a quarter stack, a sweep that the project does
not keep. Three stacks of each kind were the least that wrote the cell there, the reset with less to spare than
the set.

Layout
------

The cell is 24 sites (11.52 um) wide and 7.56 um tall, 87.09 um2. That is 3.00 times the area of sg13g2_dllrq_1,
the kit's latch with reset, of 7.68 x 3.78 um (29.03 um2).

The column generator draws it from the column order in ``cells/ogslice_dice_srlatch_1.py``. A column holds one
nmos under one pmos on a shared gate x, and may leave one band empty, where that band's diffusion breaks.

.. list-table::
   :header-rows: 1

   * - row
     - columns from left to right
   * - 0
     - X1's three reset stacks and its storage pull-up in the pmos band, above X1's first two set stacks and the
       start of its third, then the rest of the third set stack and X1's storage pull-down in the nmos band
       alone, X0's pull-up and pull-down, and the output inverter
   * - 1
     - X2's pull-up and pull-down, the C-element, two empty slots, X3's storage pull-down and the start of its
       first set stack in the nmos band alone, then X3's storage pull-up and three reset stacks in the pmos
       band, above the rest of X3's set stacks

The series nodes of each stack lie on uncontacted strips. The middle gate of a three-high set stack has series
strips on both sides, so its Metal1 pad needs room from both neighbours' pads, and the generator widens those
two gate spacings beyond the least of 0.31 um.

The p+ of X1's driving set, its storage pull-up and its reset stacks, lies at the left of row 0, and that of X3's
at the right of row 1. The two rows' pmos bands face each other 1.30 um apart across the VDD rail, so the two
sets must stand 1.52 um apart in x to keep the 2.0 um rule, and the two empty slots of row 1 move X3's set that
far. With the sets apart the placement fits 23 sites, but there the router completed in none of the nine net
orders tried. At 24 sites it completes with X1, X3, SA and SB routed first. The router joins the pins as for the DICE latch. Where it places two Via2s of a pin's net one
track apart, it also draws Metal2 and Metal3 over the space between them, because Magic reads two such cuts as
one via when it writes the LEF.

The wiring capacitance of each storage node, on the netlist that ``make extract`` writes, by ``python -m
ogslice.checks.netlists build/extracted/ogslice_dice_srlatch_1.spice X0 X1 X2 X3``, is below.

.. list-table::
   :header-rows: 1

   * - node
     - wiring capacitance, fF
   * - X0
     - 6.28
   * - X1
     - 5.99
   * - X2
     - 6.59
   * - X3
     - 7.61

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
   * - abutment, with the tap/end slice and the DICE latch
     - pass
   * - original
     - pass
   * - logic, with the two pins of each pair switched together
     - pass
   * - dice_srlatch_write, a set and a reset of 2 ns on the extracted netlist
     - pass at tt 1.2 V and ss 1.08 V, each at -40, 27, 125 and 150 C
   * - dice_srlatch_write_mismatch, the same bench on 30 mismatch samples at ss -40 C
     - pass in every sample
   * - dice_srlatch_hold, each control pin asserted alone for 100 us with each stored value
     - pass, no storage node or Q more than 10 % of VDD from its rail at tt and ss, each at 125 and 150 C
   * - dice_srlatch_strike, the standard strike on each storage node
     - pass, no upset at tt and ss, each at -40, 27, 125 and 150 C, and no Q glitch
   * - dice_srlatch_strike_all, the standard strike on every net but the supplies
     - pass, no upset at tt 27 C and ss 125 C
   * - node_spacing_srlatch, the least distance between the diffusions of a sensitive pair
     - pass, 2.172 um against the 2.0 um rule, for X1 and X3 in p+
   * - guard_contacts_srlatch
     - pass

Set and reset pulse
~~~~~~~~~~~~~~~~~~~

The write bench ``benches/dice_srlatch_write.py`` starts from 0 and applies a set of the stated pulse, a set of
4 ns that restores 1 whatever the first left, and a reset of the stated pulse. Both pins of a pair follow one
ideal ramp. It counts the judged writes that leave a storage node or Q off its rail 1 to 1.5 ns after the pulse,
and prints ``write_time_ps``, the greatest time from the start of a judged pulse until X1 and X3 have both
crossed VDD/2.

The least pulse that wrote both values on the nominal extracted netlist is below, from ``signoff sim
signoff/ogslice.toml dice_srlatch_write --at pulse_ps=P`` in 50 ps steps from 250 to 1000 ps. The reset is the
slower write at ss.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
     - 150 C
   * - tt 1.2 V
     - 350 ps
     - 350 ps
     - 300 ps
     - 300 ps
   * - ss 1.08 V
     - 900 ps
     - 750 ps
     - 500 ps
     - 500 ps

Mismatch slows the reset further. ``signoff sim signoff/ogslice.toml dice_srlatch_write --corner ss --samples 30
--at temp=-40 --at pulse_ps=P`` failed 8 of the 30 samples at 1000 ps, 2 at 1250 ps, 1 at 1500 ps and none at
2000 ps, so the stated pulse is 2 ns, and the row ``dice_srlatch_write_mismatch`` holds it over the same 30
samples. Over those samples ``write_time_ps`` at 2 ns lies between 358 and 927 ps. A fourth reset stack per node
would shorten the reset, but it lengthens both driving sets in p+. Two four-stack forms were tried while the cell
was drawn. With single-finger gates the placement needs about 30 sites to keep the two sets 1.52 um apart, and
with two-finger gates joined by a poly bar, a generator variant that was not kept, the router did not complete in
24 to 28 sites.

The reset is ratioed against the ring's nmos holders, so it is weakest with slow pmos and fast nmos. At the kit's
skewed corner fs, at 1.08 V and -40 C, the reset fails to write some mismatch samples, because X1 and X3 stall
below VDD/2 for as long as the reset is held. The project's benches run the set and the reset at tt and ss only,
so no bench covers the skewed corners, and the pulses above are stated for tt and ss alone.

Holding with one pin asserted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold bench ``benches/dice_srlatch_hold.py`` asserts each control pin alone, with each stored value, eight
instances in one 100 us transient, and judges every storage node and Q over the last microsecond. No case lost
its state at tt and ss, each at 125 and 150 C. The fault ``tests/faults/srlatch_single_pin_set.patch`` gives the
middle device of each of X1's set stacks RESET_BA in place of SB, so that SA alone pulls X1 down, and the row
``dice_srlatch_hold`` fails on it in signoff's faults check. ``tests/test_dice_srlatch.py`` runs the same change
on the schematic for 2 us and counts one lost case, SA asserted while the cell holds 0, which is the count that
follows from the circuit.

Strikes
~~~~~~~

The strike benches are those of the DICE latch, in ``ogslice/see/strikes.py``, with every control pin at its
idle level (SA and SB low, RESET_BA and RESET_BB high) and each pin driven by an inverter of sg13g2_inv_1's size,
whose output the every-net bench strikes too. ``dice_srlatch_strike`` makes 8 strikes in 4 ngspice runs at each
of its 8 combinations, and ``dice_srlatch_strike_all`` 60 strikes in 4 runs at each corner. A strike on one pin
opens no stack, since every stack needs both pins of a pair, so no strike on a pin's driver upset the cell. The
widest Q glitch among the strikes that the cell held is 2970 ps at tt 27 C and 3601 ps at ss 125 C, from strikes
on QB, whose driver is single.

Sensitive pairs
~~~~~~~~~~~~~~~

The node spacing check derives 101 sensitive pairs from the schematic. X1's driving set holds X1 and the inner
nodes of its six stacks, and X3's likewise, and X0's and X2's hold the node alone. The least distance is X1 to
X3 in p+ at 2.172 um, across the VDD rail. The next are X1_RA3 to X3 at 2.760 um and X1 to X3_RB3 at 2.836 um,
both in p+. The n+ of X1's set and X3's set stand at least 5.6 um apart, in opposite rows.

KLayout's LVS matches the inner nodes of identical parallel stacks with a warning, since any of them could pair
with any other. The check accepts such a match, because the pairs come from the schematic's structure, which
maps those nodes onto each other, so every pairing that the comparison accepts gives the same least distance.

Comparison with the kit
-----------------------

The kit has no set-reset latch. The nearest cell is sg13g2_dllrq_1, a latch with an active-low gate GATE_N and an
active-low reset RESET_B, and the table below sets each figure of this cell beside the nearest of that latch, at
tt 27 C and ss 125 C. The set, a preset from SA and SB with Q rising, stands beside D to Q with Q rising while
GATE_N holds the latch open. The reset, a clear from RESET_BA and RESET_BB, stands beside the clear from RESET_B.
The least set pulse stands beside the least low pulse on GATE_N, and the least reset pulse beside the least low
pulse on RESET_B. The capacitance of the set pins stands beside that of D, and that of the reset pins beside that
of RESET_B. This cell has no setup or hold, since no pin samples another, so the setup, hold and GATE_N to Q delay
of sg13g2_dllrq_1 have nothing to stand beside.

Each figure is read at one point of its table. Delays and energies are at an input slew of 0.0966 ns and a load
of 0.0234 pF, and the least pulses have edges of 0.0186 ns and, in second rows, of 2.5074 ns, the slowest slew of
both libraries. The figures of a pin pair are those of its two pins
switched together, and a capacitance is the greater of the two pins' and of each pin's rising and falling value.
The clear is the slower of the two states of the set pins that the characteriser runs, and the clear of the bench
on the kit's netlist likewise the slower of GATE_N high and low. Energy is the internal energy of one output edge
as the Characterisation document defines it. The output limit is each library's max_capacitance of Q.

Each row has three figures at each corner. The first is read from this cell's Liberty in ``lib/``, which
``make lib`` wrote on 2026-12-21 from the extracted netlist. The second is read from the kit's Liberty at the
nearest corner, ``sg13g2_stdcell_typ_1p20V_25C.lib`` beside tt and ``sg13g2_stdcell_slow_1p08V_125C.lib`` beside
ss, since the kit's corners are 25 C and 125 C. Its tables have 7 x 7 and 4 x 4 grids with other indexes than
this cell's, so they are interpolated bilinearly at the point. The third comes from the characteriser's own
procedures run at this cell's corners on the kit's netlist, ``sg13g2_stdcell.spice`` in the kit's
``libs.ref/sg13g2_stdcell/spice/``, with the description ``benches/kit/sg13g2_dllrq_1.toml``. That netlist is the
schematic, without wiring capacitance. The description writes 1 through the gate and 0 through the reset, as this
cell's set and reset write them, so the bench's GATE_N pulse is the least that writes 1 into a cleared latch. The
bench finds no output limit. All three columns were read or run by ``.venv/bin/python benches/kit_compare.py`` on
2026-12-21.

.. list-table::
   :header-rows: 1

   * - figure of ogslice_dice_srlatch_1
     - figure of sg13g2_dllrq_1
     - tt 27 C, ogslice Liberty
     - tt 25 C, kit Liberty
     - tt 27 C, bench on the kit's netlist
     - ss 125 C, ogslice Liberty
     - ss 125 C, kit Liberty
     - ss 125 C, bench on the kit's netlist
   * - SA and SB to Q delay, preset, ps
     - D to Q delay, Q rising, ps
     - 765
     - 291
     - 282
     - 1312
     - 440
     - 427
   * - RESET_BA and RESET_BB to Q delay, clear, ps
     - RESET_B to Q delay, clear, ps
     - 898
     - 162
     - 156
     - 1413
     - 234
     - 227
   * - least high pulse on SA and SB, ps
     - least low pulse on GATE_N, ps
     - 231
     - 109
     - 96.9
     - 450
     - 166
     - 150
   * - least low pulse on RESET_BA and RESET_BB, ps
     - least low pulse on RESET_B, ps
     - 312
     - 179
     - 78.1
     - 462
     - 291
     - 119
   * - least high pulse on SA and SB at 2.5074 ns slew, ps
     - least low pulse on GATE_N at 2.5074 ns slew, ps
     - 3260
     - 4138
     - 459
     - 3780
     - 4138
     - 634
   * - least low pulse on RESET_BA and RESET_BB at 2.5074 ns slew, ps
     - least low pulse on RESET_B at 2.5074 ns slew, ps
     - 3794
     - 4138
     - 503
     - 3966
     - 4138
     - 738
   * - max_capacitance of Q, fF
     - max_capacitance of Q, fF
     - 159
     - 300
     - not run
     - 159
     - 300
     - not run
   * - capacitance of SA or SB, fF
     - capacitance of D, fF
     - 12.1
     - 2.26
     - 2.65
     - 12.0
     - 2.11
     - 2.21
   * - capacitance of RESET_BA or RESET_BB, fF
     - capacitance of RESET_B, fF
     - 13.1
     - 3.10
     - 2.97
     - 13.1
     - 2.77
     - 2.57
   * - energy of SA and SB to Q, preset, fJ
     - energy of D to Q, Q rising, fJ
     - 73.6
     - 6.77
     - 14.9
     - 67.1
     - 5.11
     - 11.9
   * - energy of RESET_BA and RESET_BB to Q, clear, fJ
     - energy of RESET_B to Q, clear, fJ
     - 113
     - 7.85
     - 14.7
     - 86.3
     - 6.26
     - 11.8
   * - leakage, pW
     - leakage, pW
     - 230
     - 397
     - 398
     - 894
     - 1837
     - 1809

The set is about three times as slow as D to Q of sg13g2_dllrq_1, and the reset about six times as slow as its
clear. The set pulse is two to three times as long as the kit's GATE_N pulse. Against the bench on the kit's
netlist, each pin loads its driver four to six times as much as the pin it stands beside, a set takes five to six
times the energy and a reset seven to eight times. The leakage is 50 to 60 % of the kit's. At the slowest slew
the set and reset pulses are five to eight times the bench's. Q's max_capacitance is about half of the kit's
0.3 pF, because at 0.3 pF Q's slew passes max_transition.

The bench on the kit's netlist agrees with the kit's Liberty within 5 % in delay and 2 % in leakage, and its GATE_N
pulse is 10 to 11 % shorter. Its capacitance of D is 5 to 17 % higher and that of RESET_B 4 to 7 % lower. It
differs in three figures. The kit's Liberty gives a RESET_B pulse 2.3 to 2.4 times the bench's, which asks only
that Q settle at 0, and output energies about half the bench's, which no definition tried in the Characterisation
document reproduces. At the slowest slew every kit pulse is 4138 ps, close to one whole ramp of 4180 ps, where the
bench writes with 459 to 738 ps. Where they differ, the third column, which is measured as this cell's figures are,
is the one to set them beside.

The reset's release with SA and SB high is a preset arc of each reset pin with ``when : "SA&SB"`` in the Liberty,
as the kit writes sg13g2_dllrq_1's release of RESET_B. OpenSTA leaves preset and clear arcs out of its paths unless
``sta_preset_clear_arcs_enabled`` is set, for the kit's cells as for this one.
