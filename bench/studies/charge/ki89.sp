* Ki-89 integrator with the filter's switches and clock generator, one-pole op-amp, step on C3
.include params.sp
.param tclk={1/fs}
.param gm={2*3.14159265*200k*10p}
.model swi aswitch(cntl_off=0.3 cntl_on=3.0 r_off=1e12 r_on=100 log=TRUE)

* SUPPLIES AND CLOCK
vddd vddd 0 {vdd}
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
xclock vddd 0 clk p1 p1n p2 p2n p1e p1en p2e p2en clockgen

* INPUTS: step on C3, C4 and C7 at vcm
vin vin vcm dc {amplitude}
vfb vfb vcm dc 0

* INTEGRATOR, HOLDING CAPACITOR EQUAL TO C2
* One-pole op-amp of the OTA's unity-gain frequency and gate capacitance: a plain VCVS follows
* the switch charge on the open summing node during the non-overlap with kilovolts.
g2 vcm v2 vcm x2 {gm}
r2 v2 vcm {gain2/gm}
cl2 v2 vcm 10p
cin2 x2 vcm 0.2p
c2 s2 v2 {c2*unit}
ch2 x2 hp2 {c2*unit}
c3 b3 a3 {c3*unit}
c4 b4 a4 {c4*unit}
c7 s2 vfb {c7*unit}
xs2x2 s2 x2 p2e 0 nsw
xh2s hp2 s2 p1e 0 nsw
xh2c hp2 vcm p2e 0 nsw
xc3cm a3 vcm p1 0 nsw
xc3in a3 vin p2 p2n vddd 0 tg
xc3s b3 s2 p1e 0 nsum
xc3b b3 vcm p2e 0 nsum
xc4in a4 vfb p1 p1n vddd 0 tg
xc4cm a4 vcm p2 0 nsw
xc4s b4 s2 p1e 0 nsum
xc4b b4 vcm p2e 0 nsw

* CLEAR SWITCHES, OPEN
xk2c s2 v2 0 vddd vddd 0 tg
xk2h x2 hp2 0 0 nsw
xk2s s2 vcm 0 0 nsw

* SAMPLE AND HOLD AT THE END OF PHASE 1
* The hold capacitor sits behind an ideal buffer: on the output itself its 1 nF would load the op-amp.
ebuffer2 vbuffer2 vcm v2 vcm 1
a_o2 %v(p1) %gd(vbuffer2 h2) swi
chold2 h2 vcm 1n

.ic v(x2)=1.2 v(s2)=1.2 v(hp2)=1.2 v(a3)=1.2 v(b3)=1.2 v(a4)=1.2 v(b4)=1.2 v(v2)=1.2 v(h2)=1.2
* Tighter tolerances stop the run at a clock-generator edge.
.option reltol=1e-5 abstol=1e-12 vntol=1e-7 interp
.tran {tclk/4} {periods*tclk} 0 {tclk/100}

.control
set noaskquit
run
wrdata samples.txt v(h2,vcm)
.endc
.end
