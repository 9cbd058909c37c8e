* notch filter clear, both integrators charged and cleared, then released during a 50 Hz tone

* OPTIONS
* clr rises a quarter period into period 2 and falls one period later. The tone crosses zero
* as clr falls, so the filter starts its response from rest, as the z-model does.
.param fs=8333.3333 tclk={1/fs} periods=12 amplitude=0.1 tone=50 charge=0.5
.param rise={2.25*tclk} fall={3.25*tclk}
.csparam period_ns={1e9*tclk}
.csparam periods={periods}
.csparam clr_rise_ns={1e9*rise}
.csparam clr_fall_ns={1e9*fall}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* STIMULUS
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 pwl(0 0 {rise} 0 {rise+5n} {vdd} {fall} {vdd} {fall+5n} 0)
vin vin vcm sin(0 {amplitude} {tone} 0 0 {-360*tone*fall})

* DUT
xdut vdda vddd 0 vin vout vcm clk clr notch_filter
.ic v(xdut.v1)={1.2+charge} v(vout)={1.2+charge}

* SAMPLE AND HOLD
* as in the response bench: v1, vout and vin 20 ns before the end of phase 1, vin again before
* the end of phase 2
ev1 bv1 vcm xdut.v1 vcm 1
evout bvout vcm vout vcm 1
evin bvin vcm vin vcm 1
vtrack1 track1 0 pulse(0 3.3 2u 5n 5n {tclk/2-2.03u} {tclk})
vtrack2 track2 0 pulse(0 3.3 {tclk/2+2u} 5n 5n {tclk/2-2.03u} {tclk})
a_v1 %v(track1) %gd(bv1 hv1) swi
a_vout %v(track1) %gd(bvout hvout) swi
a_vin1 %v(track1) %gd(bvin hvin1) swi
a_vin2 %v(track2) %gd(bvin hvin2) swi
chv1 hv1 vcm 1n
chvout hvout vcm 1n
chvin1 hvin1 vcm 1n
chvin2 hvin2 vcm 1n

.tran {tclk/4} {(periods+0.5)*tclk} 0 {tclk/100}

* MEASURES
.control
set noaskquit
set wr_singlescale
option interp
echo "period_ns $&period_ns periods $&periods clr_rise_ns $&clr_rise_ns clr_fall_ns $&clr_fall_ns" > settings.txt
run
wrdata record.txt v(hv1,vcm) v(hvout,vcm) v(hvin1,vcm) v(hvin2,vcm)
.endc
.end
