* two capacitors and a dummy of the filter, with a switch and a second subcircuit
.subckt notch_filter vdda vddd vss vin vout vcm clk clr
XC7_1 s2 vin sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC7_piece s2 vin sky130_fd_pr__cap_mim_m3_1
+ W=10 L=7.76 m=1
XC1_1 s1 v1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCdummy_1 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
Xc6s b6 s1 p1e vss nsum
.ends

.subckt nsum a b on vss
XM1 a on b vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
XC9_1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
