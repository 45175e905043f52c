** small stage for the path-resistance tests
.subckt probe_cell IN OUT VSS
XC1 A IN cap_cmim w=10e-6 l=10e-6 m=1
XQ1 C A E VSS npn13G2 Nx=2
XQ2 C A E VSS npn13G2 Nx=2
XRE E VSS VSS rsil w=10e-6 l=1e-6 m=1 b=0
XRL OUT C VSS rppd w=1e-6 l=2e-6 m=1 b=0
.ends
