* clock generator on 200 fF loads: phase edges, early-phase lead, non-overlap, complement skew
.include params.sp
.param tclk={1/fs}

vddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
xdut vddd 0 clk p1 p1n p2 p2n p1e p1en p2e p2en clockgen
cp1 p1 0 200f
cp1n p1n 0 200f
cp2 p2 0 200f
cp2n p2n 0 200f
cp1e p1e 0 200f
cp1en p1en 0 200f
cp2e p2e 0 200f
cp2en p2en 0 200f

.tran 5n {3*tclk} 0 5n uic
* edges of the last period; every phase and complement at half supply
.meas tran p1e_fall when v(p1e)={vdd/2} fall=last
.meas tran p1_fall when v(p1)={vdd/2} fall=last
.meas tran p1n_rise when v(p1n)={vdd/2} rise=last
.meas tran p1en_rise when v(p1en)={vdd/2} rise=last
.meas tran p1e_rise when v(p1e)={vdd/2} rise=last
.meas tran p1_rise when v(p1)={vdd/2} rise=last
.meas tran p1n_fall when v(p1n)={vdd/2} fall=last
.meas tran p2e_fall when v(p2e)={vdd/2} fall=last
.meas tran p2_fall when v(p2)={vdd/2} fall=last
.meas tran p2n_rise when v(p2n)={vdd/2} rise=last
.meas tran p2en_rise when v(p2en)={vdd/2} rise=last
.meas tran p2e_rise when v(p2e)={vdd/2} rise=last
.meas tran p2_rise when v(p2)={vdd/2} rise=last
.meas tran p2n_fall when v(p2n)={vdd/2} fall=last
.csparam tstart={tclk}
.csparam tstop={3*tclk}

.control
set noaskquit
run
meas tran supply avg i(vddd) from=$&tstart to=$&tstop
let iddd = supply
print iddd
quit
.endc
.end
