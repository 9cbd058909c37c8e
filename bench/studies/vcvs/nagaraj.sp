* Nagaraj-86 integrator alone, ideal switches and a VCVS op-amp, step on C6
.include params.sp
.param tclk={1/fs} tnov=50n tedge=1n tphase={tclk/2-2*tnov-tedge}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* CLOCK: phase 1 integrates, phase 2 holds
vphi1 phi1 0 pulse(0 3.3 {tnov} {tedge} {tedge} {tphase} {tclk})
vphi2 phi2 0 pulse(0 3.3 {tclk/2+tnov} {tedge} {tedge} {tphase} {tclk})

* INPUTS: step on C6, C5 at vcm
vin vin 0 dc {amplitude}
vfb v2 0 dc 0

* INTEGRATOR
e1 v1 0 0 x1 {gain1}
* The op-amp input needs a capacitance of its own: without it the solver stalls when phase 1 ends.
cin1 x1 0 0.1f
c1 s1 v1 {c1*1p}
a_sx1 %v(phi2) %gd(s1 x1) swi
ch1 x1 hp1 {ch1*1p}
a_h1i %v(phi1) %gd(hp1 s1) swi
a_h1h %v(phi2) %gd(hp1 0) swi
c6 a6 b6 {c6*1p}
a_6ai %v(phi1) %gd(a6 vin) swi
a_6ah %v(phi2) %gd(a6 0) swi
a_6bi %v(phi1) %gd(b6 s1) swi
a_6bh %v(phi2) %gd(b6 0) swi
c5 a5 b5 {c5*1p}
a_5ai %v(phi1) %gd(a5 v2) swi
a_5ah %v(phi2) %gd(a5 0) swi
a_5bi %v(phi1) %gd(b5 s1) swi
a_5bh %v(phi2) %gd(b5 0) swi

* SAMPLE AND HOLD: end of phase 2 (h1) and end of phase 1 (h1i)
a_o1 %v(phi2) %gd(v1 h1) swi
chold1 h1 0 1n
a_o1i %v(phi1) %gd(v1 h1i) swi
chold1i h1i 0 1n

.option reltol=1e-7 abstol=1e-16 vntol=1e-10 rshunt=1e12 method=gear interp
.tran {tclk/4} {periods*tclk} 0 {tclk/40} uic

.control
set noaskquit
run
wrdata samples.txt v(h1) v(h1i)
.endc
.end
