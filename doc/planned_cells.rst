Planned cells
=============

The cells below are not built yet. Each stands in ``signoff/pending``. This page holds the rules that their
designs must meet beyond the plan, so that the issue that builds a cell starts from them. Each rule came from
a case of the second review of the plan, listed in ``doc/design_review.rst``.

DICE latch
----------

``ogslice_dice_latch_1`` holds the value on four nodes with a write driver per node and split clock-phase nets.

* The split clock-phase nets and their drivers form a sensitive pair. The node spacing check holds the drain
  diffusions of the two drivers of each pair of phase nets at least 2.0 um apart, as it does for the storage
  node pairs, and ``qcrit_pairs`` strikes the two phase nets together.

Gated clock
-----------

``ogslice_lgcp_1`` latches its enable in a DICE latch while CLK is low.

* The glitch sweep compares GCLK with the pulses that the enable calls for at every sweep step. A missing
  pulse or a pulse while disabled fails the run, as does an unexplained, short or runt pulse.

Glitch-free clock mux
---------------------

``ogslice_ckmux2_1`` switches GCLK between CLK0 and CLK1 while both run.

* The two paths are never enabled together, whenever S changes. A request is granted through an arbiter that
  holds each grant until every stage of that chain is clear, so S returning during a switch cannot enable both
  chains.
* Every latch of both chains is a DICE latch, so one strike on a held enable cannot add or remove a clock pulse.
* The glitch sweep reverses S at each step of a switch and fails a switch that does not finish. The all-net
  strike bench strikes the mux at both levels of each clock and judges the settled enables.
