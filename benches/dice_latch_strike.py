import argparse
import os
import sys

from ogslice.see.strikes import Bench, Holding, StrikeError, count_upsets, widest_glitch
from ogslice.spice import SimulationError, required

CELL = "ogslice_dice_latch_1"
STORAGE = ("X0", "X1", "X2", "X3")


def holdings():
    """Both stored values, each with D equal to it and opposite it, GATE low."""
    made = []
    for value in (True, False):
        for data in (value, not value):
            nodes = {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
            made.append(Holding(f"q{int(value)}_d{int(data)}", {"GATE": False, "D": data}, nodes, "Q"))
    return made


def strike(bench, every_net):
    """Results of every strike of the bench, over every holding."""
    nets = bench.subckt.nets() if every_net else list(STORAGE)
    results = []
    for holding in holdings():
        results += bench.run(holding, bench.targets(holding, nets))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"standard strikes on {CELL} while it holds")
    parser.add_argument("--every-net", action="store_true", help="strike every net but the supplies, "
                        "not only the storage nodes")
    options = parser.parse_args(argv)
    name = "dice_latch_strike_all" if options.every_net else "dice_latch_strike"
    try:
        bench = Bench(required(os.environ, "SIGNOFF_HEADER"), required(os.environ, "SIGNOFF_NETLIST"), CELL,
                      float(required(os.environ, "SIGNOFF_VDD")), required(os.environ, "SIGNOFF_DIR"))
        results = strike(bench, options.every_net)
    except (StrikeError, SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for result in results:
        if result.verdict != "held":
            print(f"{name}: {result.describe()}", file=sys.stderr)
    print(f"upsets = {count_upsets(results)}")
    glitch = widest_glitch(results)
    if glitch is None:
        print(f"{name}: no strike was held, so no Q glitch is measured", file=sys.stderr)
    else:
        if glitch > 0:
            widest = next(result for result in results if result.verdict == "held" and result.q_glitch == glitch)
            print(f"{name}: widest Q glitch after {widest.target.net} struck ({widest.target.polarity}) "
                  f"holding {widest.holding}", file=sys.stderr)
        print(f"q_glitch_ps = {glitch * 1e12:.1f}")
    print(f"strikes = {len(results)}")
    print(f"ngspice_runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
