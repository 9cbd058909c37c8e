* notch biquad, Nagaraj-86 and Ki-89 integrators, ideal switches and VCVS op-amps
.include params.sp
.param tclk={1/fs} tnov=50n tedge=1n tphase={tclk/2-2*tnov-tedge}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* CLOCK: phase 1 integrates, phase 2 holds
vphi1 phi1 0 pulse(0 3.3 {tnov} {tedge} {tedge} {tphase} {tclk})
vphi2 phi2 0 pulse(0 3.3 {tclk/2+tnov} {tedge} {tedge} {tphase} {tclk})

* INPUT
vin vin 0 sin(0 {amplitude} {frequency} 0 0 {phase_deg})

* FIRST INTEGRATOR, NAGARAJ-86, OUTPUT READ AT THE END OF PHASE 2
e1 v1 0 0 x1 {gain1}
* The op-amp input needs a capacitance of its own: without it the solver stalls when phase 1 ends.
* cin and cgd are the OTA's input and gate-drain capacitances, in units.
cin1 x1 0 {cin*1p+0.1f}
cgd1 v1 x1 {cgd*1p}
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

* SECOND INTEGRATOR, KI-89, HOLDING CAPACITOR EQUAL TO C2, OUTPUT READ AT THE END OF PHASE 1
e2 v2 0 0 x2 {gain2}
* The op-amp input needs a capacitance of its own: without it the solver stalls when phase 1 ends.
* cin and cgd are the OTA's input and gate-drain capacitances, in units.
cin2 x2 0 {cin*1p+0.1f}
cgd2 v2 x2 {cgd*1p}
c2 s2 v2 {c2*1p}
a_sx2 %v(phi2) %gd(s2 x2) swi
ch2 x2 hp2 {c2*1p}
a_h2i %v(phi1) %gd(hp2 s2) swi
a_h2h %v(phi2) %gd(hp2 0) swi
c3 a3 b3 {c3*1p}
a_3ai %v(phi1) %gd(a3 0) swi
a_3ah %v(phi2) %gd(a3 v1) swi
a_3bi %v(phi1) %gd(b3 s2) swi
a_3bh %v(phi2) %gd(b3 0) swi
c4 a4 b4 {c4*1p}
a_4ai %v(phi1) %gd(a4 v2) swi
a_4ah %v(phi2) %gd(a4 0) swi
a_4bi %v(phi1) %gd(b4 s2) swi
a_4bh %v(phi2) %gd(b4 0) swi
c7 vin s2 {c7*1p}

* SAMPLE AND HOLD OF BOTH OUTPUTS
a_o1 %v(phi2) %gd(v1 h1) swi
chold1 h1 0 1n
a_o2 %v(phi1) %gd(v2 h2) swi
chold2 h2 0 1n

.option reltol=1e-7 abstol=1e-16 vntol=1e-10 rshunt=1e12 method=gear interp
.tran {tclk/4} {periods*tclk} 0 {tclk/40} uic

.control
set noaskquit
run
wrdata samples.txt v(h1) v(h2)
.endc
.end
