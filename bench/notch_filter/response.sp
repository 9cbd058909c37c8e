* notch filter response, random levels and a 50 Hz tone, two runs of opposite sign

* OPTIONS
.param fs=8333.3333 tclk={1/fs} periods=16 amplitude=0.1 tone=50
.csparam fs_hz={fs}
.csparam periods={periods}
.csparam amplitude_v={amplitude}
.csparam tone_hz={tone}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* STIMULUS
* The levels and the tone scale with {amplitude}, and so does the .ic state, so the second run
* only turns its sign.
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 0
vtone tone vcm sin(0 {amplitude} {tone})
.include $ROOT/build/bench/levels.sp

* DUT
xdut vdda vddd 0 vin vout vcm clk clr notch_filter
.include $ROOT/build/bench/state_50hz.sp

* SAMPLE AND HOLD
* v1, vout and vin held 20 ns before each clock edge, that is at the end of phase 1 and of phase 2,
* each behind an ideal buffer, because 1 nF on a node of the filter would load it. The holds close
* before the edge because the early phase's falling edge kicks v1 and vout with the summing
* switches' charge, and the OTAs are still settling from it when the late phase falls.
ev1 bv1 vcm xdut.v1 vcm 1
evout bvout vcm vout vcm 1
evin bvin vcm vin vcm 1
vtrack1 track1 0 pulse(0 3.3 2u 5n 5n {tclk/2-2.03u} {tclk})
vtrack2 track2 0 pulse(0 3.3 {tclk/2+2u} 5n 5n {tclk/2-2.03u} {tclk})
a_v1p1 %v(track1) %gd(bv1 hv1p1) swi
a_voutp1 %v(track1) %gd(bvout hvoutp1) swi
a_vinp1 %v(track1) %gd(bvin hvinp1) swi
a_v1p2 %v(track2) %gd(bv1 hv1p2) swi
a_voutp2 %v(track2) %gd(bvout hvoutp2) swi
a_vinp2 %v(track2) %gd(bvin hvinp2) swi
chv1p1 hv1p1 vcm 1n
chvoutp1 hvoutp1 vcm 1n
chvinp1 hvinp1 vcm 1n
chv1p2 hv1p2 vcm 1n
chvoutp2 hvoutp2 vcm 1n
chvinp2 hvinp2 vcm 1n

.tran {tclk/4} {(periods+0.5)*tclk} 0 {tclk/100}

* MEASURES
.control
set noaskquit
set wr_singlescale
option interp
let period_ns = 1e9/fs_hz
echo "period_ns $&period_ns tone_hz $&tone_hz amplitude_v $&amplitude_v periods $&periods" > settings.txt
run
wrdata plus.txt v(hv1p1,vcm) v(hvoutp1,vcm) v(hvinp1,vcm) v(hv1p2,vcm) v(hvoutp2,vcm) v(hvinp2,vcm)
let negative = -amplitude_v
alterparam amplitude = $&negative
reset
run
wrdata minus.txt v(hv1p1,vcm) v(hvoutp1,vcm) v(hvinp1,vcm) v(hv1p2,vcm) v(hvoutp2,vcm) v(hvinp2,vcm)
.endc
.end
