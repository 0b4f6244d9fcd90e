from pathlib import Path


class NetlistError(ValueError):
    pass


def subckt_name(path):
    """The cell that a netlist describes: the name on its first .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            return words[1]
    raise NetlistError(f"{path}: netlist has no .subckt line")
