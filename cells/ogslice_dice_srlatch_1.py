GENERATOR = "column_cell"

# one column is an nmos under a pmos on a shared gate x:
# (nmos gate, pmos gate, nmos source and drain nets from left to right, the same for the pmos[, fingers]);
# None leaves a band of the column empty
COLUMNS = {
    "R1A": ("RESET_BA", "RESET_BA", "VSS X1_SB1", "VDD X1_RA1"),
    "R1B": ("SB", "RESET_BB", "X1_SB1 X1_SA1", "X1_RA1 X1"),
    "R1C": ("SA", "RESET_BB", "X1_SA1 X1", "X1 X1_RA2"),
    "R1D": ("SA", "RESET_BA", "X1 X1_SA2", "X1_RA2 VDD"),
    "R1E": ("SB", "RESET_BA", "X1_SA2 X1_SB2", "VDD X1_RA3"),
    "R1F": ("RESET_BA", "RESET_BB", "X1_SB2 VSS", "X1_RA3 X1"),
    "R1G": ("RESET_BA", "X0", "VSS X1_SB3", "X1 VDD"),
    "R1H": ("SB", None, "X1_SB3 X1_SA3", None),
    "R1I": ("SA", None, "X1_SA3 X1", None),
    "S1": ("X2", None, "X1 VSS", None),
    "S0": ("X1", "X3", "VSS X0", "VDD X0"),
    "OUT": ("QB", "QB", "VSS Q", "VDD Q"),
    "S2": ("X3", "X1", "X2 VSS", "X2 VDD"),
    "C0": ("X0", "X0", "VSS CN", "VDD CP"),
    "C2": ("X2", "X2", "CN QB", "CP QB"),
    "S3": ("X0", None, "VSS X3", None),
    "R3A": ("SA", None, "X3 X3_SA1", None),
    "R3B": ("SB", None, "X3_SA1 X3_SB1", None),
    "R3C": ("RESET_BB", "X2", "X3_SB1 VSS", "VDD X3"),
    "R3D": ("RESET_BB", "RESET_BA", "VSS X3_SB2", "X3 X3_RB1"),
    "R3E": ("SB", "RESET_BB", "X3_SB2 X3_SA2", "X3_RB1 VDD"),
    "R3F": ("SA", "RESET_BB", "X3_SA2 X3", "VDD X3_RB2"),
    "R3G": ("SA", "RESET_BA", "X3 X3_SA3", "X3_RB2 X3"),
    "R3H": ("SB", "RESET_BA", "X3_SA3 X3_SB3", "X3 X3_RB3"),
    "R3I": ("RESET_BB", "RESET_BB", "X3_SB3 VSS", "X3_RB3 VDD"),
}

PARAMETERS = {
    "sites": 24,
    "columns": COLUMNS,
    "rows": (
        ("R1A", "R1B", "R1C", "R1D", "R1E", "R1F", "R1G", "R1H", "R1I", "S1", "S0", "OUT"),
        ("S2", "C0", "C2", None, None, "S3", "R3A", "R3B", "R3C", "R3D", "R3E", "R3F", "R3G", "R3H", "R3I"),
    ),
    "pins": {"SA": ("left", 6.72), "RESET_BA": ("left", 4.62), "Q": ("right", 0.84),
             "SB": ("right", 6.72), "RESET_BB": ("right", 4.62)},
    "order": ("X1", "X3", "SA", "SB"),
    "sensitive": True,
}
