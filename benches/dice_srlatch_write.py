import sys
from pathlib import Path

from ogslice.see.strikes import read_waveforms
from ogslice.writes import (EDGE_PS, BenchError, Write, bench_main, checked_ports, crossing, deck_head, header_file,
                            measure_lines, ramps, simulate)

CELL = "ogslice_dice_srlatch_1"
PORTS = ("SA", "SB", "RESET_BA", "RESET_BB", "Q", "VDD", "VSS")

# The shortest set and reset pulse, 50 % to 50 %, that the cell must accept at every corner and over mismatch.
PULSE_PS = 2000
RESTORE_PULSE_PS = 4000
IDLE_PS = 400
STOP_AFTER_PS = 100
LOAD_FF = 5
STEP_PS = 5
RELTOL = 1e-4
# the nodes that the set and reset stacks drive
DRIVEN = ("X1", "X3")
WAVES = "waves.txt"


def schedule(width_ps=PULSE_PS):
    """The writes, the set and reset edges as (ps, rising) at 50 %, and the stop time in ps.

    The cell starts holding 0 and takes a short set, a long set that restores 1 whatever the short one
    left, and a short reset. Both pins of a pair switch together, SA and SB high to set, RESET_BA and
    RESET_BB low to reset."""
    if not EDGE_PS <= width_ps <= RESTORE_PULSE_PS:
        raise BenchError(f"a pulse of {width_ps} ps is outside {EDGE_PS} to {RESTORE_PULSE_PS} ps")
    writes, set_edges, reset_edges = [], [], []
    start = 0.0
    for name, value, width, judged in (("w1", True, width_ps, True), ("r1", True, RESTORE_PULSE_PS, False),
                                       ("w0", False, width_ps, True)):
        write = Write(name, value, width, start + IDLE_PS, judged)
        writes.append(write)
        if value:
            set_edges += [(write.start_ps, True), (write.start_ps + width, False)]
        else:
            reset_edges += [(write.start_ps, False), (write.start_ps + width, True)]
        start = write.settle_to_ps
    # the stop lies half a step off the step grid, as in the DICE latch's write bench
    return writes, set_edges, reset_edges, start + STOP_AFTER_PS + STEP_PS / 2


def deck(header, netlist, vdd, width_ps=PULSE_PS):
    """The ngspice deck of every write in one transient, and its writes."""
    ports = checked_ports(netlist, CELL, PORTS)
    writes, set_edges, reset_edges, stop_ps = schedule(width_ps)
    nets = {"SA": "set", "SB": "set", "RESET_BA": "reset_b", "RESET_BB": "reset_b", "Q": "q", "VDD": "vdd",
            "VSS": "0"}
    lines = [
        *deck_head(f"{CELL} set and reset, pulse {width_ps} ps", header, netlist, vdd, RELTOL),
        # the pins of each pair share one ideal ramp, so the pulse width is the one stated
        f"vset set 0 pwl({ramps(set_edges, vdd)})",
        f"vreset reset_b 0 pwl({ramps(reset_edges, vdd)})",
        f"xdut {' '.join(nets[port.upper()] for port in ports)} {CELL}",
        f"cload q 0 {LOAD_FF}f",
        # without uic these values hold only for the operating point, so the cell starts holding 0
        f".ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0 v(xdut.x3)={vdd}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop_ps:g}p 0 {STEP_PS}p",
        f"wrdata {WAVES} " + " ".join(f"v(xdut.{node.lower()})" for node in DRIVEN),
    ]
    lines += measure_lines(writes)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", writes


def write_time(writes, times, waves, vdd):
    """The greatest time in ps from the start of a judged pulse until both driven nodes have crossed VDD/2, or
    until the end of the write's judging window where one never does."""
    slowest = 0.0
    for write in writes:
        if not write.judged:
            continue
        start, stop = write.start_ps * 1e-12, write.settle_to_ps * 1e-12
        for node in DRIVEN:
            time = crossing(times, waves[f"v(xdut.{node.lower()})"], write.level(node), vdd, start, stop)
            slowest = max(slowest, (stop if time is None else time) - start)
    return slowest * 1e12


def run(header, netlist, vdd, folder, width_ps=PULSE_PS, executable="ngspice"):
    """Every write in one ngspice run: ({write name: {node: volts}} of the failed nodes, ngspice runs,
    {figure: value})."""
    text, writes = deck(header_file(header), Path(netlist).resolve(), vdd, width_ps)
    results = simulate(text, writes, folder, "dice_srlatch_write", vdd, executable)
    times, waves = read_waveforms(Path(folder) / WAVES, [f"v(xdut.{node.lower()})" for node in DRIVEN])
    return results, 1, {"write_time_ps": write_time(writes, times, waves, vdd)}


def main(argv=None):
    return bench_main("dice_srlatch_write", f"set and reset {CELL} with short pulses", PULSE_PS, run, argv)


if __name__ == "__main__":
    sys.exit(main())
