* notch filter under a 1 MHz square ripple on both rails, two runs of opposite ripple sign

* OPTIONS
* The square's edges sit 150 ns after each clock edge and every 500 ns from there, so none of
* them falls within 90 ns of a switch edge (the early phases fall in the first 60 ns after the
* clock edge and the next phases rise about 260 ns after it at tt).
.param fs=8333.3333 tclk={1/fs} periods=6 ripple=0.1 frequency=1meg delay=150n sign=1 amplitude=0
* each rail's share of the ripple, 1 or 0, for the split by rail
.param vdda_share=1 vddd_share=1
.csparam fs_hz={fs}
.csparam periods={periods}
.csparam ripple_v={ripple}
.csparam ripple_hz={frequency}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES
* Each rail is its DC source, a square from 0 to twice the ripple and a step to minus the ripple
* under the square's first edge, so the operating point sees the rail at its mean. A repeating
* PWL square stalled ngspice at one of its corners. The second run turns the sign.
vdda_dc vdda_dc 0 {vdd}
vdda_step vdda_step vdda_dc pwl(0 0 {delay} 0 {delay+5n} {-sign*ripple*vdda_share})
vdda_ripple vdda vdda_step pulse(0 {2*sign*ripple*vdda_share} {delay} 5n 5n {0.5/frequency-5n} {1/frequency})
vddd_dc vddd_dc 0 {vdd}
vddd_step vddd_step vddd_dc pwl(0 0 {delay} 0 {delay+5n} {-sign*ripple*vddd_share})
vddd_ripple vddd vddd_step pulse(0 {2*sign*ripple*vddd_share} {delay} 5n 5n {0.5/frequency-5n} {1/frequency})

* STIMULUS
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 0
vin vin vcm 0

* DUT
* Both runs start from the z-model's state without input (amplitude 0), every plate at vcm.
xdut vdda vddd 0 vin vout vcm clk clr notch_filter
.include $ROOT/build/bench/state_50hz.sp

* SAMPLE AND HOLD
* v1 and vout held 20 ns before the end of phase 1, each behind an ideal buffer.
ev1 bv1 vcm xdut.v1 vcm 1
evout bvout vcm vout vcm 1
vtrack track 0 pulse(0 3.3 2u 5n 5n {tclk/2-2.03u} {tclk})
a_v1 %v(track) %gd(bv1 hv1) swi
a_vout %v(track) %gd(bvout hvout) swi
chv1 hv1 vcm 1n
chvout hvout vcm 1n

.tran {tclk/4} {(periods+0.5)*tclk} 0 {tclk/100}

* MEASURES
* Half the difference of the two records is the ripple's share of v1 and vout; the post script
* fits its steady value.
.control
set noaskquit
set wr_singlescale
option interp
* At the sign-off's reltol of 1e-4 the square's 240 edges a period read the figure 3.7 to 4.6 dB
* high against reltol 1e-6 at tt; at 1e-5 the 6-period figure is within 0.02 dB (make ripple-reltol).
option reltol=1e-5
let period_ns = 1e9/fs_hz
echo "period_ns $&period_ns ripple_v $&ripple_v ripple_hz $&ripple_hz periods $&periods" > settings.txt
run
wrdata plus.txt v(hv1,vcm) v(hvout,vcm)
alterparam sign = -1
reset
* reset returns every option to the netlist's, so the second run sets its reltol again.
option reltol=1e-5
run
wrdata minus.txt v(hv1,vcm) v(hvout,vcm)
.endc
.end
