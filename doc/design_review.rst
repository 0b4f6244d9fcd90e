Design review
=============

This table keeps the result of the design review of the architecture, and it is kept current as each part of the library lands. The ids name the kind of failure hunted: O for ordinary operation, L for limits and mode changes, B for budgets. Each fix is written into the ogslice architecture. The charge and time figures of the failing cases come from plain netlists, not from extracted layout, so they will move once real cells exist. A row's state says what exists now, with the slice template, the primitives, the tap/end slice and the DICE latch built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - O1
     - The first row stack followed only the front-end rules, so each gate contact's Metal1 pad sat 0.07 um from a rail. That breaks M1.b in both rows of every cell with a transistor.
     - blocker
     - The row stack closes the Metal1 rules together with the front-end rules, on 0.30 um rails.
     - ``tests/test_template.py`` runs the kit's KLayout DRC deck once on the template confirmation structure. It is a four-site slice with one contacted NMOS and one contacted PMOS finger in both rows, guard bars and half-bar closures, drawn alone, abutted to itself, beside its mirror, flipped and stacked on a shared VSS rail, and between tap/end slices.
     - Covered. The structure is clean, and the finger heights that closed are Wn = 0.30 um and Wp = 0.44 um.
   * - O2
     - Supply stripes laid before placement need via stacks onto every VDD rail. A clocked slice placed under a stripe then gets supply Metal3 on its clock spine and Metal2 across its data band.
     - blocker
     - Stripes lie only over tap/end columns, aligned from row to row, and the tap/end slice carries via stacks from its rails to Metal4 pins. pdngen's followpins are not used, because on this site they put VDD on row boundaries.
     - The routed block with a clocked slice placed under a stripe position, signed off routed.
     - Covered by the routed block (Routed block document) and signoff's ``routed`` check, which passed DRC and LVS on it in the CI run on a clean clone of the commit that added the block. Each stripe position holds a tap/end slice in every row, so no slice can lie under a stripe, and the block fixes two DICE latches against both sides of a tap/end column with their clock spines facing it, the nearest a clocked slice can come.
   * - O3
     - The strike bench read the stored value 2 ns after the strike, while the injector still carried current. At ss 125 C every struck node of a latch that recovers still read wrong.
     - major
     - The stored value is judged on the settled state 10 tau_f (6 ns) after the strike starts, with every storage node and Q within 10 % of a rail. A run that does not settle fails.
     - ``dice_latch_strike`` at ss 125 C read at 2 ns shows upsets and read at 6 ns shows none. The fault ``dice_wire_cut_both.patch`` still upsets at 6 ns.
     - Covered by ``dice_latch_strike``, which judges from 6 ns to 7.5 ns after each strike and counts an unsettled node as an upset. ``tests/test_strikes.py`` strikes X0 of the extracted latch at ss 125 C and reads it unsettled from 2 ns and held from 6 ns. The fault ``dice_wire_cut_both.patch`` gave 4 to 6 upsets at each combination in signoff's faults check.
   * - O4
     - Characterisation at the plan's first grids needed about 14,700 transients, about 56 minutes on 2 cores against a 15 minute budget.
     - major
     - At most 1,500 transients per corner, constraint points on 3 x 3 grids bisected from a bracket seeded by a neighbour in at most 6 steps, and a coarser time step in pass and fail runs.
     - ``make lib`` prints the transient count and the seconds per transient for each cell. CI time is recorded on each landing.
     - Covered for the characteriser, which counts 869 transients per corner (761 for the DICE latch and 108 for the DICE SR latch) and stops a corner that would pass 1,500. Its constraints take a fixed scan of 10 to 13 trial values and five bisections instead of a bracket seeded by a neighbour, and every run keeps the 10 ps step. ``make lib`` used 23 core-minutes for both corners (``time make lib`` on 8 cores on 2026-12-20), within the 25 that the budget table gives it, once each ngspice run was held to one thread. ngspice built with OpenMP runs two threads unless its start-up file sets ``num_threads``, and ignores OMP_NUM_THREADS, so every earlier run of the project's benches used two. The CI time of this landing is in its note.
   * - O5
     - Rise and fall delays of a clock cell differ (sg13g2_slgcp_1 at ss 125 C has 114 ps rise and 91 ps fall), so a check that wanted output pulses as wide as input pulses flagged every clock cycle.
     - major
     - A glitch is a pulse that no input explains, a pulse shorter than the half period less the allowance, or a runt. The allowance is the rise minus fall delay plus 10 % of the half period.
     - The glitch sweep on sg13g2_slgcp_1 and sg13g2_mux2_1 reports no glitch with steady enable and select, and reports one when the enable switches inside the setup window.
     - Waits for the glitch sweep and the clock cells.
   * - L1
     - One strike on a clock-phase or data-complement net shared by both nodes of a same-value pair rewrote the DICE latch, at 62 fC at ss 125 C on the clock-phase net. The strike bench hit only X0 to X3 and could not see it.
     - blocker
     - No internal net reaches more than one node of a same-value pair, and Q comes from a C-element on X0 and X2. A second bench strikes every net of the cell.
     - ``dice_latch_strike_all`` and ``dice_srlatch_strike_all``, with upsets held at 0 at every corner.
     - Covered for ``ogslice_dice_latch_1``. ``dice_latch_strike_all`` strikes all 25 nets of the extracted latch at tt 27 C and ss 125 C, the clock-phase and data-complement nets and the outputs of the inverters that drive D, GATE_A and GATE_B among them, and counts no upset. The strikes on the driver of the single GATE pin, case S1 below, upset the latch until its gate pin was doubled. Covered for ``ogslice_dice_srlatch_1``, whose ``dice_srlatch_strike_all`` strikes all 30 nets and the pins' drivers and counts no upset.
   * - L2
     - A strike on the node that drives Q left Q wrong for about 1.9 ns. On the SR latch this is a false LOCK pulse.
     - major
     - The settled-state read of O3, and Q from a C-element. The widest Q transient is printed as ``q_glitch_ps``.
     - The strike benches at ss 125 C and ss 150 C, with ``q_glitch_ps`` in the report.
     - Covered for the DICE latch, whose C-element holds QB while X0 and X2 disagree. ``dice_latch_strike_all`` on the latch with doubled gate pins gives its widest Q glitch, about 2.9 ns at tt 27 C and 3.4 ns at ss 125 C, from a strike on QB, which has one driver. The SR latch gives no Q glitch from its storage nodes, and 2970 ps at tt 27 C and 3601 ps at ss 125 C from a strike on QB. A false LOCK pulse of that width stays possible from the output stage, which has no second driver.
   * - L3
     - The kit's Liberty gives a rise minus fall delay of 12 to 34 ps on sg13g2_slgcp_1 and sg13g2_mux2_1 at every corner, so the first glitch check would flag every cycle there too.
     - major
     - The glitch definition of O5.
     - The runs of O5.
     - Waits for the glitch sweep and the clock cells.
   * - L4
     - The clock mux had no reset. After power-up or a strike, with the clock it holds stopped and its enable at 1, GCLK sticks and no input frees it.
     - major
     - RESET_B clears both chains and holds GCLK low, and the chains are built from DICE latches. A switch needs both clocks running, and the datasheet says so.
     - A bench that powers up from each chain state with one clock stopped and strikes each enable node. GCLK must follow the running clock after reset.
     - Waits for the clock mux.
   * - L5
     - The first guard minimum, floor((W - 0.30) / 0.34), was 0 on a one-site slice. A fill slice with no contacts passed, and the deleted-row fault went uncaught there.
     - major
     - The minimum is floor(W / 0.48) on an outer VSS bar, whose contacts sit on the site grid, and floor(W / 0.34) on the other bars, never below 1.
     - ``tests/test_guard_contacts.py``, where a one-site slice with its single contact removed fails. The fault ``tests/faults/guard_row_deleted.patch`` deletes one contact row from the guard generator, and the guard spec row catches it in signoff's faults check.
     - Covered by the guard contact check, ``ogslice/checks/guard_contacts.py``.
   * - B1
     - A struck storage node turned on its own write gate and dragged a shared complement net with it, so the standard strike on X1 at ss 27 C flipped X3. Strikes on the shared complement net or on D flipped the latch at 5 of 8 corner combinations.
     - blocker
     - Each storage node has its own clocked-inverter write driver, so D and its complement reach only gates. The clock-phase nets are split, and the write-path nets join the strike list and the spacing pairs.
     - ``dice_latch_strike`` on the extracted latch at ss 27 C with D driven by a kit inverter, and ``dice_latch_strike_all``.
     - Covered. Each node has its own clocked inverter, D's complement is made once for X0 and once for X2, and the clock phase once for each row, which ``tests/test_dice_structure.py`` checks on the schematic. With D from a kit-sized inverter, equal to and opposite the stored value, ``dice_latch_strike`` counts no upset on X0 to X3 at any of the 8 combinations, ss 27 C among them, and ``dice_latch_strike_all`` counts none on D, the complements or the write-path nets.
   * - B2
     - The DICE latch needs about six nets across its rows. Metal1 cannot cross the VDD rail and the first plan kept Metal2 out of the VDD band for data tracks, so no layer was left for them.
     - blocker
     - Data pins are short Metal2 stubs in the edge columns only, and Metal2 jumpers cross the VDD rail anywhere inside the slice. The template reserves the gate-via positions.
     - The DICE latch's LVS and DRC in signoff, and a routing sketch of its cross-row nets on the template, checked by the kit's DRC.
     - Covered. ``ogslice_dice_latch_1`` joins its rows with Metal2 jumpers and Metal3 tracks, keeps its data pins to the edge columns, and passes signoff's drc, lvs and abutment in ``signoff run signoff/ogslice.toml``.
   * - B3
     - The stack fault of O1, and its cost. At Wn + Wp of 0.64 um a drive equal to sg13g2_buf_4 needs about 19 PMOS fingers, three times the kit cell's area.
     - major
     - The row stack of O1. Signoff's area figures track every cell against its kit counterpart.
     - ``tests/test_template.py`` for the stack, and signoff's area figures against the kit LEF.
     - The stack is covered, as in O1. The DICE latch now shares diffusion, and its area against sg13g2_dlhq_1 stays open as case D5.
   * - B4
     - At the plan's first grids CI needed about 110 minutes on 2 cores before signoff's own work, 9,216 constraint runs among them, so it could not end within the hour.
     - blocker
     - The budget of O4, with 5 x 5 delay grids, critical charge at tt only in CI, the strikes on every net batched in one transient and one long transient per glitch sweep.
     - ``make lib`` and each bench print run counts and seconds per run. A stage over its count fails.
     - Covered for the characteriser, under O4. The critical charge and the glitch sweeps are not built yet and keep to the same rule.
   * - B5
     - A latch that recovers fully still read wrong 2 ns after the strike in 1 to 4 of 8 cases at every combination.
     - major
     - The settled-state read of O3.
     - The runs of O3.
     - Covered by the judge and the test of O3.

Second review of the plan
-------------------------

These five cases came from a second reading of the ogslice architecture. Nothing was simulated for them yet, so each failing case is an argument from the circuit as the plan describes it. The ids R1 to R5 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - R1
     - Each chain of the clock mux has two falling-edge stages gated by the other path's enable. If S reverses at the wrong moment during a switch, both chains take 1 and GCLK carries a merged pulse.
     - blocker
     - Grant the two requests through an arbiter that holds each grant until every stage of that chain is clear. Add S reversals at each step of a switch to the glitch sweep.
     - The clock mux's glitch sweep with S reversed at each step of a switch.
     - Not built yet, as the clock mux and its glitch sweep are later issues. The rule is written into the clock mux's description, and the case is on the pending list.
   * - R2
     - The glitch check lists only unexplained, short and runt pulses. A clock cell that never starts, never stops or never switches gives none of these and passes.
     - major
     - For every sweep step, compare GCLK with the pulses that the enable or select calls for. Fail on a missing pulse, a pulse while disabled, or a switch that does not finish.
     - The glitch check's tests on outputs that miss a pulse, pulse while disabled or never finish a switch, each of which must fail, and the glitch sweeps of both clock cells.
     - Not built yet. The case is on the pending list.
   * - R3
     - A time filter cannot stop a strike on its own output. S and RESET_B of the DICE SR latch each act on both nodes of a same-value pair, so a strike on the single driver of S sets LOCK.
     - blocker
     - Give the cell two S and two RESET_B pins, each acting on one node of a pair and driven by its own filter, placed apart from the other. The bench strikes the real drivers.
     - ``dice_srlatch_strike_all`` with the filters and the drivers of S and RESET_B in the bench.
     - Covered for the cell. ``ogslice_dice_srlatch_1`` has SA, SB, RESET_BA and RESET_BB, and every set and reset stack holds both pins of a pair in series, so no single pin acts. ``dice_srlatch_strike_all`` drives each pin from an inverter of sg13g2_inv_1's size, strikes those inverters' outputs with every other net, and counts no upset at tt 27 C and ss 125 C. The time filters and their placement 2.0 um apart belong to the demonstrator, which is on the pending list.
   * - R4
     - The two inverse-phase nets of a split clock phase may lie side by side. Their driver drains share a source and lie well under 1 um apart, so one ion opens the whole latch.
     - blocker
     - Treat the split phase nets as sensitive pairs in the node spacing check (2.0 um rule), and strike them together in ``qcrit_pairs``.
     - The node spacing check with the split phase nets among its pairs, and ``qcrit_pairs`` on each split pair.
     - Covered. The node spacing check derives (GATE_BA, GATE_BB) as a sensitive pair, and ``ogslice_dice_latch_1`` keeps every sensitive pair over the rule, with the two NANDs that make these nets at opposite ends of the two rows. ``qcrit_pairs`` in ``make study`` (Single-event study, section Critical charge) struck the two nets together in all four holding states at tt and ss, each at -40, 27, 125 and 150 C, and found no upset up to 1 pC. Pairs of either net with a storage node upset at 95 fC or more at ss, and those pairs stay in the check.
   * - R5
     - With only the last latch of each mux chain hardened, the enable stays soft. A strike on the plain first latch passes through the DICE latch while it is transparent.
     - major
     - Make every latch in both chains a DICE latch, and strike the mux at both levels of each clock.
     - Strikes on every latch node of the clock mux with each clock held high and held low.
     - Not built yet. The case is on the pending list.

Review of the changes to the plan
---------------------------------

A later review of the plan, made after the DICE latch was built, read the parts that changed (the SR latch, the
clock mux, the column generator, node spacing, LEF pins and the order of work). It simulated the extracted DICE
latch and an SR latch netlist written from the plan. The ids C1 to C5 are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - C1
     - The CI budget left out the clock mux's every-net strike bench and its glitch sweep, either of which alone breaks 60 minutes on 2 cores.
     - blocker
     - The budget is rebuilt from the cost of runs on extracted netlists. The every-net mux strikes and the critical charge of the sensitive pairs run in ``make study`` only.
     - Each stage prints its run count. CI time is given in each closing note.
     - Open for the parts still to come. ``dice_latch_strike_all`` makes 8 ngspice runs at each of its 2 corners on the latch with doubled gate pins, where nothing upsets.
   * - C2
     - The sensitive-pair list was shorter than its own definition. X0 with W2P, and (W0N, W2N) and (W1N, W3N), flip the extracted latch when struck together, and no hand list held them.
     - major
     - Pairs are derived from the schematic, every cross pair of the driving sets of a same-value pair.
     - The node spacing check on the DICE latch, and ``qcrit_pairs`` in ``make study``.
     - Covered. ``ogslice/checks/node_spacing.py`` derives the pairs from the schematic, and ``tests/test_node_spacing.py`` finds (X0, W2P), (W0N, W2N) and (W1N, W3N) among the latch's 40 pairs. ``qcrit_pairs`` in ``make study`` struck every derived pair of both DICE cells together. On the latch with doubled gate pins (X0, W2P) upsets at 380 fC at tt 27 C and at 981 fC at ss 125 C, with D low while the cell holds 1, and holds to 1 pC at 150 C. (W0N, W2N) and (W1N, W3N) hold to 1 pC at every corner and temperature. The least same-value pair is (X0, X2) or (X1, X3), at 70 to 80 fC at tt and 49 to 60 fC at ss.
   * - C3
     - With SA alone acting on X1 of the SR latch, SA held high and SB low left X0 floating, and leakage set the cell after 9.6 us at ss 150 C.
     - major
     - A pair of pins that disagree drives no node. Each set stack holds SA, SB and the node's own reset pin in series, and each reset pull-up holds both reset pins in series.
     - The SR latch's hold bench, each single pin asserted for 100 us.
     - Covered. ``dice_srlatch_hold`` asserts each pin alone for 100 us with each stored value and finds no node off its rail at tt and ss, each at 125 and 150 C. The fault ``srlatch_single_pin_set``, which lets SA alone pull X1 down, fails that row in signoff's faults check.
   * - C4
     - A deadline of two periods of the new clock fails a correct clock mux, whose first pulse after a switch can come 2.5 periods after S.
     - major
     - The deadline is one period of the clock being left, plus 1.5 periods of the new clock, plus two latch setups and the gate delays, from the last S edge.
     - Sweep tests just inside and just past the deadline.
     - Waits for the glitch sweep and the clock mux, on the pending list.
   * - C5
     - The node spacing check came after the redraw of the latch, although the built latch already fails the 2.0 um rule in p+.
     - major
     - The check comes before the redraw, and lists the first latch's pairs as misses until the redraw passes.
     - The node spacing check in CI from its issue on.
     - Covered. The signoff bench ``node_spacing`` runs in CI. It gave the first latch 1.300 um, a listed miss until the redraw, and gives the latch with doubled gate pins 2.449 um for its sensitive pairs, which passes. Its adjacent pairs, which the check now measures too, stand in the pending list, as the Single-event study describes in section Node spacing.

Findings of the strike benches
------------------------------

The strike benches found one case that the reviews did not list. The id S1 is this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - S1
     - The standard strike on the driver of GATE, a kit-sized inverter, while the DICE latch holds with D opposite its value, lifts GATE past VDD/2 for about 1.4 ns at tt 27 C and 1.9 ns at ss 125 C. All four write drivers open together and the latch takes D.
     - major
     - Double the gate pin, as the SR latch doubles its control pins, so that a write needs GATE_A and GATE_B both high. That changes the cell's ports, so the plan took the fix up, and the review of the doubled gate pins below covers the change.
     - ``dice_latch_strike_all`` at tt 27 C and ss 125 C.
     - Fixed by the doubled gate pins. ``ogslice_dice_latch_1`` has GATE_A and GATE_B, and no single pin opens write paths into more than one storage node. Covered by ``dice_latch_strike_all``, which strikes the drivers of both pins and counts 0 upsets at tt 27 C and ss 125 C. The pending list no longer holds the case.

Review of the shared-diffusion redraw
-------------------------------------

Redrawing the DICE latch on the column generator with shared diffusion changed the plan's layout method, so it
had the same review. The cases below were found by the kit's DRC and LVS, signoff's abutment check and the
router's own failures while the latch was redrawn. The ids D1 to D6 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - D1
     - The tap and end slice ran its Metal4 supply stripes to its top and bottom edges. A tap and end slice of the next row that sits a site or more to the side meets them in a notch under M4.b, which signoff's abutment check found once the latch's width changed its sample rows.
     - major
     - The stripes stop 0.105 um short of the edges, like the data pins, and the supply stripes laid over a column of tap and end slices join them.
     - signoff's abutment check.
     - Covered. abutment passes in ``signoff run signoff/ogslice.toml``.
   * - D2
     - A gate pad whose Via1 lies beside an output drain of another net can leave its pad row only outwards, onto the track beside the rail. There GATE's own pads took the whole track, and the X2 gate of the C-element could not be routed.
     - major
     - An output drain keeps one Metal2 lane (0.41 um) from the Via1 of every other net's gate pad beside it, except the clock spine's net, whose outer track meets the spine.
     - ``tests/test_columns.py`` routes the latch, and signoff's lvs passes.
     - Covered.
   * - D3
     - The nmos and pmos drains of one net, placed each by its own band, lay 0.395 um apart in x. No Metal2 lane could join them without a notch.
     - major
     - Drains of one net that face each other across a row share one x, the greater of the two.
     - signoff's drc and lvs on the latch.
     - Covered.
   * - D4
     - Via2s where a Metal3 jog meets a track, and Via2s of one net on neighbouring lanes, broke M3.c1 and V2.b in the kit's DRC.
     - major
     - Every Via2 carries its end caps across its track, and the router keeps two Via2s of one net on one track a lane apart.
     - signoff's drc on the latch and on the fault ``node_pair_closer``'s layout.
     - Covered.
   * - D5
     - The latch is 20 sites wide, where the plan aims at 13 and the issue at 14 or fewer.
     - major
     - None found yet. The pad row, the drains' Metal2 lanes and the crossing of the VDD rail past both rows of pmos gate pads set the width, as the latch's reference page describes in section Width.
     - ``tests/test_columns.py::test_too_narrow_a_cell_fails`` at 21 sites.
     - Open, on the pending list as ``plan:area:dice_latch``. The latch with doubled gate pins is 23 sites, where the doubled-gate issue asks for at most 20, for the reasons in section Width of the latch's reference page.
   * - D6
     - The least write pulse on the extracted latch is 425 ps at ss, where the plan aims at 200 ps at ss 125 C.
     - minor
     - None tried yet. A second finger on each write driver would add four gates to each row.
     - The write bench at the pulse widths that the latch's reference page lists in section Results.
     - Open, on the pending list as ``plan:speed:dice_latch_write``. The latch with doubled gate pins needs a longer pulse, as cases G2 and G3 give.

Review of the SR latch
----------------------

Building the DICE SR latch extended the column generator, the router and the node spacing check, so that work
had the same review. The cases below were found by the placement and the router while the cell was drawn, by the
kit's LVS, by signoff's lef check and by simulation of the extracted cell. The ids E1 to E7 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - E1
     - The middle gate of a three-high series stack has uncontacted strips on both sides. At the least spacing its Metal1 pad finds no room beside its neighbours' pads, and the placement stopped with "no pad choice fits".
     - blocker
     - A gate between two series strips, and its neighbours, may stand further apart than 0.31 um. Every other series pair keeps the least spacing, so the DICE latch is drawn as before.
     - ``tests/test_columns.py::test_three_series_devices_place_with_the_middle_gate_further_apart``.
     - Covered.
   * - E2
     - The set needs three nmos stacks per node and the reset three pmos stacks, so each row holds more nmos than pmos, and a column of one nmos and one pmos could not pair them.
     - major
     - A column may leave one band empty, and that band's diffusion breaks there. A series net that would cross the gap stops the build.
     - ``tests/test_columns.py::test_a_band_left_empty_breaks_its_diffusion_only`` and ``test_a_series_net_across_an_empty_band_fails``.
     - Covered.
   * - E3
     - Magic reads two Via2 cuts of one net a track apart as one via and writes Metal3 over the space between them into the LEF. signoff's lef check then found SA, RESET_BA and RESET_BB off their nets' Metal3.
     - major
     - The router draws Metal2 and Metal3 over the space between such a pair on the nets of edge pins, or routes the net again elsewhere. Inner nets are not written into the LEF and are left as they are.
     - signoff's lef check, and ``tests/test_columns.py::test_sr_latch_pin_nets_cover_the_space_between_close_via2s``.
     - Covered.
   * - E4
     - KLayout's LVS matches the inner nodes of identical parallel stacks with a warning, and the node spacing check refused any match short of a clean one.
     - major
     - The check accepts a match with a warning, because the pairs come from the schematic's structure and every pairing that the comparison accepts gives the same least distance. A mismatch still fails.
     - ``tests/test_node_spacing.py::test_parallel_stacks_matched_with_a_warning_are_measured``, and the mismatch and failed-run tests before it.
     - Covered.
   * - E5
     - With three reset stacks per node the reset is slow at ss -40 C, 900 ps on the nominal extracted netlist, and over 30 mismatch samples a reset of 1000 ps failed in 8.
     - major
     - The stated set and reset pulse is 2 ns, which no sample failed, held by a spec row over the same 30 samples. A fourth reset stack per node would shorten the reset but did not fit, as the SR latch's reference page describes.
     - ``dice_srlatch_write`` at every combination and ``dice_srlatch_write_mismatch``.
     - Covered for 2 ns. A shorter pulse needs a fourth stack and a wider cell.
   * - E6
     - While SA and SB are both high, a disagreeing reset pair opens the set stack of one node only, X1 with RESET_BB low or X3 with RESET_BA low. A held disagreement then forces a single node, the form that case C3 found unsafe.
     - minor
     - None in the cell. The state lies outside the legal inputs, where the pins of a pair switch together. A transient on one reset pin during a set lasts as long as a strike and the DICE storage restores the node, as the strike benches show for a struck storage node.
     - Not simulated. The hold bench asserts single pins only with the other pair idle.
     - Open, named in the SR latch's reference page as outside the legal inputs.
   * - E7
     - At the kit's skewed corner fs, at 1.08 V and -40 C, the ratioed reset leaves some mismatch samples set.
     - major
     - None. The circuit is kept.
     - No bench of the project runs fs.
     - Open, stated on the reference page.

Review of the doubled gate pins
-------------------------------

Case S1 led the plan to double the DICE latch's gate pin, to move the clock cells' gating onto a same-value pair
and to add a second clock spine, and the changed parts had a review of their own. It simulated them on the
extracted single-GATE latch, rewired in ngspice with the added devices and without their wiring capacitance, with
the kit's models at ss -40, 125 and 150 C and tt 27 C. Case G4 was argued from the circuit and not simulated. The
ids G1 to G5 are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - G1
     - Gating the clock on X0 and X2 in a plain AND lets one storage strike cut or split GCLK while the cell is enabled. The standard strike on X0 0.3 ns after the CLK rise cut a 2.5 ns pulse to 280 ps at tt 27 C and 220 ps at ss 125 C, and one on X1 with CLK stopped high at ss 125 C added a whole GCLK edge. Gating on Q keeps the pulse but passes a 3 ns pulse while disabled, case L2.
     - major
     - The gating gate of the gated clock and of each mux path is a clocked C-element on X0 and X2. Its pull-down is CLK, X0 and X2 in series, and its pull-up a pmos on CLK in parallel with a series pmos pair on X0 and X2.
     - ``lgcp_strike`` and ``ckmux_strike``, which judge GCLK over four cycles after each storage strike, at both clock levels.
     - Waits for the gated clock and the clock mux.
   * - G2
     - The NAND form needed 500 ps at ss 125 C, over the 450 ps bound of the doubled-gate issue. The pull-down-only form with one stack never wrote, since GATE_A alone pulled the node only to 0.83 V.
     - major
     - The form is chosen by area, with the write bound held at ss -40, 125 and 150 C.
     - The write bench at eight combinations, and the trial table on the latch's reference page, section The other form.
     - Open for the bound. The NAND form was drawn as the smaller. On the extracted latch its least pulse with the pins together is 525 ps at ss -40 C, 550 ps at ss 125 C and 575 ps at ss 150 C, over the bound, and the pending list holds it as ``plan:speed:dice_latch_write``.
   * - G3
     - ``legal`` switches both gate pins together, so every characterised pulse width assumes no skew. Two 500 ps pulses 50 ps apart did not write the NAND form at ss 125 C, which needed 525 ps with GATE_B 50 ps early and more at 100 ps.
     - major
     - A stated skew of up to 50 ps in either order. The write bench and the minimum pulse width run at that skew, and the block holds its two clock trees to it.
     - The write bench with GATE_B 50 ps early and late, and the minimum pulse width in the Liberty taken at that skew.
     - Covered. The write bench runs GATE_B together with GATE_A, 50 ps early and 50 ps late, and passes with the stated pulse of 600 ps at all eight combinations. The characteriser takes the minimum pulse width of GATE_A and GATE_B as the greatest over the pins together and GATE_B 50 ps late and early (Characterisation document).
   * - G4
     - The clock mux's single RESET_B clears a same-value pair in every latch, so a struck RESET_B driver, 1.4 to 1.9 ns past VDD/2, clears both chains and GCLK loses two to three pulses at 400 MHz.
     - major
     - The mux reset is doubled, RESET_BA on the row 0 nodes and RESET_BB on the row 1 nodes, with ``legal`` pairing them.
     - The mux strike bench with the reset drivers struck.
     - Waits for the clock mux.
   * - G5
     - A second spine at x = W - 0.72 lands on the single-GATE latch's Metal3 tracks, which end at x = 8.905 and 9.46 um at five heights, with a vertical piece at 8.66 to 8.86 um.
     - minor
     - Inner Metal3 tracks keep the spine columns free.
     - signoff's lvs and drc on the redrawn latch, and ``tests/test_columns.py::test_latch_routes_are_spaced_and_complete``.
     - Covered. The redraw keeps every net but GATE_B's Metal3 left of x = 10.01 on the 11.04 um cell.

Review of the doubled-gate redraw
---------------------------------

Redrawing the DICE latch with doubled gate pins on two clock spines extended the router and the hold bench, so
that work had the same review. The cases below were found by the kit's DRC, by the router, by signoff's lef check,
by the hold bench and by the node spacing check while the cell was drawn. The ids F1 to F6 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - F1
     - The router's notch fill joins two wires of one net on lanes half a lane (0.205 um) apart into Metal2 0.405 um wide. With another net's wire 0.21 um beside it for 3.1 um, the kit's DRC rule M2.e failed, which asks for 0.24 um beside metal at least 0.39 um wide over a run of more than 1.0 um.
     - major
     - After routing, a net whose wires form such wide metal beside other metal is routed again with that place penalised, up to the rip-up limit (``Router.wide_clash``).
     - signoff's drc on the latch, and ``tests/test_columns.py::test_wide_metal_keeps_mn_e_beside_a_long_run`` and ``test_wires_of_one_net_narrower_than_mn_e_w_are_not_wide``.
     - Covered.
   * - F2
     - A notch fill 0.155 um tall, grown about its middle to one wire width, rounded both ends to the nearest 5 nm grid point and came out 0.195 um, under M2.a.
     - minor
     - The ends round outwards.
     - signoff's drc, and ``tests/test_columns.py::test_notch_fill_is_at_least_one_wire_wide``.
     - Covered.
   * - F3
     - With a spine at each edge, every data pin lies outside the spine of another net, and a Metal3 track cannot cross a spine.
     - major
     - Such a pin's Metal1 runs under the spine to a Via1 on the first lane inside the spine's column, at x = 1.175 for D and x = 9.785 for Q. The bands facing the Metal1 keep M1.b from it.
     - signoff's lvs and lef, and ``tests/test_columns.py::test_edge_pin_outside_another_nets_spine_reaches_inside_on_metal1`` and ``test_second_spine_keeps_other_metal3_left_of_its_column``.
     - Covered.
   * - F4
     - The router's fill for Magic's merged Via2 pairs, case E3, ran only for nets with an edge pin that the router sees. D, reached through its Metal1, was left out, and signoff's lef check found D off its net's Metal3.
     - major
     - Nets whose edge pin is reached on Metal1 get the same fill.
     - signoff's lef check.
     - Covered.
   * - F5
     - While one gate pin alone is high with D opposite the stored value, one storage node stands 23 to 28 % of VDD off its rail. The judge of the SR latch's hold bench, every node within 10 % of VDD, failed a latch that keeps its value.
     - major
     - The hold bench allows exactly the node that D opposes through the high pin to stand off its rail, on its own side of VDD/2, and judges every node once the pin has fallen. A copy in which GATE_A also clocks X2's driver fails it.
     - ``dice_latch_hold``, and ``tests/test_dice_latch_hold.py``.
     - Covered.
   * - F6
     - The node spacing check now measures adjacent pairs, the p+ of a node's driving set against the n+ of its neighbours' sets. In the redrawn latch the p+ of the GATE_BB NAND, at the right end of row 0, lies 1.987 um from X3's n+ beside it, and in the SR latch X0's p+ lies 1.893 um from X1's n+, both under the 2.0 um rule.
     - major
     - None yet. An empty slot between X3's storage pair and the NAND would move the NAND 0.51 um further off, but row 0 then does not fit in 23 sites. The SR latch was drawn before the check measured adjacent pairs.
     - The signoff rows ``node_spacing_latch_adjacent`` and ``node_spacing_srlatch_adjacent``.
     - Open, on the pending list with both figures.

Review of the Liberty as timing flows read it
---------------------------------------------

The Liberty of both DICE cells agreed with separate simulations at every point tried, but read as OpenSTA, Yosys
and a power tool read it, five items would let static timing pass circuits that fail or count power short, and
the characteriser's capacitance and energy differed from the kit's. The repair of the characteriser had the same
review. The ids T1 to T8 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - T1
     - ``min_pulse_width_high`` of the DICE latch's gate pins was one number, 0.3375 ns at tt, found at the fastest
       gate slew. With both pins at 1.263 ns slew, pulses of 0.3375 and 0.5 ns did not write the latch and 1.5 ns
       did.
     - major
     - A ``min_pulse_width`` table on every gate, set and reset pin, indexed by the pin's own slew, with the pins of
       a pair together and the 50 ps skew. The Verilog ``$width`` takes the greatest value of the table.
     - ``tests/test_liberty_arcs.py::test_pulse_width_at_the_slowest_slew_writes_just_above_and_not_just_below``,
       ``tests/test_specify.py``.
     - Covered.
   * - T2
     - RESET_BA and RESET_BB rising together while SA and SB are high raise Q, 0.763 ns at tt. The library had
       only the clear arc, the specify block no such path, and nothing checked the release against the set pins.
     - major
     - A preset arc of each reset pin with ``when : "SA&SB"``, recovery and removal of the reset pins against each
       set pin's falling edge, and the same paths and ``$recrem`` in the specify block. OpenSTA times preset and
       clear arcs only with ``sta_preset_clear_arcs_enabled`` set, as for the kit's sg13g2_dllrq_1.
     - ``tests/test_liberty_arcs.py::test_release_arc_delay_matches_a_separate_deck``,
       ``test_recovery_passes_at_the_table_value_and_fails_a_resolution_short`` and
       ``test_removal_passes_at_the_table_value_and_fails_a_resolution_short``,
       ``tests/test_sta_limits.py::test_path_through_the_reset_release_is_timed``, ``tests/test_specify.py``.
       signoff's arcs check notes that it cannot show recovery and removal with its input sequences.
     - Covered.
   * - T3
     - Q's ``max_capacitance`` was 0.3 pF, the kit's figure, where Q's slew is 3.03 ns at tt and 4.73 ns at ss,
       above the library's max_transition of 2.5074 ns. OpenSTA reported a max slew violation on a latch loaded
       with its own max_capacitance.
     - major
     - The characteriser finds each output's max_capacitance as the largest load at which its slew at ss stays
       within max_transition and writes it into both libraries.
     - ``tests/test_sta_limits.py``, ``tests/test_liberty_arcs.py::test_output_slew_at_the_output_limit_is_max_transition``.
     - Covered. The limit is about half the kit's 0.3 pF, and the plan sizes the output inverter with the write drivers.
   * - T4
     - GATE_A and GATE_B had no ``clock : true``, which sg13g2_dlhq_1's GATE has.
     - minor
     - ``clock : true`` on the gate pins, from the cell description.
     - ``tests/test_liberty_arcs.py::test_gate_pins_are_clock_pins_and_the_output_limit_is_the_same_in_both_libraries``.
     - Covered.
   * - T5
     - Gate-pin edges that leave Q unchanged, and D while the latch holds, had no internal power, so clock power
       was under-counted.
     - major
     - Internal power by slew on every pin or pair whose edges leave the output as it is, with a ``when`` for each
       state and one group without, and the same held energy taken off the arcs' energy.
     - ``tests/test_liberty_arcs.py::test_gate_pin_energy_matches_the_integrated_supply_charges``.
     - Covered.
   * - T6
     - Run on the kit's netlist, the characteriser gave 22 to 26 % more pin capacitance and 25 to 40 % more
       energy than the kit's Liberty.
     - minor
     - Capacitance counted between the input's 20 and 80 % crossings, energy by the mean of both rails' charges
       less the held energy, as the kit counts them (Characterisation document, section Capacitance and energy
       against the kit).
     - ``benches/kit_conventions.py`` at tt and ss, ``tests/test_kit_conventions.py``,
       ``tests/test_characterise.py::test_energy_of_both_edges_matches_the_integrated_rail_charges``.
     - Covered in part. The kit's output energies of sg13g2_dllrq_1, its falling clock-pin capacitance and energy
       and sg13g2_nand2_1's B input are not reproduced by any definition tried.
   * - T7
     - The constraint and pulse searches scanned 10 to 13 values and bisected five times at every point, 761
       transients per corner for the DICE latch, so the planned cells could not fit 1,500.
     - major
     - The first point of a table scans once, every other point starts from a seed carried on from its neighbours,
       and each closes to 1 ps or 5 % in at most six steps. One transient runs every trial of a grid point in
       turn. Each cell has its share, and ``make lib`` stops a cell over it.
     - ``tests/test_characterise_search.py``, and the counts of ``make lib`` in the Characterisation document.
     - Covered.
   * - T8
     - Chained decks of the DICE SR latch at ss stopped in ngspice on a timestep too small at the start of a ramp,
       with the node named as a reset pin's source, in five decks.
     - minor
     - chgtol 1e-16 in the decks' options, with which all five ran. A deck that still stops so runs once more with
       a 5 ps longest step, its transients counted again.
     - ``make lib`` at tt and ss.
     - Covered.

Review of the write drivers and the node spacing by strike direction
--------------------------------------------------------------------

The DICE latch with doubled gate pins held every strike tried but wrote slowly, and a strike probe on it flipped
it through pairs that the node spacing check did not measure. The write drivers were doubled, the check was
changed to measure each net by the diffusion whose strike writes its node, and the latch was redrawn. The redraw
and the changed check had the same review. The ids W1 to W8 are this table's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state now
   * - W1
     - The write is ratioed, and each write driver, two series 0.30 um nmos, pulled its node down against a ring
       pmos of 0.44 um. The least write pulse on the extracted 23-site latch was 525 to 575 ps at ss, against the
       121 ps of sg13g2_dlhq_1's minimum GATE pulse at ss 125 C.
     - major
     - A second clocked inverter in parallel on each storage node, with its own series nodes. The ring keeps its
       strength, so the pair charges do not fall.
     - The locked row ``dice_latch_write_fast`` (400 ps at ss -40, 27, 125 and 150 C with the 50 ps skew) in
       signoff's spec check, ``make sizing``, and ``make study`` for the pair charges.
     - Open in part. The least pulse on the extracted netlist with all three skews is 425 ps at ss -40 and 27 C
       and 400 ps at 125 and 150 C, and the pending list holds the row with these figures.
   * - W2
     - With both nmos halves of each node doubled, one gate pin high with D opposite pulled the opposed node to
       0.33 V at ss 150 C and 0.37 V at tt 125 C, past VDD/2, on a 34-site layout that wrote 400 ps pulses at
       every ss temperature. A strike on a neighbour at that moment meets a ring already half written.
     - major
     - The second driver's nmos stack holds a third device on the other gate pin, so one pin opens only the first
       driver. The opposed node then stays at 0.83 V or more. The hold bench is not eased.
     - signoff's ``dice_latch_hold`` row at tt and ss, 125 and 150 C, and the fault ``latch_single_gate_write.patch``.
     - Covered. It costs one 25 ps step of write pulse at ss -40 and 27 C (W1).
   * - W3
     - The node spacing check measured every net of the low node's driving set by its p+ and every net of the high
       node's by its n+. A clock phase pulled down opens the pmos halves of its drivers, so GATE_BB's n+ against
       X3's n+ (1.655 um) and GATE_BA's n+ against X1's n+ (1.960 um) went unmeasured on the 23-site latch, and a
       strike probe flipped that latch through the first at 160 fC per net at tt 27 C and 99.5 fC at ss 125 C.
     - major
     - Each net is measured by the diffusion whose strike pushes it in the direction that writes its node, at
       each stored value (Single-event study, section Distances).
     - ``tests/test_node_spacing.py::test_landed_latch_shows_the_clock_phase_pairs`` on the 23-site latch kept in
       ``tests/cases/landed_latch/``, ``test_write_kinds_follow_the_direction_that_writes`` and
       ``test_probes_measure_the_clock_phase_by_its_n_plus``.
     - Covered.
   * - W4
     - By the same rule, the data complements of the 23-site latch lay under 2.0 um from the neighbouring nodes'
       drivers across the VDD rail, DB2's p+ 1.341 um from X3's and DB0's p+ 1.564 um from W1P's, which no
       review had named.
     - major
     - The latch is redrawn with empty slots between its blocks so that every derived pair keeps 2.0 um.
     - signoff's ``node_spacing_latch`` and ``node_spacing_latch_adjacent`` rows, and the fault
       ``node_pair_closer.patch``.
     - Covered. The least pairs are 2.019 um (X1 and X3 in p+) and 2.073 um (W3P and DB2 in p+).
   * - W5
     - The second drivers and the empty slots make the latch 35 sites, 4.1 times sg13g2_dlhq_1, where the plan
       aims at 1.5 times.
     - major
     - None in this redraw. Of the arrangements tried on the generator's placement, only the one drawn and one a
       site wider kept the rule, and the search scripts are not in the project (reference page, section Width).
     - The pending row ``plan:area:dice_latch``.
     - Open.
   * - W6
     - The first form also measured kinds whose strike cannot write, such as both nets of every same-value pair
       in n+ and in p+ whatever they drove, and GATE_BB's p+, which only closes the pmos it drives.
     - minor
     - Those kinds are no longer measured. GATE_BB's p+ still lies 2.628 um from X3's n+ in the redrawn latch.
     - ``tests/test_node_spacing.py::test_probes_measure_the_clock_phase_by_its_n_plus``.
     - Covered.
   * - W7
     - The second drivers put more gates on D, which loads its driver many times as much as sg13g2_dlhq_1's D.
     - minor
     - An input stage whose two outputs take D's place on the drivers would leave D one inverter's gates. It is
       weighed in ``make sizing`` and not drawn, because its nets would enter every storage node's driving set
       and have to stand 2.0 um from every other set.
     - ``make sizing`` and the Liberty's capacitance of D (reference page, section Comparison with the kit).
     - Open by choice, stated on the reference page.
   * - W8
     - Q's max_capacitance must reach 0.15 pF at ss for the library to be usable with long routes.
     - minor
     - The output inverter keeps one finger, which gives Q's max_capacitance 0.157 pF at ss. Two fingers are
       weighed in ``make sizing``.
     - ``tests/test_sta_limits.py`` and the Liberty from ``make lib``.
     - Covered.
