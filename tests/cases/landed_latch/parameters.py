# the DICE latch as it landed on commit 7b8b069, a case of the node spacing check; the cell is redrawn since
GENERATOR = "column_cell"

# one column is an nmos under a pmos on a shared gate x:
# (nmos gate, pmos gate, nmos source and drain nets from left to right, the same for the pmos[, fingers])
COLUMNS = {
    "D0": ("D", "D", "DB0 VSS", "DB0 VDD"),
    "W0A": ("DB0", "DB0", "VSS W0N", "VDD W0P"),
    "W0B": ("GATE_A", "GATE_BA", "W0N X0", "W0P X0"),
    "S0": ("X1", "X3", "X0 VSS", "X0 VDD"),
    "C0": ("X0", "X0", "VSS CN", "VDD CP"),
    "C2": ("X2", "X2", "CN QB", "CP QB"),
    "W3A": ("D", "D", "VSS W3N", "VDD W3P"),
    "W3B": ("GATE_B", "GATE_BB", "W3N X3", "W3P X3"),
    "S3": ("X0", "X2", "X3 VSS", "X3 VDD"),
    "NB1": ("GATE_A", "GATE_A", "VSS GATE_BB_N", "VDD GATE_BB"),
    "NB2": ("GATE_B", "GATE_B", "GATE_BB_N GATE_BB", "GATE_BB VDD"),
    "NA1": ("GATE_B", "GATE_B", "GATE_BA GATE_BA_N", "VDD GATE_BA"),
    "NA2": ("GATE_A", "GATE_A", "GATE_BA_N VSS", "GATE_BA VDD"),
    "W1A": ("D", "D", "VSS W1N", "VDD W1P"),
    "W1B": ("GATE_A", "GATE_BA", "W1N X1", "W1P X1"),
    "S1": ("X2", "X0", "X1 VSS", "X1 VDD"),
    "OUT": ("QB", "QB", "VSS Q", "VDD Q"),
    "S2": ("X3", "X1", "VSS X2", "VDD X2"),
    "W2B": ("GATE_B", "GATE_BB", "X2 W2N", "X2 W2P"),
    "W2A": ("DB2", "DB2", "W2N VSS", "W2P VDD"),
    "D2": ("D", "D", "VSS DB2", "VDD DB2"),
}

# Each row is an Euler path of shared strips. X0's drivers sit at the left of row 0 and X2's at the right
# of row 1, X1's at the left of row 1 and X3's at the right of row 0, so that each same-value pair lies
# diagonally across the VDD rail; the C-element and the output inverter stand between them. D and Q reach
# their edge pins on Metal1 under the other gate pin's spine. None of five pin positions and four net orders
# routed at 22 sites; at 23 these pins route with the rows as given.
PARAMETERS = {
    "sites": 23,
    "columns": COLUMNS,
    "rows": (
        ("D0", "W0A", "W0B", "S0", "C0", "C2", "W3A", "W3B", "S3", "NB1", "NB2"),
        ("NA1", "NA2", "W1A", "W1B", "S1", "OUT", "S2", "W2B", "W2A", "D2"),
    ),
    "pins": {"GATE_A": ("left", 6.72), "D": ("left", 2.94), "GATE_B": ("right", 0.84), "Q": ("right", 4.62)},
    "spines": ("GATE_A", "GATE_B"),
    "sensitive": True,
}
