import re
import sys
from pathlib import Path

SUPPLY_USES = {"POWER", "GROUND"}
PAD_LAYERS = {"Metal1", "Metal2"}


class LefError(RuntimeError):
    pass


def statements(path):
    """(line number, words) of each statement of a LEF file, comments removed."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no LEF at {path}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if words:
            yield number, words


def read_pins(path):
    """{macro: {pin: (use, set of PORT layers)}} of a cell LEF, read with its nesting checked."""
    macros = {}
    stack = []
    for number, words in statements(path):
        where = f"{path}:{number}"
        keyword = words[0]
        inside = stack[-1][0] if stack else None
        if keyword == "END" and words[1:] == ["LIBRARY"] and not stack:
            break
        if keyword == "END":
            if not stack:
                raise LefError(f"{where}: END outside any section")
            if len(words) > 1 and words[1] != stack[-1][1]:
                raise LefError(f"{where}: END {words[1]} closes {stack[-1][0]} {stack[-1][1]}")
            stack.pop()
        elif keyword == "SITE" and not stack:
            stack.append(("SITE", words[1]))
        elif keyword == "MACRO":
            if stack:
                raise LefError(f"{where}: MACRO inside {inside}")
            name = words[1]
            macros[name] = {}
            stack.append(("MACRO", name))
        elif keyword == "PIN" and inside == "MACRO":
            name = words[1]
            macros[stack[-1][1]][name] = ["SIGNAL", set()]
            stack.append(("PIN", name))
        elif keyword == "USE" and inside == "PIN":
            macros[stack[0][1]][stack[-1][1]][0] = words[1]
        elif keyword in ("PORT", "OBS") and inside in ("PIN", "MACRO"):
            stack.append((keyword, None))
        elif keyword == "LAYER" and inside == "PORT":
            macros[stack[0][1]][stack[1][1]][1].add(words[1])
        elif inside in ("PORT", "OBS") and keyword not in ("LAYER", "RECT", "POLYGON", "WIDTH", "CLASS"):
            raise LefError(f"{where}: unexpected {keyword} in {inside}")
    if stack:
        raise LefError(f"{path}: {stack[-1][0]} {stack[-1][1] or ''} is never closed".replace("  ", " "))
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return {macro: {pin: (use, layers) for pin, (use, layers) in pins.items()} for macro, pins in macros.items()}


def pad_faults(path):
    """Each signal pin of a cell LEF whose PORT holds a layer other than the Metal1 pad and Metal2 stub."""
    faults = []
    for macro, pins in read_pins(path).items():
        for pin, (use, layers) in pins.items():
            if use in SUPPLY_USES:
                continue
            if not layers:
                faults.append(f"{macro}/{pin}: no PORT geometry")
            elif layers - PAD_LAYERS:
                faults.append(f"{macro}/{pin}: PORT on {', '.join(sorted(layers - PAD_LAYERS))}")
    return faults


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m ogslice.views.lef CELL.lef ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            faults = pad_faults(path)
        except LefError as error:
            print(f"lef: {error}", file=sys.stderr)
            status = 1
            continue
        for fault in faults:
            print(f"lef: {path}: {fault}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
