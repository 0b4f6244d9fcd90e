ogslice_fill_1, ogslice_fill_2, ogslice_fill_4
===============================================

The fill slices close the gaps that placement leaves in a row. Each carries the rails, the guard bars with their
contacts and half-bar closures, and the NWell of the slice template, and nothing else, so that a row with gaps
keeps its p+ rings, its n+ ring and its NWell continuous from one tap and end slice to the next. They are drawn by
``ogslice/cells/fill.py`` on the frame that every slice shares.

Design
------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um2)
     - contacts on each outer bar
     - contacts on each inner bar and on the VDD bar
   * - ogslice_fill_1
     - 1
     - 0.48
     - 3.63
     - 1
     - 1
   * - ogslice_fill_2
     - 2
     - 0.96
     - 7.26
     - 2
     - 2
   * - ogslice_fill_4
     - 4
     - 1.92
     - 14.52
     - 4
     - 5

The contact counts are the least that the slice template states for each width, and the guard contact check
finds each slice at its minimum.

In a one-site slice the two half-bar closures would stand 0.18 um apart, under Act.b (0.21 um), and their pSD
would break pSD.b. ``ogslice_fill_1`` therefore fills the space between its outer and inner p+ bars with one
solid p+ closure in each row, and the space between its inner n+ bars and the VDD bar with one solid n+ closure.
Abutted neighbours merge their half-bars into it as they do into each other's.

The LEF class is CORE SPACER, as the kit gives its fill cells, and the pins are VDD and VSS on the rails and
straps.

Comparison with the kit
-----------------------

``sg13g2_fill_1`` is the nearest kit cell. The table compares what the kit's GDS and LEF hold with the slice.

.. list-table::
   :header-rows: 1

   * - item
     - sg13g2_fill_1
     - ogslice_fill_1
   * - size
     - 0.48 x 3.78 um, one row on site CoreSite
     - 0.48 x 7.56 um, two rows on site ogslice_slice
   * - rails
     - Metal1, 0.44 um wide, VSS and VDD
     - Metal1, 0.30 um wide, VSS, VDD and VSS, with the inner straps as further VDD and VSS pins
   * - diffusion
     - tap diffusion under each rail
     - the guard bars under the rails and straps, and the solid closures between them
   * - poly
     - one GatPoly stripe 0.16 x 1.52 um
     - none
   * - wells
     - NWell over the upper half
     - NWell from the row 0 inner n+ bar to the row 1 inner n+ bar

The kit's fill ties the substrate and the well under its rails only, while the slice continues both p+ rings
and the n+ ring, which is what keeps the guard of a row closed across a gap.

Checks
------

Each fill slice passes signoff's drc, lvs, lef and abutment checks. signoff's original check lists the fill
slices but compares no cell without a device, as its note says, so it judges nothing of them. A fill slice has
no logic, so its stated
bench is the guard contact check, which the spec rows ``guard_contacts_fill_1``, ``guard_contacts_fill_2`` and
``guard_contacts_fill_4`` bound at a ratio of 1. The routed block fills every gap of its rows with these slices
(see the Routed block document).
