"""COBIA, a four-stage common-base LNA for the 245 GHz ISM band on IHP SG13G2.

Python measurement code for the sign-off benches:
    cobia.touchstone  Touchstone v1 two-port files (ngspice wrs2p)
    cobia.rf          stability, gain and transit-frequency figures of two-ports
    cobia.measure     'python3 -m cobia.measure sp [FILE]': k_min, mu_min for the sp bench
    cobia.tables      npn13G2 fT / fmax / U(245 GHz) tables at the sign-off corners
"""
