* notch filter at schematic level, a direct tone from the z-model's steady state
.include params.sp
.param tclk={1/fs}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SOURCES; the rails, quiet or with a square ripple, come with the parameters
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 0
vin vin vcm sin(0 {amplitude} {frequency} 0 0 {phase_deg})

xdut vdda vddd 0 vin vout vcm clk clr notch_filter

* SAMPLE AND HOLD OF VOUT AT THE END OF PHASE 1
* The hold capacitor sits behind an ideal buffer: on the output itself its 1 nF would load the op-amp.
ebuffer vbuffer vcm vout vcm 1
a_out %v(xdut.p1) %gd(vbuffer hout) swi
chold hout vcm 1n

.option interp
.tran {tclk/4} {periods*tclk} 0 {tclk/100}

.control
set noaskquit
run
wrdata samples.txt v(hout,vcm)
.endc
.end
