GENERATOR = "dice_latch"

# one column is an nmos under a pmos on a shared gate x: (kind, nmos gate, pmos gate, drain or series nodes)
COLUMNS = {
    "GA": ("inv", "GATE", "GATE", "GATE_BA"),
    "GB": ("inv", "GATE", "GATE", "GATE_BB"),
    "D0": ("inv", "D", "D", "DB0"),
    "D2": ("inv", "D", "D", "DB2"),
    "W0A": ("series_a", "DB0", "DB0", "W0N W0P"),
    "W0B": ("series_b", "GATE", "GATE_BA", "X0"),
    "W1A": ("series_a", "D", "D", "W1N W1P"),
    "W1B": ("series_b", "GATE", "GATE_BA", "X1"),
    "W2A": ("series_a", "DB2", "DB2", "W2N W2P"),
    "W2B": ("series_b", "GATE", "GATE_BB", "X2"),
    "W3A": ("series_a", "D", "D", "W3N W3P"),
    "W3B": ("series_b", "GATE", "GATE_BB", "X3"),
    "S0": ("inv", "X1", "X3", "X0"),
    "S1": ("inv", "X2", "X0", "X1"),
    "S2": ("inv", "X3", "X1", "X2"),
    "S3": ("inv", "X0", "X2", "X3"),
    "CA": ("series_a", "X0", "X0", "CN CP"),
    "CB": ("series_b", "X2", "X2", "QB"),
    "OUT": ("inv", "QB", "QB", "Q"),
}

# X0 and X1 in row 0, X2 and X3 in row 1; the order is the first that the router completed, and the
# empty slots at the right carry the Metal2 jumpers between the rows
PARAMETERS = {
    "sites": 25,
    "columns": COLUMNS,
    "rows": (
        ("W1A", "W1B", "S0", "W0A", "W0B", "GA", "S1", "D0", "CA", "CB", None),
        ("W3A", "W3B", "W2A", "W2B", "S3", "OUT", "GB", "D2", "S2", None, None),
    ),
    "pins": {"GATE": ("left", 0.84), "D": ("right", 2.94), "Q": ("right", 6.72)},
    "spine": "GATE",
}
