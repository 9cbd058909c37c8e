* Ki-89 integrator alone, ideal switches and a VCVS op-amp, step on C3
.include params.sp
.param tclk={1/fs} tnov=50n tedge=1n tphase={tclk/2-2*tnov-tedge}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* CLOCK: phase 1 integrates, phase 2 holds
vphi1 phi1 0 pulse(0 3.3 {tnov} {tedge} {tedge} {tphase} {tclk})
vphi2 phi2 0 pulse(0 3.3 {tclk/2+tnov} {tedge} {tedge} {tphase} {tclk})

* INPUTS: step on C3, C4 and C7 at vcm
vin vin 0 dc {amplitude}
vc4 d4 0 dc 0
vc7 d7 0 dc 0

* INTEGRATOR, HOLDING CAPACITOR EQUAL TO C2
e2 v2 0 0 x2 {gain2}
* The op-amp input needs a capacitance of its own: without it the solver stalls when phase 1 ends.
cin2 x2 0 0.1f
c2 s2 v2 {c2*1p}
a_sx2 %v(phi2) %gd(s2 x2) swi
ch2 x2 hp2 {c2*1p}
a_h2i %v(phi1) %gd(hp2 s2) swi
a_h2h %v(phi2) %gd(hp2 0) swi
c3 a3 b3 {c3*1p}
a_3ai %v(phi1) %gd(a3 0) swi
a_3ah %v(phi2) %gd(a3 vin) swi
a_3bi %v(phi1) %gd(b3 s2) swi
a_3bh %v(phi2) %gd(b3 0) swi
c4 a4 b4 {c4*1p}
a_4ai %v(phi1) %gd(a4 d4) swi
a_4ah %v(phi2) %gd(a4 0) swi
a_4bi %v(phi1) %gd(b4 s2) swi
a_4bh %v(phi2) %gd(b4 0) swi
c7 d7 s2 {c7*1p}

* SAMPLE AND HOLD: end of phase 1 (h2) and end of phase 2 (h2h)
a_o2 %v(phi1) %gd(v2 h2) swi
chold2 h2 0 1n
a_o2h %v(phi2) %gd(v2 h2h) swi
chold2h h2h 0 1n

.option reltol=1e-7 abstol=1e-16 vntol=1e-10 rshunt=1e12 method=gear interp
.tran {tclk/4} {periods*tclk} 0 {tclk/40} uic

.control
set noaskquit
run
wrdata samples.txt v(h2) v(h2h)
.endc
.end
