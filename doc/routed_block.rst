Routed block
============

The routed block shows that the row cells place, fill and route in OpenROAD as a library user would use them,
and that the result passes the kit's DRC and LVS. It is signoff's ``[routed]`` entry. ``make block`` builds it
from ``block/ogslice_block.v`` and ``block/route.tcl`` and writes ``build/block/final.odb``, ``final.def`` and
``final.gds``.

Design
------

The netlist instantiates every row cell that carries logic, and the script adds the others.

.. list-table::
   :header-rows: 1

   * - part
     - cells
     - connection
   * - shift register
     - 32 ``ogslice_dice_latch_1``
     - chained D to Q from port D to port Q, the even stages on GATE_A1 and GATE_B1, the odd stages on GATE_A2
       and GATE_B2
   * - set and reset latches
     - 8 ``ogslice_dice_srlatch_1``
     - SA, SB, RESET_BA and RESET_BB on the input ports of the same names, each Q on one bit of LOCK
   * - tap and end columns
     - ``ogslice_tapend``, placed by the script
     - VDD and VSS on the Metal4 stripes
   * - fill
     - ``ogslice_fill_4``, ``ogslice_fill_2`` and ``ogslice_fill_1``, placed by ``filler_placement``
     - VDD and VSS through the rails

The script needs no Liberty. It reads the kit's technology LEF, ``lef/ogslice_site.lef`` and the committed cell
LEF views, and runs these steps.

1. ``initialize_floorplan`` on site ``ogslice_slice`` with a core of 10 slice rows of 200 sites, and tracks on
   Metal2 and Metal4 on the site centres, where the slices' Metal2 pin stubs lie.
2. Tap and end columns at both row ends and every 40 sites (19.2 um) between them, at the same x in every row.
   The script places them itself, because ``tapcell`` staggers its interior taps from row to row and a Metal4
   stripe must meet a tap and end slice in every row.
3. A VDD and a VSS stripe on Metal4, 0.40 um wide, over each column, on the tap and end slice's Metal4 pins from
   the bottom to the top of the core. The first column's stripes are the block's VDD and VSS pins. pdngen is not
   used, since its followpins put VDD on row boundaries that are VSS on this site.
4. The signal pins on Metal3 at the left and right edges and on Metal4 at the top and bottom, kept clear of the
   stripes.
5. ``global_placement -skip_io``, ``detailed_placement``, ``filler_placement``, ``global_route`` and
   ``detailed_route`` on Metal2 to Metal5, with the router held to 64 iterations.

The Makefile then streams the GDS from the DEF with the flow's ``def2stream.py`` and a KLayout technology file
that the flow's ``generate_klayout_tech.py`` writes from the kit's ``sg13g2.lyt`` and ``sg13g2.map``. The block
instantiates no kit cell, so only the cells' GDS are merged.

A clocked slice beside a stripe
-------------------------------

The stripes lie only over tap and end columns, and each column holds a tap and end slice in every row, so no
slice can be placed under a stripe (design review case O2). To exercise the nearest case, the script fixes the
first two latches against both sides of the second column in the first row, ``latch_00`` unflipped on its right
with its GATE_A spine facing the column and ``latch_01`` mirrored on its left with its GATE_A spine facing the
column. Every other cell is placed by the placer.

Results
-------

The figures are the ``block:`` lines that ``make block`` printed with ``BLOCK_THREADS=2`` on the commit that
doubled the DICE latch's write drivers, outside CI.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 105.60 x 90.72 um
   * - core
     - 96.00 x 75.60 um
   * - cells, tap and end slices
     - 100, of which 60 tap and end slices
   * - instances with fill
     - 258
   * - utilisation of the core without fill
     - 74.6 %
   * - routed signal wire length
     - 3351.8 um
   * - router violations after the last iteration
     - 0

Tap and end columns at most 20 um apart leave 37 free sites between them, which hold one DICE latch (35 sites)
and not two, so each latch nearly fills its space between two columns. signoff's ``routed`` check finds
that the block uses every row cell as now drawn and that its GDS passes the kit's KLayout DRC and an LVS match of
every device. It states that the block's timing, antennas and density are not checked. In the signoff run on
that commit the check took 259 s with four jobs, and ``make block`` took about 20 s with 2 threads.
