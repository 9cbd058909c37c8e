* notch biquad kT/C, ideal switches with thermal noise in series and VCVS op-amps
.include params.sp
.param tclk={1/fs} tnov=50n tedge=1n tphase={tclk/2-2*tnov-tedge}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=1 log=TRUE)
.option seed=7

* CLOCK: phase 1 integrates, phase 2 holds
vphi1 phi1 0 pulse(0 3.3 {tnov} {tedge} {tedge} {tphase} {tclk})
vphi2 phi2 0 pulse(0 3.3 {tclk/2+tnov} {tedge} {tedge} {tphase} {tclk})

* INPUT AT VCM
vin vin 0 0

* SWITCHES
* Each switch is an ideal switch, its resistance and a trnoise source of 4kTR, one sample
* every nt. The resistances are chosen per switch so that every mode settles within a phase
* and none is faster than a few nt.

* FIRST INTEGRATOR, NAGARAJ-86, OUTPUT READ AT THE END OF PHASE 2
e1 v1 0 0 x1 {gain}
cin1 x1 0 {cin*unit+0.1f}
cgd1 v1 x1 {cgd*unit}
c1 s1 v1 {c1*unit}
ch1 x1 hp1 {ch1*unit}
c6 a6 b6 {c6*unit}
c5 a5 b5 {c5*unit}
a_h1i %v(phi1) %gd(hp1 rh1i) swi
rh1i rh1i nh1i {r_h1i}
vh1i nh1i s1 dc 0 trnoise({na_h1i} {nt} 0 0)
a_6ai %v(phi1) %gd(a6 r6ai) swi
r6ai r6ai n6ai {r_6ai}
v6ai n6ai vin dc 0 trnoise({na_6ai} {nt} 0 0)
a_6bi %v(phi1) %gd(b6 r6bi) swi
r6bi r6bi n6bi {r_6bi}
v6bi n6bi s1 dc 0 trnoise({na_6bi} {nt} 0 0)
a_5ai %v(phi1) %gd(a5 r5ai) swi
r5ai r5ai n5ai {r_5ai}
v5ai n5ai v2 dc 0 trnoise({na_5ai} {nt} 0 0)
a_5bi %v(phi1) %gd(b5 r5bi) swi
r5bi r5bi n5bi {r_5bi}
v5bi n5bi s1 dc 0 trnoise({na_5bi} {nt} 0 0)
a_sx1 %v(phi2) %gd(s1 rsx1) swi
rsx1 rsx1 nsx1 {r_sx1}
vsx1 nsx1 x1 dc 0 trnoise({na_sx1} {nt} 0 0)
a_h1h %v(phi2) %gd(hp1 rh1h) swi
rh1h rh1h nh1h {r_h1h}
vh1h nh1h 0 dc 0 trnoise({na_h1h} {nt} 0 0)
a_6ah %v(phi2) %gd(a6 r6ah) swi
r6ah r6ah n6ah {r_6ah}
v6ah n6ah 0 dc 0 trnoise({na_6ah} {nt} 0 0)
a_6bh %v(phi2) %gd(b6 r6bh) swi
r6bh r6bh n6bh {r_6bh}
v6bh n6bh 0 dc 0 trnoise({na_6bh} {nt} 0 0)
a_5ah %v(phi2) %gd(a5 r5ah) swi
r5ah r5ah n5ah {r_5ah}
v5ah n5ah 0 dc 0 trnoise({na_5ah} {nt} 0 0)
a_5bh %v(phi2) %gd(b5 r5bh) swi
r5bh r5bh n5bh {r_5bh}
v5bh n5bh 0 dc 0 trnoise({na_5bh} {nt} 0 0)

* SECOND INTEGRATOR, KI-89, HOLDING CAPACITOR EQUAL TO C2, OUTPUT READ AT THE END OF PHASE 1
e2 v2 0 0 x2 {gain}
cin2 x2 0 {cin*unit+0.1f}
cgd2 v2 x2 {cgd*unit}
c2 s2 v2 {c2*unit}
ch2 x2 hp2 {c2*unit}
c3 a3 b3 {c3*unit}
c4 a4 b4 {c4*unit}
c7 vin s2 {c7*unit}
a_h2i %v(phi1) %gd(hp2 rh2i) swi
rh2i rh2i nh2i {r_h2i}
vh2i nh2i s2 dc 0 trnoise({na_h2i} {nt} 0 0)
a_3ai %v(phi1) %gd(a3 r3ai) swi
r3ai r3ai n3ai {r_3ai}
v3ai n3ai 0 dc 0 trnoise({na_3ai} {nt} 0 0)
a_3bi %v(phi1) %gd(b3 r3bi) swi
r3bi r3bi n3bi {r_3bi}
v3bi n3bi s2 dc 0 trnoise({na_3bi} {nt} 0 0)
a_4ai %v(phi1) %gd(a4 r4ai) swi
r4ai r4ai n4ai {r_4ai}
v4ai n4ai v2 dc 0 trnoise({na_4ai} {nt} 0 0)
a_4bi %v(phi1) %gd(b4 r4bi) swi
r4bi r4bi n4bi {r_4bi}
v4bi n4bi s2 dc 0 trnoise({na_4bi} {nt} 0 0)
a_sx2 %v(phi2) %gd(s2 rsx2) swi
rsx2 rsx2 nsx2 {r_sx2}
vsx2 nsx2 x2 dc 0 trnoise({na_sx2} {nt} 0 0)
a_h2h %v(phi2) %gd(hp2 rh2h) swi
rh2h rh2h nh2h {r_h2h}
vh2h nh2h 0 dc 0 trnoise({na_h2h} {nt} 0 0)
a_3ah %v(phi2) %gd(a3 r3ah) swi
r3ah r3ah n3ah {r_3ah}
v3ah n3ah v1 dc 0 trnoise({na_3ah} {nt} 0 0)
a_3bh %v(phi2) %gd(b3 r3bh) swi
r3bh r3bh n3bh {r_3bh}
v3bh n3bh 0 dc 0 trnoise({na_3bh} {nt} 0 0)
a_4ah %v(phi2) %gd(a4 r4ah) swi
r4ah r4ah n4ah {r_4ah}
v4ah n4ah 0 dc 0 trnoise({na_4ah} {nt} 0 0)
a_4bh %v(phi2) %gd(b4 r4bh) swi
r4bh r4bh n4bh {r_4bh}
v4bh n4bh 0 dc 0 trnoise({na_4bh} {nt} 0 0)

* Both outputs are frozen between the phases, so the samples at every half period are
* the values at the end of the phase before.
.option reltol=1e-3 abstol=1e-13 vntol=1e-7 rshunt=1e12 method=trap interp
.tran {tclk/2} {periods*tclk} 0 {nt} uic

.control
set noaskquit
run
wrdata samples.txt v(v1) v(v2)
.endc
.end
