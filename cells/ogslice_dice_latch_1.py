GENERATOR = "column_cell"

# one column is an nmos under a pmos on a shared gate x:
# (nmos gate, pmos gate, nmos source and drain nets from left to right, the same for the pmos[, fingers])
# Each storage node has two clocked inverters in parallel, each with its own series nodes. The second one's nmos
# stack also holds a device on the other gate pin (W0C2 for X0), which has no pmos above it.
COLUMNS = {
    "D0": ("D", "D", "DB0 VSS", "DB0 VDD"),
    "W0A": ("DB0", "DB0", "VSS W0N", "VDD W0P"),
    "W0B": ("GATE_A", "GATE_BA", "W0N X0", "W0P X0"),
    "W0B2": ("GATE_A", "GATE_BA", "X0 W0N2", "X0 W0P2"),
    "W0A2": ("DB0", "DB0", "W0N2 W0N3", "W0P2 VDD"),
    "W0C2": ("GATE_B", None, "W0N3 VSS", None),
    "S0": ("X1", "X3", "VSS X0", "VDD X0"),
    "C0": ("X0", "X0", "VSS CN", "VDD CP"),
    "C2": ("X2", "X2", "CN QB", "CP QB"),
    "S3": ("X0", "X2", "X3 VSS", "X3 VDD"),
    "W3C2": ("GATE_A", None, "VSS W3N3", None),
    "W3A2": ("D", "D", "W3N3 W3N2", "VDD W3P2"),
    "W3B2": ("GATE_B", "GATE_BB", "W3N2 X3", "W3P2 X3"),
    "W3B": ("GATE_B", "GATE_BB", "X3 W3N", "X3 W3P"),
    "W3A": ("D", "D", "W3N VSS", "W3P VDD"),
    "NB1": ("GATE_A", "GATE_A", "VSS GATE_BB_N", "VDD GATE_BB"),
    "NB2": ("GATE_B", "GATE_B", "GATE_BB_N GATE_BB", "GATE_BB VDD"),
    "NA1": ("GATE_B", "GATE_B", "GATE_BA GATE_BA_N", "VDD GATE_BA"),
    "NA2": ("GATE_A", "GATE_A", "GATE_BA_N VSS", "GATE_BA VDD"),
    "W1A": ("D", "D", "VSS W1N", "VDD W1P"),
    "W1B": ("GATE_A", "GATE_BA", "W1N X1", "W1P X1"),
    "W1B2": ("GATE_A", "GATE_BA", "X1 W1N2", "X1 W1P2"),
    "W1A2": ("D", "D", "W1N2 W1N3", "W1P2 VDD"),
    "W1C2": ("GATE_B", None, "W1N3 VSS", None),
    "S1": ("X2", "X0", "VSS X1", "VDD X1"),
    "OUT": ("QB", "QB", "VSS Q", "VDD Q"),
    "S2": ("X3", "X1", "X2 VSS", "X2 VDD"),
    "W2C2": ("GATE_A", None, "VSS W2N3", None),
    "W2A2": ("DB2", "DB2", "W2N3 W2N2", "VDD W2P2"),
    "W2B2": ("GATE_B", "GATE_BB", "W2N2 X2", "W2P2 X2"),
    "W2B": ("GATE_B", "GATE_BB", "X2 W2N", "X2 W2P"),
    "W2A": ("DB2", "DB2", "W2N VSS", "W2P VDD"),
    "D2": ("D", "D", "VSS DB2", "VDD DB2"),
}

# Each row is an Euler path of shared strips. X0's drivers sit at the left of row 0 and X2's at the right of
# row 1, X1's at the left of row 1 and X3's at the right of row 0, so that each same-value pair lies diagonally
# across the VDD rail. The empty slots keep every derived pair of the node spacing check 2.0 um apart: the two
# in row 0 and the first two in row 1 hold X1's p+ off X3's and DB0's, the two before X2's drivers hold DB2's
# p+ off X3's drivers, and the one before the NAND of GATE_BB holds its n+ off X3's. No arrangement of these
# blocks with fewer slots kept the rule, and at 34 sites the rows do not place.
PARAMETERS = {
    "sites": 35,
    "columns": COLUMNS,
    "rows": (
        ("D0", "W0A", "W0B", "W0B2", "W0A2", "W0C2", "S0", None, None, "C0", "C2", "S3", "W3C2", "W3A2", "W3B2",
         "W3B", "W3A", None, "NB1", "NB2"),
        ("NA1", "NA2", None, None, "W1A", "W1B", "W1B2", "W1A2", "W1C2", "S1", "OUT", None, None, "S2", "W2C2",
         "W2A2", "W2B2", "W2B", "W2A", "D2"),
    ),
    "pins": {"GATE_A": ("left", 6.72), "D": ("left", 2.94), "GATE_B": ("right", 0.84), "Q": ("right", 4.62)},
    "spines": ("GATE_A", "GATE_B"),
    "sensitive": True,
}
