* notch filter supply rejection at 1 kHz, two runs of opposite ripple sign

* OPTIONS
.param fs=8333.3333 tclk={1/fs} periods=12 ripple=0.1 amplitude=0.1 tone=1k
* each rail's share of the ripple, 1 or 0, for the split by rail
.param vdda_share=1 vddd_share=1
.csparam fs_hz={fs}
.csparam periods={periods}
.csparam ripple_v={ripple}
.csparam amplitude_v={amplitude}
.csparam tone_hz={tone}
.csparam vdda_ripple_v={ripple*vdda_share}
.csparam vddd_ripple_v={ripple*vddd_share}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES
* The ripple sits in series with each rail, so the control section can turn its sign.
vdda_dc vdda_dc 0 {vdd}
vdda_ripple vdda vdda_dc sin(0 {ripple*vdda_share} {tone})
vddd_dc vddd_dc 0 {vdd}
vddd_ripple vddd vddd_dc sin(0 {ripple*vddd_share} {tone})

* STIMULUS
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 0
vin vin vcm sin(0 {amplitude} {tone})

* DUT
xdut vdda vddd 0 vin vout vcm clk clr notch_filter
.include $ROOT/build/bench/state_1000hz.sp

* SAMPLE AND HOLD OF VOUT AT THE END OF PHASE 1
* The hold capacitor sits behind an ideal buffer, because 1 nF on vout would load the op-amp.
ebuffer vbuffer vcm vout vcm 1
a_out %v(xdut.p1) %gd(vbuffer hout) swi
chold hout vcm 1n

.tran {tclk/4} {periods*tclk} 0 {tclk/100}

* MEASURES
* Half the difference of the two records is the supply's share of vout and half their sum the
* signal's; the post script fits both.
.control
set noaskquit
set wr_singlescale
option interp
let period_ns = 1e9/fs_hz
echo "period_ns $&period_ns tone_hz $&tone_hz amplitude_v $&amplitude_v ripple_v $&ripple_v periods $&periods" > settings.txt
run
wrdata plus.txt v(hout,vcm)
let negative_a = -vdda_ripple_v
let negative_d = -vddd_ripple_v
alter @vdda_ripple[sin] = [ 0 $&negative_a $&tone_hz ]
alter @vddd_ripple[sin] = [ 0 $&negative_d $&tone_hz ]
run
wrdata minus.txt v(hout,vcm)
.endc
.end
