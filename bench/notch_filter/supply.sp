* notch filter supply current, clock running and vin at vcm

* OPTIONS
* clr is held for the operating point and released a quarter period from any clock edge, because
* with clr low the integrators have no DC path. The current is averaged over whole periods after
* the first.
.param fs=8333.3333 tclk={1/fs} periods=4
.csparam tclk={tclk}
.csparam periods={periods}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* STIMULUS
vcm vcm 0 1.2
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
vclr clr 0 pwl(0 {vdd} {tclk/4} {vdd} {tclk/4+5n} 0)
vin vin vcm 0

* DUT
xdut vdda vddd 0 vin vout vcm clk clr notch_filter

.tran {tclk/200} {(periods+1)*tclk} 0 {tclk/100}

* MEASURES
* idd_op_ua is the operating point's supply current with clr held, the second method at tt.
.control
set noaskquit
op
let idd_op_ua = -(i(vdda) + i(vddd))*1e6
print idd_op_ua
run
let start = tclk
let stop = (periods + 1)*tclk
meas tran qdda integ i(vdda) from=$&start to=$&stop
meas tran qddd integ i(vddd) from=$&start to=$&stop
let idd_ua = -(qdda + qddd)/(stop - start)*1e6
let idda_ua = -qdda/(stop - start)*1e6
let iddd_ua = -qddd/(stop - start)*1e6
print idd_ua idda_ua iddd_ua
.endc
.end
