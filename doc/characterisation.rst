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
within signoff's 1 % or 0.5 ps, so the decks fix their options (gear integration, reltol 1e-4, a 10 ps longest
step, seed 1) and run the nominal devices.

Cell descriptions
-----------------

Each characterised cell has a description ``cells/CELL.toml`` beside its schematic. It states the output, the
Liberty latch group, the arcs with their related pins and side states, the constraints, the pulses, the leakage
states, the inputs at rest and the input levels that write each value. The two pins of a doubled pair switch
together in every arc, constraint and pulse, as the configuration's ``legal`` states, and each pin's timing
group carries the same tables. Each pin's capacitance is measured alone, with the other pins at rest.

Decks
-----

One ngspice process runs each table of one cell at one corner, with every point of the table in one
``.control`` loop of ``alter`` and ``tran``, in a run folder of its own under ``build/lib/CORNER/CELL/``, on
one thread, which the start-up file written into the folder sets (``set num_threads=1``). The tables of a cell
run in parallel, ``LIB_JOBS`` at a time. Inputs are straight ramps whose 20 to 80 %
time is the table's slew. The output carries the table's load.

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
       unless it is conditional, when each state has a timing group of its own with a ``when`` (the DICE SR
       latch's clear, with the set pins low and high)
   * - internal energy
     - the energy that the VDD source delivers from the start of the input ramp until the output has settled,
       less the cell's mean leakage over that time and, for a rising output, less the load's C V squared
   * - setup
     - the least time from D's 50 % crossing to the closing gate edge's 50 % crossing at which Q takes the new
       value and stays, with its D to Q delay pushed out by under 1 % of its delay with 3.2 ns of setup
   * - hold
     - the least time from the closing gate edge to D's change at which Q stays within 5 % of VDD of the
       disturbance that the closing edge alone makes on it
   * - constraint grid
     - 3 x 3, clock slew by data slew, 0.0186, 0.3294 and 2.5074 ns, at the least load
   * - minimum pulse width
     - the least pulse of a pin pair, 50 % to 50 % with the fastest slew, that writes each value it can write,
       with the pins together and, for the DICE latch's gate pins, with GATE_B 50 ps late and 50 ps early
       (design review case G3); the greatest of these
   * - capacitance
     - the charge that the input's source delivers over one edge divided by VDD, for each edge
   * - leakage
     - the power of every source, averaged over the last 5 us of 20 us in each state, so that floating nodes
       settle

Each constraint and pulse width is found by a scan over fixed trial values and five bisections of the bracket
that the scan finds. A scan whose trials all pass or all fail stops the run.

The hold is measured against the closing edge's own disturbance because a fast closing edge couples into Q. At
tt with an 18.6 ps gate edge and 1 fF of load, Q dips by 0.145 V (12 % of VDD) with D never moving.

Budget
------

``make lib`` counts every transient and stops a corner that would pass 1,500, the ogslice architecture's budget
(section CI budget on a 2-core machine). It prints a line for each cell and corner as it goes, with the count
and the seconds per transient, and a line for each library.

Limits
------

The 5 x 5 grids carry no added points where a table bends, which the ogslice architecture plans, and
``signoff/pending`` keeps that item open. The internal energy of an input pin whose edge does not switch the
output is not written.
