* constant-gm bias into two OTA bias diodes, operating point and start from 0 V
.include params.sp

vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdda 0 iout1 iout2 bias
vsense1 vdda load1 0
vsense2 vdda load2 0
xload1 iout1 iout1 load1 load1 sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=4
xload2 iout2 iout2 load2 load2 sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=4

.tran {ramp/100} {ramp+2m} 0 {ramp/20} uic
.meas tran start_iout1 find i(vsense1) at={ramp+2m}
.meas tran start_iout2 find i(vsense2) at={ramp+2m}

.control
set noaskquit
op
let op_iout1 = i(vsense1)
let op_iout2 = i(vsense2)
let op_own = -i(vdda) - i(vsense1) - i(vsense2)
print op_iout1 op_iout2 op_own
run
quit
.endc
.end
