* an OTA's extracted netlist cut down to wiring capacitors, for tests/test_couplings.py
.subckt ota vinp vinn vout ibias vdda vss
Cw0 tail vinn 7.0e-15
Cw1 vinn vss 1.0e-15
Cw2 vinn vout 2.9e-15
.ends
