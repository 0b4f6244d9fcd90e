Slice template
==============

Every ogslice cell is a slice on the template below. The numbers are computed from the kit's rule values in
``ogslice/template.py`` and confirmed by the kit's KLayout DRC deck on a test structure
(``tests/test_template.py``). Rules are cited by their names in the SG13G2 Layout Rules, section 5.1 NWell,
5.5 Activ, 5.8 GatPoly, 5.10 pSD, 5.14 Cont, 5.16 Metal1, 5.17 Metal(n=2-5), 5.19 Via1 and 5.20 Via(n=2-4).
All values are in microns. Row 0 is given. Row 1 is its mirror about the VDD rail at y = 3.78.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - set by
   * - site ``ogslice_slice`` in ``lef/ogslice_site.lef``
     - 0.48 x 7.56, CLASS CORE, SYMMETRY X Y
     - the plan
   * - rails on Metal1, centred on y = 0 (VSS), 3.78 (VDD), 7.56 (VSS)
     - 0.30 wide
     - Cnt.a plus twice Cnt.c, so each rail lies exactly over its bar
   * - slice width
     - a multiple of the site width
     - the site

Both outer rails are VSS, so a slice may be flipped about x (MX) and mirrored about y (MY), and slices stack on
shared VSS rails. Every rail and strap piece carries its own pin label (a Metal1.pin shape with the label text
on Metal1.text and Metal1.pin), because signoff joins the pieces of a supply only where each is labelled.

Row stack
---------

The stack closes the front-end and Metal1 rules together. Each gate contact carries a Metal1 pad that holds a
Via1, so the pad is one Via1 tall and must keep M1.b from the rail and from the source and drain stubs.

.. list-table::
   :header-rows: 1

   * - feature
     - y in row 0
     - set by
   * - outer p+ guard bar (Activ, pSD, one contact row) under the VSS rail
     - -0.15 to 0.15
     - Cnt.a, Cnt.c
   * - NMOS gate pad on Metal1
     - 0.33 to 0.54
     - M1.b from the rail, V1.a plus twice V1.c
   * - NMOS gate contact, flush with the pad's rail side
     - 0.33 to 0.49
     - M1.c1 on the pad's ends, Cnt.e to the NMOS Activ
   * - GatPoly pad around the gate contact
     - 0.26 to 0.56
     - Cnt.d, Gat.d to the NMOS Activ
   * - NMOS finger band, Wn = 0.30
     - 0.65 to 0.95
     - M1.b from the pad to the stub minus Cnt.c, since each stub starts flush with its contact
   * - inner p+ guard bar
     - 1.28 to 1.58
     - pSD.j from the NMOS gate plus pSD.c1, which also clears Gat.c plus Gat.d and Act.b
   * - pSD of the inner p+ bar
     - 1.25 to 1.61
     - pSD.j, pSD.c1
   * - NWell lower edge
     - 1.82
     - NW.f
   * - inner n+ guard bar (ntap, no pSD)
     - 2.06 to 2.36
     - NW.e
   * - pSD of the PMOS
     - 2.39 to 3.60
     - pSD.d1 from the n+ bars
   * - PMOS finger band, Wp = 0.44
     - 2.69 to 3.13
     - pSD.i below, Cnt.e and M1.b from the PMOS gate pad above
   * - PMOS gate pad, contact and GatPoly pad
     - 3.24 to 3.45, 3.29 to 3.45, 3.22 to 3.52
     - the mirror of the NMOS gate row about y = 1.89
   * - VDD n+ bar under the VDD rail, shared with row 1
     - 3.63 to 3.93
     - Cnt.a, Cnt.c
   * - NWell upper edge, in row 1
     - 5.74
     - NW.e around the row 1 inner n+ bar

The plan's finger heights Wn = 0.30 and Wp = 0.44 close. The PMOS band could grow to 3.15 (Wp = 0.46) before
Cnt.e and Gat.d bind, which the template keeps as margin. Larger devices use more fingers.

Devices
-------

A finger stack (``FingerStack``) puts its source and drain contacts at the Cnt.f spacing from the 0.13 gate,
so contacted gates sit at a pitch of 0.51 in a shared stack. Source and drain stubs on Metal1 are 0.26 wide
(M1.c1 on both sides of the contact), which lets the contact sit flush with the stub's end. A stub that carries
only one contact must reach M1.d, so NMOS stubs run up to 1.10 and PMOS stubs down to 2.54, each M1.b from the
inner strap. The gate pad is 0.43 long, which meets M1.d at its height. NMOS sources reach VSS through the inner
p+ strap and PMOS sources reach VDD through the inner n+ strap.

Guards
------

Every horizontal bar runs the full slice width and carries a continuous Metal1 strap as wide as the bar over one
contact row.

.. list-table::
   :header-rows: 1

   * - bar
     - contact grid
     - least contacts for width W
   * - outer VSS bars (y = 0 and 7.56), shared with a stacked slice
     - the site grid, one contact centred on each site (left edge at 0.16 + 0.48 k)
     - floor(W / 0.48)
   * - inner p+ bars, inner n+ bars and the VDD bar
     - pitch 0.34 (Cnt.a plus Cnt.b), centred, so the first contact lies at least 0.09 (half of Cnt.b) from each edge
     - floor(W / 0.34)

Both counts are floor(W / pitch) with the row centred, and never below 1. A one-site slice holds one contact on
every bar. The guard contact check (``ogslice/checks/guard_contacts.py``) reports the least ratio of contacts
found to these counts for each cell.

At each left and right edge a slice carries a half-bar in Activ, half the bar width, that joins its outer and
inner p+ bars in each row, and another that joins its inner n+ bars to the VDD bar. Abutted half-bars merge
into closures one bar wide, so every slice sits inside closed p+ rings around its NMOS and a closed n+ ring
around its PMOS. The half-bars carry no contacts.

Implant and well at the edges
-----------------------------

The pSD of the p+ rings extends beyond the slice edge, as the kit's own cells do, so that a lone slice meets its
rules.

.. list-table::
   :header-rows: 1

   * - layer
     - extent
     - set by
   * - pSD column over each p+ half-bar
     - 0.31 wide, from -0.13 to 0.18 at the left edge
     - pSD.a, with pSD.c1 on the half-bar's inner side
   * - pSD of the PMOS
     - from 0.18 to W - 0.18
     - pSD.d1 from the n+ half-bars
   * - NWell
     - from -0.24 to W + 0.24
     - NW.e around the n+ half-bars

A one-site slice cannot hold a PMOS implant (pSD.a) and leaves a p+ ring hole below pSD.l, so one-site slices
fill their rings with tap diffusion.

Edge keep-outs
--------------

.. list-table::
   :header-rows: 1

   * - item
     - least distance from a left or right slice edge
     - set by
   * - device Activ
     - 0.36
     - pSD.d from the half-bar's pSD for NMOS, pSD.c inside the PMOS implant
   * - contacted gate
     - 0.70
     - device Activ keep-out plus Cnt.c, Cnt.a and Cnt.f
   * - Metal1 other than rails and straps
     - 0.11
     - half of M1.e, so a wide piece on either side stays legal
   * - Metal2 and Metal3 data pins and the clock spine
     - 0.105, also at the top and bottom edges
     - half of Mn.b

Pins and reserved positions
---------------------------

Data pins are Metal2 stubs, Mn.a wide and 0.72 long (Mn.d), centred on x = 0.24 in the left edge site or on
W - 0.24 in the right one. Their centres lie on the Metal3 track grid (pitch 0.42) and come in pairs symmetric
about the VDD rail, so that a slice flipped about x keeps its pins.

.. list-table::
   :header-rows: 1

   * - data pin pair
     - y centres
     - free Metal1 band it lands on
   * - 1
     - 0.84 and 6.72
     - the NMOS band of each row
   * - 2
     - 2.94 and 4.62
     - the PMOS band of each row

The clock spine is one Metal3 stripe, Mn.a wide, centred on x = 0.72, from 0.105 above the bottom edge to 0.105
below the top edge. A slice with a second gate pin has a second spine centred on x = W - 0.72. Via1 positions over
the gate pads are reserved at y = 0.435, 3.345, 4.215 and 7.125, each on its gate's x, for the Metal2 jumpers
that cross the VDD rail.

Each spine owns the column between the slice edge and Mn.b beyond the spine, x below 1.03 for the first spine and
above W - 1.03 for the second. No Metal3 of another net enters a spine's column, and every Via1 pin of another
net lies at least 1.175 from that edge, so that its Via2 clears the column. A second gate pin takes one of the
data pin positions for its Metal1 pin and Metal2 stub, like the first.

A data pin that lies outside a spine of another net cannot reach the slice's tracks on Metal3, since the spine
stands between them. Its Metal1 pin then runs under the spine, at the pin's height and width, to a Via1 on the
first Metal2 lane inside the spine's column, at x = 1.175 on the left and on the last lane before W - 1.175 on
the right. The band that the Metal1 faces keeps M1.b from it.

LEF view
--------

Magic writes each LEF from the GDS with ``lef write -pinonly``, so that a port is the shape of its pins and the
rest of its net is an obstruction. Every pin is drawn on its metal's pin layer (Metal1.pin, 8/2, and Metal2.pin,
10/2), with its text on the metal's text layer, as the kit's cells have it, and again on the pin layer, which the
kit's Magic input rules read as a port of the pin shape's size.

.. list-table::
   :header-rows: 1

   * - net
     - PORT geometry
     - obstruction
   * - data and gate pins
     - the Metal1 pin and the Metal2 stub
     - the rest of the net, the GatPoly, the jumpers, the inner tracks and the clock spine among it
   * - VDD and VSS
     - each rail and strap on Metal1, and on a tap and end slice the Metal4 stripes
     - the stubs and straps that tie devices and guards to them

The clock spine carries no pin, so a router reaches a gate pin at its edge stub and never on the spine. The pin
shape of an outer rail covers only its half inside the slice. With pins across the slice edge, Magic's
``-pinonly`` made one of the two outer rails a port of its outer half alone and left the inner half an
obstruction, whichever rail it met second. With the inner halves as pins, all rail metal is port geometry.
``tests/test_lef_pins.py`` reads each committed LEF and fails when a signal port holds any layer other than
Metal1 and Metal2. The fill slices are CLASS CORE SPACER and the tap and end slice CORE WELLTAP.

Tap and end slice
-----------------

``ogslice_tapend`` is three sites (1.44) wide. It fills both p+ rings and the n+ ring with tap diffusion and
a contact array at the 0.34 pitch, four columns wide (Cnt.b1 binds only above four), and ties every inner strap
to its rail with Metal1 columns over the contacts. Its p+ regions lie under the Substrate layer with the TEXT
label ``sub!`` and its n+ region carries the TEXT label ``well``, by which the kit's KLayout LVS extracts one
ptap1 per row and one ntap1.

It carries the supply to Metal4 for stripes laid over a column of tap and end slices.

.. list-table::
   :header-rows: 1

   * - pin
     - Metal4 stripe, x
     - reach in y
     - via stacks
   * - VSS
     - 0.16 to 0.56
     - 0.105 to 7.455
     - Via1 to Via3 on the inner p+ straps at y = 1.43 and 6.13
   * - VDD
     - 0.88 to 1.28
     - 0.105 to 7.455
     - Via1 to Via3 on the VDD rail

The stripes are 0.40 wide and 0.32 apart (Mn.e applies above 0.39). Each via stack has Metal2 and Metal3 pads
0.50 long and 0.29 tall (Mn.d, and Vn.c1 on the long sides). The VSS stacks stand on the inner p+ straps, which
the slice ties to its rails in Metal1, because stacks on the outer rails would put Metal2 and Metal3 across the
slice edge into a stacked neighbour. The stripes stop 0.105 short of the top and bottom edges, like the data
pins, because a tap and end slice of the next row that sits a site or more to the side would otherwise meet them
in a notch under M4.b, as signoff's abutment check found. The supply stripes laid over a column of tap and end
slices join them.
