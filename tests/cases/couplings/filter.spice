* a filter's extracted netlist cut down to wiring capacitors, for tests/test_couplings.py
.subckt notch_filter vdda vddd vss vin vout vcm clk clr
X0 s1 v1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 s1 v1 9.5e-15
Cw1 hp2 vss 2.0e-14
Cw2 hp2 v1 1.0e-15
Cw3 vss hp2 5.0e-15
Cw4 x1 xota1_tail 8.0e-15
Cw5 x1 vss 3.0e-15
Cw6 s1 s2 2.0e-15
Cw7 b6 vcm 1.0e-15
Cw8 x2 xota2_tail 7.0e-15
Cw9 x1 v1 2.9e-15
Cw10 x2 vss 1.5e-15
Cw11 x2 vout 2.9e-15
.ends
