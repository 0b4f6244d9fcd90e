import sys
from pathlib import Path

from ogslice.spice import kit_inverter
from ogslice.writes import (EDGE_PS, SETTLE_FROM_PS, BenchError, Write, bench_main, checked_ports, deck_head,
                            header_file, measure_lines, ramps, simulate)

CELL = "ogslice_dice_latch_1"
PORTS = ("D", "GATE_A", "GATE_B", "Q", "VDD", "VSS")

# The shortest pulse on both gate pins, 50 % to 50 %, that the latch must accept at every corner and skew. On the
# netlist extracted from the 35-site layout, the least pulse that passed all three skews, in 25 ps steps, was
# 425 ps at ss 1.08 V at -40 and 27 C and 400 ps at 125 and 150 C, and 275 ps or less at tt. 450 ps keeps one
# step above the worst of them.
GATE_PULSE_PS = 450
# GATE_B against GATE_A: together, 50 ps early and 50 ps late, the skew that the two clock trees may have
SKEWS_PS = (0, -50, 50)
RESTORE_PULSE_PS = 1000
SETUP_PS = 400
HOLD_PS = 400
STOP_AFTER_PS = 100
LOAD_FF = 5
STEP_PS = 5
RELTOL = 1e-4


def schedule(width_ps=GATE_PULSE_PS, skews_ps=SKEWS_PS):
    """The writes, the D, GATE_A and GATE_B edges as (ps, rising) at 50 %, and the stop time in ps.

    At each skew the latch takes a short write of 1, a long write of 1 at no skew that restores 1
    whatever the short one left, and a short write of 0; the first write starts from the 0 that the
    latch holds at the start or that the last skew left. D turns a setup time before the earlier gate
    pin rises where it changes, and turns back a hold time after the later one falls, so every
    settled state is judged with D opposite to it."""
    if not EDGE_PS <= width_ps <= SETTLE_FROM_PS:
        raise BenchError(f"a gate pulse of {width_ps} ps is outside {EDGE_PS} to {SETTLE_FROM_PS} ps")
    if any(abs(skew) >= width_ps for skew in skews_ps):
        longest = max(abs(skew) for skew in skews_ps)
        raise BenchError(f"a skew of {longest} ps leaves no overlap of {width_ps} ps pulses")
    writes, d_edges, a_edges, b_edges = [], [], [], []
    data, start = False, 0.0
    for skew in skews_ps:
        tag = "" if skew == 0 else f"_b{'late' if skew > 0 else 'early'}{abs(skew):g}"
        for name, value, width, judged, skewed in (("w1", True, width_ps, True, skew),
                                                   ("r1", True, RESTORE_PULSE_PS, False, 0),
                                                   ("w0", False, width_ps, True, skew)):
            if data != value:
                d_edges.append((start + EDGE_PS, value))
            write = Write(f"{name}{tag}", value, width, start + EDGE_PS + SETUP_PS, judged, skewed)
            writes.append(write)
            a_edges += write.edges()
            b_edges += write.edges(second=True)
            d_edges.append((write.end_ps + HOLD_PS, not value))
            data, start = not value, write.settle_to_ps
    # ngspice 45 aborted some runs at a stop time on the 2 ps step grid with "Timestep too small";
    # every trial with the stop half a step off the grid ran to the end.
    return writes, d_edges, (a_edges, b_edges), start + STOP_AFTER_PS + STEP_PS / 2


def deck(header, netlist, vdd, width_ps=GATE_PULSE_PS, skews_ps=SKEWS_PS):
    """The ngspice deck of every write in one transient, and its writes."""
    ports = checked_ports(netlist, CELL, PORTS)
    writes, d_edges, (a_edges, b_edges), stop_ps = schedule(width_ps, skews_ps)
    nets = {"D": "d", "GATE_A": "gate_a", "GATE_B": "gate_b", "Q": "q", "VDD": "vdd", "VSS": "0"}
    lines = [
        *deck_head(f"{CELL} write, gate pulses {width_ps} ps", header, netlist, vdd, RELTOL),
        # the gate pins are ideal ramps, so the pulse widths and the skew are the ones stated
        f"vgate_a gate_a 0 pwl({ramps(a_edges, vdd)})",
        f"vgate_b gate_b 0 pwl({ramps(b_edges, vdd)})",
        # D comes from an inverter of sg13g2_inv_1's size, its input an ideal ramp
        f"vdata d_bar 0 pwl({ramps([(time, not rising) for time, rising in d_edges], vdd)})",
        *kit_inverter("drive", "d", "d_bar"),
        f"xdut {' '.join(nets[port.upper()] for port in ports)} {CELL}",
        f"cload q 0 {LOAD_FF}f",
        # without uic these values hold only for the operating point, so the latch starts holding 0
        f".ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0 v(xdut.x3)={vdd}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop_ps:g}p 0 {STEP_PS}p",
    ]
    lines += measure_lines(writes)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", writes


def run(header, netlist, vdd, folder, width_ps=GATE_PULSE_PS, executable="ngspice"):
    """Every write in one ngspice run: ({write name: {node: volts}} of the failed nodes, ngspice runs)."""
    text, writes = deck(header_file(header), Path(netlist).resolve(), vdd, width_ps)
    return simulate(text, writes, folder, "dice_latch_write", vdd, executable), 1, {}


def main(argv=None):
    return bench_main("dice_latch_write", f"write both values into {CELL} with short pulses on both gate pins",
                      GATE_PULSE_PS, run, argv)


if __name__ == "__main__":
    sys.exit(main())
