* Nagaraj-86 integrator with the filter's switches and clock generator, one-pole op-amp, step on C6
.include params.sp
.param tclk={1/fs}
.param gm={2*3.14159265*200k*10p}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES AND CLOCK
vddd vddd 0 {vdd}
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
xclock vddd 0 clk p1 p1n p2 p2n p1e p1en p2e p2en clockgen

* INPUTS: step on C6, C5 at vcm
vin vin vcm dc {amplitude}
vfb vfb vcm dc 0

* INTEGRATOR
* One-pole op-amp of the OTA's unity-gain frequency and gate capacitance: a plain VCVS follows
* the switch charge on the open summing node during the non-overlap with kilovolts.
g1 vcm v1 vcm x1 {gm}
r1 v1 vcm {gain1/gm}
cl1 v1 vcm 10p
cin1 x1 vcm 0.2p
c1 s1 v1 {c1*unit}
ch1 x1 hp1 {ch1*unit}
c6 b6 a6 {c6*unit}
c5 b5 a5 {c5*unit}
xs1x1 s1 x1 p2e 0 nsw
xh1s hp1 s1 p1e 0 nsw
xh1c hp1 vcm p2e 0 nsw
xc6in a6 vin p1 p1n vddd 0 tg
xc6cm a6 vcm p2 0 nsw
xc6s b6 s1 p1e 0 nsum
xc6b b6 vcm p2e 0 nsw
xc5in a5 vfb p1 p1n vddd 0 tg
xc5cm a5 vcm p2 0 nsw
xc5s b5 s1 p1e 0 nsum
xc5b b5 vcm p2e 0 nsw

* CLEAR SWITCHES, OPEN
xk1c s1 v1 0 vddd vddd 0 tg
xk1h x1 hp1 0 0 nsw
xk1s s1 vcm 0 0 nsw

* SAMPLE AND HOLD AT THE END OF PHASE 2
* The hold capacitor sits behind an ideal buffer: on the output itself its 1 nF would load the op-amp.
ebuffer1 vbuffer1 vcm v1 vcm 1
a_o1 %v(p2) %gd(vbuffer1 h1) swi
chold1 h1 vcm 1n

.ic v(x1)=1.2 v(s1)=1.2 v(hp1)=1.2 v(a6)=1.2 v(b6)=1.2 v(a5)=1.2 v(b5)=1.2 v(v1)=1.2 v(h1)=1.2
* Tighter tolerances stop the run at a clock-generator edge.
.option reltol=1e-5 abstol=1e-12 vntol=1e-7 interp
.tran {tclk/4} {periods*tclk} 0 {tclk/100}

.control
set noaskquit
run
wrdata samples.txt v(h1,vcm)
.endc
.end
