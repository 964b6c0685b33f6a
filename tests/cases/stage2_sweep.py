"""Widths of one slice for the stage-2 sweep: stage 2 of fixed round sizes, the rest near the sg13g2 design."""

SHORT = 0.13e-6
LONG = 0.5e-6

# w in um, l in m, as Designer.solve takes them
STAGE2 = {"M3": 16.0, "M4": 16.0, "MN1": 3.0, "MN2": 3.0, "MY1": 2.4, "MY2": 2.4}
WIDTHS = {name: (width, SHORT) for name, width in STAGE2.items()} | {
    "M1": (13.72, SHORT), "M2": (13.72, SHORT), "ML1": (12.0, SHORT), "ML2": (12.0, SHORT),
    "MX1": (10.74, SHORT), "MX2": (10.74, SHORT), "MR1": (4.47, SHORT),
    "S1": (0.5, SHORT), "S2": (0.5, SHORT), "SZ1": (12.0, SHORT), "SZ2": (12.0, SHORT),
    "SV1": (48.0, SHORT), "SV2": (48.0, SHORT), "SR1N": (16.0, SHORT), "SR2N": (16.0, SHORT),
    "SR1P": (64.0, SHORT), "SR2P": (64.0, SHORT), "SI1N": (8.0, SHORT), "SI2N": (8.0, SHORT),
    "SI1P": (32.0, SHORT), "SI2P": (32.0, SHORT), "EQX": (8.0, SHORT), "EQP": (4.0, SHORT),
    "IAZN": (0.6, SHORT), "IAZP": (1.2, SHORT), "IAZEN": (2.66, SHORT), "IAZEP": (5.34, SHORT),
    "IAZPN": (10.68, SHORT), "IAZPP": (21.34, SHORT), "IAMPN": (7.12, SHORT), "IAMPP": (14.24, SHORT),
    "IPDN": (0.6, SHORT), "IPDP": (1.2, SHORT), "ITAPN": (14.24, SHORT), "ITAPP": (28.5, SHORT),
    "PTA": (33.15, SHORT), "PTB": (33.15, SHORT),
    "MT": (82.0, LONG), "MB0": (13.37, LONG), "MB1": (13.37, LONG), "MRT": (26.74, LONG), "MRA": (1.36, LONG),
    "MRB": (13.44, LONG),
    # the bias cell's drivers, what the operating point reads of them
    "CFEA": (100.0, SHORT), "CGPQP": (75.0, SHORT), "CKPQP": (1200.0, SHORT), "V0D": (5.0, LONG),
}
R1, R2 = 0.895, 0.8
CIN = 250e-15
