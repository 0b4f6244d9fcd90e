Single-event study
==================

This page describes how ogslice strikes its cells and what the strikes showed. The method follows the ogslice
architecture, section Single-event study, and the injected current is equation (2) of Radiation-Hardened VLSI SoC
and RAM: Design Features for Bulk Silicon CMOS Technologies.

Injector
--------

A strike is the double-exponential current

I(t) = I0 (exp(-t / tau_f) - exp(-t / tau_r)), with alpha = tau_r / tau_f and Q = I0 (tau_f - tau_r).

Its peak is I0 (alpha^(alpha / (1 - alpha)) - alpha^(1 / (1 - alpha))) at
t = tau_r tau_f ln(tau_f / tau_r) / (tau_f - tau_r). ``ogslice/see/injector.py`` computes both and writes the
ngspice source ``EXP(0 I0 td tau_r td tau_f)``. The source lies between the struck net and the bulk of the
junction that collects the charge. A net that is high is struck toward VSS, as an n+ drain in the substrate
collects. A net that is low is struck toward VDD, as a p+ drain in NWell collects.

``tests/test_injector.py`` checks the closed-form peak against the sampled current, 0.70 I0 at alpha = 0.1 and
0.54 I0 at alpha = 0.2 within 1 %. It runs the source into a resistor in ngspice and compares the peak and the
integrated charge with the closed forms within 1 %, and checks both polarities. It refuses tau_r >= tau_f, a
negative or zero I0 and a missing ngspice.

The standard strike is I0 = 2.0 mA, tau_r = 100 ps and tau_f = 600 ps, which carries 1.0 pC. It is the pulse of
Fig. 10 of the reference paper.

Strike benches
--------------

The benches run on the netlist that ``signoff extract`` writes, as signoff ``[[bench]]`` entries. The DICE
latch's use ``benches/dice_latch_strike.py`` and the DICE SR latch's ``benches/dice_srlatch_strike.py``, both
with the bench code in ``ogslice/see/strikes.py``.

.. list-table::
   :header-rows: 1

   * - bench
     - nets struck
     - corners
     - figures
   * - ``dice_latch_strike``
     - the storage nodes X0 to X3
     - tt and ss, each at -40, 27, 125 and 150 C
     - ``upsets``, ``q_glitch_ps``, ``strikes``, ``ngspice_runs``
   * - ``dice_latch_strike_all``
     - every net of the extracted cell but VDD and VSS, 25 nets
     - tt at 27 C and ss at 125 C
     - the same
   * - ``dice_srlatch_strike``
     - the storage nodes X0 to X3
     - tt and ss, each at -40, 27, 125 and 150 C
     - the same
   * - ``dice_srlatch_strike_all``
     - every net of the extracted cell but VDD and VSS, 30 nets
     - tt at 27 C and ss at 125 C
     - the same

Holding states
~~~~~~~~~~~~~~

The latch holds each stored value with GATE_A and GATE_B both low, once with D equal to the value and once with D
opposite it, which gives four holding states. D, GATE_A and GATE_B each come from an inverter with the device
sizes of sg13g2_inv_1, so a strike on one of these nets meets a real driver and not an ideal source, which would
absorb it. The SR latch holds each
stored value with SA and SB low and RESET_BA and RESET_BB high, two holding states, each pin driven by such an
inverter. Q drives 5 fF. The
storage nodes start from ``.ic`` values, which hold only for the operating point.

Strikes
~~~~~~~

A first run of 1 ns without strikes reads the level of every net in each holding state. Each net is then struck
in the polarity that pulls it away from that level. All strikes of one holding state follow each other on one
instance in one transient, the first at 1 ns and the next ones 8 ns apart, so each lands at least 1 ns after the
last input edge and after the previous strike has settled. When a strike leaves the cell not held, the strikes
after it start again in a new run from the held state, so no strike lands on a disturbed cell. Each run uses
one ngspice thread, its own folder under the bench's run folder, reltol = 1e-4 and a 10 ps step.

Judging
~~~~~~~

Every storage node and Q is judged from 6 ns (10 tau_f) to 7.5 ns after its strike starts, when the injector
carries under 0.1 uA. A node is held when every sample lies within 10 % of VDD of its rail, flipped when every
sample lies within 10 % of VDD of the other rail, and unsettled otherwise. A strike upsets the cell when any node
is flipped or unsettled, so a run that does not settle never passes. Before the first strike each run checks that
the cell holds its state from 0.5 to 1 ns, and stops with an error when it does not.

``q_glitch_ps`` is the widest time that Q spends past VDD/2 on the wrong side after a strike that the cell held,
with the crossings interpolated linearly. A strike that upsets the cell leaves Q wrong for good, and is counted
in ``upsets``, not here. For every upset the log names the struck net, the holding state, the time the struck
net spent past VDD/2 and the nodes that were off their rail.

Results
-------

The DICE latch's figures below are from ``signoff run signoff/ogslice.toml`` on the commit that gave the latch
its second write drivers, as its report and the benches' logs under ``build/signoff/ogslice/spec/`` give them.

.. list-table:: dice_latch_strike, 16 strikes at each combination
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
     - 150 C
   * - tt, 1.20 V, upsets
     - 0
     - 0
     - 0
     - 0
   * - ss, 1.08 V, upsets
     - 0
     - 0
     - 0
     - 0

The C-element keeps QB while X0 and X2 disagree, which keeps a strike that disturbs only one of them from Q.

.. list-table:: dice_latch_strike_all, 148 strikes and 8 ngspice runs at each corner
   :header-rows: 1

   * - corner
     - upsets
     - q_glitch_ps
   * - tt, 1.20 V, 27 C
     - 0
     - 2847.9
   * - ss, 1.08 V, 125 C
     - 0
     - 3420.8

Every net held at both corners, the outputs of the inverters that drive D, GATE_A and GATE_B among them. The
single-GATE latch before it took D when the driver of GATE was struck, case S1 of the Design review, and the
doubled gate pins removed those upsets. The widest Q glitch at both corners comes from a strike on QB while the
latch holds 0 with D high, because QB has one driver.

The SR latch's figures are from ``signoff run signoff/ogslice.toml`` of 2026-12-20 on the commit that added the
SR latch. ``dice_srlatch_strike`` made 8 strikes in 4 ngspice runs at each of its 8 combinations and counted no
upset and no Q glitch at any. ``dice_srlatch_strike_all`` made 60 strikes in 4 runs at each corner.

.. list-table:: dice_srlatch_strike_all
   :header-rows: 1

   * - corner
     - upsets
     - q_glitch_ps
   * - tt, 1.20 V, 27 C
     - 0
     - 2970
   * - ss, 1.08 V, 125 C
     - 0
     - 3601

A strike on the driver of one control pin opens no set or reset stack, since each stack holds both pins of a
pair, so the SR latch never had a counterpart of case S1. The widest Q glitch comes from a strike on QB, as in the
DICE latch.

One gate pin held high
~~~~~~~~~~~~~~~~~~~~~~

A strike on one gate pin's driver holds that pin alone high for a short time. The hold bench
``dice_latch_hold`` (``benches/dice_latch_hold.py``) holds the same state for 100 us. GATE_A alone or GATE_B
alone is high with D opposite the stored value, for both stored values, at tt and ss, each at 125 and 150 C. In
the signoff run above it counted no failure.

While one pin alone is high, its nmos write half pulls on the one node that D opposes, and that node stands off its
rail by design, as the latch's reference page gives in section Results. The bench therefore allows that node, and
only that node, to stand off its rail while the pin is high, on its own side of VDD/2. Once the pin has fallen it
judges every storage node and Q against 10 % of VDD. ``tests/test_dice_latch_hold.py`` runs the bench on a copy
of the schematic in which GATE_A also clocks X2's driver, which pulls X0 and X2 off their rails together and fails.
The fault ``tests/faults/latch_single_gate_write.patch`` makes the same change in the schematic and the layout,
where the patched latch routes only one site wider, and in signoff's faults check the row ``dice_latch_hold``
caught it, with X0 and X2 both at 0.83 V at ss and 0.89 V at tt.

Early read
~~~~~~~~~~

Review findings O3 and B5 found that reading 2 ns after the strike counts upsets in a latch that recovers.
``tests/test_strikes.py`` strikes X0 of the extracted latch at ss 125 C while it holds 1, once judged from 2 ns
and once from 6 ns. Judged from 2 ns the strike reads unsettled, with X0 still off its rail. Judged from 6 ns it
reads held.

Fault
~~~~~

``tests/faults/dice_wire_cut_both.patch`` cuts the wire from X3 to the gate of the pmos that pulls X0 up, in the
schematic and in the layout, and ties that gate to X1. LVS still matches and the stored values are the same, but
X0 becomes a plain inverter of X1. In signoff's faults check the row ``dice_latch_strike`` counted 4 to 6 upsets
at each combination.

Q glitch against a second measure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_strikes.py`` strikes QB of the extracted latch at ss 125 C while it holds 1 with D high, and compares
the bench's Q glitch and the struck net's excursion with ngspice's own ``meas`` of the time between the two
crossings of VDD/2 in the same run, within 2 %.

Node spacing
------------

Two nets with diffusion whose joint disturbance writes the cell form a sensitive pair. One ion can disturb both
when their diffusions lie close, so the project's rule holds the two nets of every sensitive pair at least
2.0 um apart. ``ogslice/checks/node_spacing.py`` derives the pairs from the cell's schematic and measures them
in its layout.

Pairs
~~~~~

The storage nodes are found as the DICE ring, the nets that are pulled up to VDD by a pmos and down to VSS by an
nmos, each gated by another net of the ring. A node and the node two steps on around the ring hold the same
value, which gives the same-value pairs (X0, X2) and (X1, X3).

The driving set of a storage node holds the node and every net with diffusion that can pull it when struck. From
each device on the node that the ring does not gate, the check follows the series stack to the supplies and takes
the series nodes, and the gate nets of that stack that have diffusion in the cell. The ring's own pull-up and
pull-down devices are the storage itself and are left out. Every net of one driving set paired with every net of
the other gives the sensitive pairs of a same-value pair.

Neighbouring nodes of the ring hold opposite values. A strike that pulls the low node up through its p+ diffusion,
together with one that pulls the high node down through its n+ diffusion, flips the ring with less charge than a
same-value pair needs. The strike probe of the ogslice architecture, section Node spacing, flipped the extracted
single-GATE latch of 20 sites with 34 fC on each node of an adjacent pair at tt 27 C and 20 fC at ss 125 C,
against 73 fC and 48 fC for a same-value pair. The check therefore also pairs every net of the low node's driving
set with every net of the high node's, for each neighbouring pair and both stored values, and calls these the
adjacent pairs. The check prints both kinds of pair with their distances, and the DICE latch's reference page
lists them.

Distances
~~~~~~~~~

The check runs the kit's KLayout LVS on the cell's GDS against its CDL view, the form of the schematic that the
kit's deck reads, and fails unless the netlists match. It reads the LVS database with ``klayout.db``, names each
layout net by the schematic net that the cross-reference pairs with it, and takes the source and drain shapes of
every MOS terminal on the net, n+ for sg13_lv_nmos and p+ for sg13_lv_pmos. A strike on n+ pulls its net down
and one on p+ pulls it up, so each net of a driving set is measured by the diffusion whose strike pushes it in the
direction that writes its node, at each stored value. The node itself writes through its n+ while it is high and
its p+ while it is low. A series node writes through its own diffusion, a pull-down stack's while its node is
high and a pull-up stack's while it is low. A net on the gates of a stack writes when it opens the stack, through
its p+ for an nmos stack, which writes a high node, and through its n+ for a pmos stack, which writes a low node.
A net's own level does not decide its kind. For a same-value pair both nodes take the same stored value, and for
an adjacent pair the low node's set is taken low and the high node's high. For each pair and each pair of kinds
so found that both nets have, the check measures the least edge-to-edge distance and, for two kinds, names the
guard bars that lie between them. A pair with no such kinds, such as (W0N, W2P), is listed as not measured. The figures are the least distance over the
sensitive pairs, printed as ``CELL = um``, and over the adjacent pairs, printed as ``CELL_adjacent = um``, and the
log names the pair of each.

The check fails with a message on a schematic without a DICE ring of four nodes, a device that is not a MOS, a
failed or mismatched kit LVS run, a report without a cross-reference, a net that the cross-reference lacks and a
net without source or drain diffusion.

Results
~~~~~~~

.. list-table:: sensitive pairs
   :header-rows: 1

   * - layout
     - pairs
     - least distance
     - pair
   * - ``ogslice_dice_latch_1``
     - 112, 81 measures
     - 2.019 um in p+
     - X1, X3
   * - ``ogslice_dice_srlatch_1``
     - 101, 65 of them measured
     - 2.172 um in p+
     - X1, X3
   * - test structure ``tests/cases/spacing_pair.py``
     - 2
     - 2.019 um in p+
     - X0, X2

.. list-table:: adjacent pairs
   :header-rows: 1

   * - layout
     - least distance
     - pair
   * - ``ogslice_dice_latch_1``
     - 2.073 um
     - W3P (p+), DB2 (p+)
   * - ``ogslice_dice_srlatch_1``
     - 1.893 um
     - X0 (p+), X1 (n+)
   * - test structure ``tests/cases/spacing_pair.py``
     - 2.327 um
     - X0 (n+), X1 (p+)
   * - the 23-site DICE latch, ``tests/cases/landed_latch/``
     - 1.341 um
     - DB2 (p+), X3 (p+)

The two latches' figures are those of the signoff benches ``node_spacing`` and ``node_spacing_srlatch`` in
``signoff run signoff/ogslice.toml`` on the commit that doubled the DICE latch's write drivers, the test
structure's those of ``make spacing-case``, and the 23-site latch's those of ``tests/test_node_spacing.py``,
which builds that layout from its case. The DICE latch has 442 adjacent pairs, and its least lies across the VDD
rail. On the 23-site latch the check also reports GATE_BB against X3 in n+ at 1.655 um and GATE_BA against X1 in
n+ at 1.960 um, the pairs that a strike probe flipped at 160 fC per net at tt 27 C and 99.5 fC at ss 125 C (ogslice
architecture, section Node spacing) and that the first form of the check, which measured the low node's set by
its p+ and the high node's by its n+, did not measure.

The rows ``node_spacing_latch``, ``node_spacing_latch_adjacent``, ``node_spacing_srlatch`` and
``node_spacing_srlatch_adjacent`` of the signoff configuration hold each figure to 2.0 um. The DICE latch keeps
the rule for both kinds of pair. The SR latch keeps it for its sensitive pairs and falls under it for an adjacent
pair, which the pending list holds as a listed miss. The SR latch was drawn before the check measured adjacent
pairs. The first drawing
of the DICE latch, one device per column without shared diffusion, gave 1.300 um for its sensitive pairs, for DB0
and DB2 across the VDD rail.

The test structure is the four storage nodes of a DICE cell without drivers, drawn by the column generator with
X0 and X2 two empty slots apart, as are X1 and X3, which puts the pair just past the rule.
``tests/test_node_spacing.py`` compares its (X0, X2) distance with the distance computed from the generator's
gate positions, its diffusion ends and the template's PMOS band, within 1 nm. The fault
``tests/faults/node_pair_closer.patch`` draws the latch without the two empty slots of row 0, which brings X1 and
X3 to 1.488 um in p+, and in signoff's faults check the row ``node_spacing_latch`` failed on it.

Critical charge
---------------

The critical charge of a net is the least charge of the standard pulse shape that upsets the cell when the net is
struck alone. The critical charge of a pair is the least charge that upsets it when both nets are struck at the
same time, each with that charge. Both are found on the extracted netlist by ``ogslice/see/qcrit.py``.

.. list-table::
   :header-rows: 1

   * - bench
     - what is struck
     - where it runs
     - figures
   * - ``qcrit_latch``, ``qcrit_srlatch``
     - every net with diffusion, alone
     - CI, as signoff benches at tt 27 and 125 C
     - ``upsets``, ``least_fc`` when a net upsets, ``strikes``, ``ngspice_runs``
   * - ``qcrit_pairs`` (``python -m ogslice.see.qcrit --pairs``)
     - both nets of every derived pair together
     - ``make study`` only, with ``qcrit`` on every net, at tt and ss, each at -40, 27, 125 and 150 C
     - the tables under Results below

``qcrit_pairs`` runs in ``make study`` only, because it takes about 8 times the strikes of the single nets. The
spec rows ``qcrit_latch`` and ``qcrit_srlatch`` name the tt corner only and give that reason. Each counts the
cases of net and holding state that upset at 1 pC or less, and holds the count to 0.

Nets and pairs
~~~~~~~~~~~~~~

The nets are those of the extracted cell that are a source or drain of a MOS device, less VDD and VSS. That gives
34 nets for the DICE latch and 26 for the SR latch. The pins D, GATE_A, GATE_B, SA, SB, RESET_BA and RESET_BB reach
only gates inside the cell, so the strike benches above cover them through their drivers. Magic names a net that
carries no label after a point on it. The bench therefore runs the kit's LVS of the cell against its CDL view,
takes the source and drain shapes of each schematic net from the cross-reference, and gives each such net the name
of the one schematic net whose diffusion holds its point. The 18 series nodes of the SR latch's set and reset
stacks are named that way. A net that matches no schematic net, or more than one, stops the bench.

The pairs are those that the node spacing check derives from the schematic, its sensitive pairs and its adjacent
pairs, each pair once. The DICE latch has 306 and the SR latch 141.

Each net and each pair is struck in every holding state of the strike benches, four for the DICE latch and two for
the SR latch. A no-strike run reads the level of every net, and each net is struck in the polarity that pulls it
away from its level, so both nets of a pair are struck in the polarity that their stored values make harmful.

Search
~~~~~~

The strike has the standard shape, tau_r = 100 ps and tau_f = 600 ps, with I0 = Q / (tau_f - tau_r). It starts
1 ns into the run, and the cell is judged from 6 ns to 7.5 ns after it as in the strike benches. A node that has not
settled counts as an upset.

The first run strikes with 1 pC. A case that holds is reported as "no upset up to 1 pC" and takes no other run. A
case that upsets is bisected on a log scale between 7.8 fC (1 pC / 128) and 1 pC in 8 steps, which closes the bracket
to a ratio of 1.019, inside 2 % of the charge. The reported value is the least charge that upset. A search in which
every step upset never brackets the charge, and stops the bench with an error rather than report the lowest charge
tried. The search assumes that a case which upsets at one charge also upsets at every greater one.

The cases of one bisection step share decks, eight instances of the cell to a deck. Each instance has its own input
drivers, load and strike sources, so the instances do not interact. Every deck runs on one ngspice thread. A bench
prints its strikes and ngspice runs and stops when the next step would take it over its count, which is 200 strikes
for ``qcrit_latch``, 120 for ``qcrit_srlatch``, and in ``make study`` 400 for a search over the nets and 5,000 for a
search over the pairs.

The paper's estimates
~~~~~~~~~~~~~~~~~~~~~

Equation (3) of the reference paper estimates the critical charge as C U plus the holding current times the
switching time. The study prints the first term beside each simulated value, and compares it only. It never uses
it as a pass mark. The second term is not estimated.

* C extracted is the sum of the capacitors on the net in the extracted netlist.
* C devices is the capacitance of the MOS terminals on the net that ngspice reports at the operating point while the
  cell holds a state. Each terminal adds its own diagonal term of the PSP103 model, the intrinsic term with the
  overlap and junction terms, which the model reports apart (``ogslice/see/estimates.py``). The table gives the least
  over the holding states, at tt 27 C.
* U is VDD at tt, 1.2 V.

``make balance`` (``benches/drive_balance.py``) prints the figures of Table 2 of the reference paper for this kit at
tt 27 C. It finds the Wp/Wn at which an inverter's short-circuit currents I_n and I_p match, and reads the ratio
that each DICE cell's storage ring uses from its schematic. For an inverter with the device sizes of sg13g2_inv_1 it
gives I_n and I_p, and the strike that just upsets a cross-coupled pair of two such inverters for each stored value,
found by the same search.

Tests
~~~~~

``tests/test_qcrit.py`` holds the search and the least-value selection to their limits. A case that upsets at
1.01 pC takes one run and reads no upset, one at exactly 1 pC reads 1 pC, and cases at 50 fC, 123 fC and 0.99 pC are
found within 2 % in 9 runs. A case under 7.8 fC never brackets and fails. The least of two unequal values is found
in both orders. An empty list, a result that the search did not ask for, a run past the count, a missing waveform
file and a file with a short, unreadable or wrongly named column fail.

One critical charge is compared with a hand calculation. ``tests/cases/qcrit/capacitor_latch.spice`` is a 200 fF
node that a regenerative source drives to the rail on its side of VDD/2, switched on 4 ns after the strike, when the
strike has delivered all but 0.2 % of its charge. Its critical charge is C VDD/2 = 120 fC. The bench finds 122.0 fC
for the high node struck toward VSS and for the low node struck toward VDD, and the test holds it between 120 fC and
123 fC. A charge off by a factor of 2, a pulse that delivers I0 tau_f, or a swapped polarity, which never upsets,
fails the test.

``tests/test_estimates.py`` compares the device capacitance of a kit inverter's output with an AC run of the same
node at 100 MHz, and ``tests/test_drive_balance.py`` checks the ring ratio read from both cells' schematics.

Results
~~~~~~~

The tables of ``make study`` follow. The spec rows in CI hold the same single-net search at tt 27 and 125 C.
The DICE latch's tables are those of the 23-site latch with one write driver per node, as the commit they name
drew it. ``make study`` has not been run on the 35-site latch: with 306 pairs and four holding states, the first
step of one pair search ran 57 of its 153 decks in 27 minutes while other runs shared the machine, so the whole
study did not fit the time that the redraw had, and the pending list holds it. Its storage-node pairs at tt 27 C
and ss 125 C are on the latch's reference page, from ``make sizing`` on its extracted netlist.

.. include:: tables/critical_charge.rst

No net of either cell upset when struck alone with 1 pC, at any corner or temperature. The least charge comes from
adjacent pairs, a low storage node struck toward VDD together with its high neighbour struck toward VSS. They
upset both cells at 33.6 to 34.3 fC on each net at tt and 18.7 to 20.2 fC at ss, which agrees with the strike probe
of the ogslice architecture, section Node spacing. The same-value pairs (X0, X2) and (X1, X3) need about twice that,
47 to 80 fC. The pair (GATE_BA, GATE_BB) of the DICE latch held to 1 pC everywhere, and (X0, W2P) upset it only with
D low while it holds 1, at 380 fC at tt 27 C.

The C U estimates of the storage nodes are 6 to 9 fC from the extracted capacitance and 8 to 12 fC with the devices, at most a third of the least pair charge at tt. The DICE ring restores a
node that is struck alone, so equation (3) of the reference paper, which estimates a node that nothing restores
but its own driver, says nothing about the single-net figures. Its second term, the holding current times the
switching time, is what the simulated pair charges add to C U.

Drive balance
~~~~~~~~~~~~~

``make balance`` on commit 9d4e5bf printed the figures below at tt 27 C. The inverter has the device sizes of
sg13g2_inv_1, Wn = 0.74 um and Wp = 1.12 um. The upset currents are the peak of the least standard-shape strike
that upsets a cross-coupled pair of two such inverters, with the charge it carries.

.. list-table:: figures in the style of Table 2 of the reference paper
   :header-rows: 1

   * - figure
     - value
   * - I_n, output held at VDD
     - 289.5 uA
   * - I_p, output held at 0
     - 236.4 uA
   * - upset of a stored 1, struck toward VSS against I_p
     - 185.3 uA peak, 159.1 fC
   * - upset of a stored 0, struck toward VDD against I_n
     - 250.9 uA peak, 215.4 fC

The pair upsets at 78 % of the opposing current for a stored 1 and at 87 % for a stored 0. The paper finds its
trigger about 30 % under the transistor currents in its 90 nm process. The currents of an inverter with Wn = 0.30 um
match at Wp/Wn = 1.838. Both DICE cells use 1.467 in their storage rings, 0.44 um over 0.30 um, so their nmos is the
stronger device, and a stored 1, held by the pmos, is the easier value to upset. These figures are compared only,
never used as a pass mark.

Not covered
-----------

* Nets are struck only in the polarity that pulls them away from their level. A net that floats between the
  rails while the cell holds is struck toward the rail it is farther from.
* Strikes land only while the latch holds. Strikes while it is transparent, or near an edge of a gate pin, are
  not run.
* The SR latch is struck only while its pins are idle, not during a set or a reset, and its pins' drivers are
  inverters, not the time filters of the demonstrator.
* The node spacing check measures each net only in the diffusion whose strike writes its node, takes a net on
  the gates of a stack as able to write whatever the other gates of the stack hold, and reads only cells that it
  can read flat.
