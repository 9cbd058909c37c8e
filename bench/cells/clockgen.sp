* clock generator on 200 fF loads: early-phase lead, non-overlap and complement skew

* OPTIONS
* Edges are taken in the second of two periods at half supply. Figures are in ns.
.param fs=8333.3333 tclk={1/fs}
.csparam half={vdd/2}

* SUPPLIES
vddd vddd 0 {vdd}

* STIMULUS
vclk clk 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})

* DUT
xdut vddd 0 clk p1 p1n p2 p2n p1e p1en p2e p2en clockgen
cp1 p1 0 200f
cp1n p1n 0 200f
cp2 p2 0 200f
cp2n p2n 0 200f
cp1e p1e 0 200f
cp1en p1en 0 200f
cp2e p2e 0 200f
cp2en p2en 0 200f

.tran 5n {2*tclk} 0 20n uic

* MEASURES
.control
set noaskquit
run
meas tran p1e_fall when v(p1e)=$&half fall=last
meas tran p1_fall when v(p1)=$&half fall=last
meas tran p1n_rise when v(p1n)=$&half rise=last
meas tran p1en_rise when v(p1en)=$&half rise=last
meas tran p1e_rise when v(p1e)=$&half rise=last
meas tran p1_rise when v(p1)=$&half rise=last
meas tran p1n_fall when v(p1n)=$&half fall=last
meas tran p2e_fall when v(p2e)=$&half fall=last
meas tran p2_fall when v(p2)=$&half fall=last
meas tran p2n_rise when v(p2n)=$&half rise=last
meas tran p2en_rise when v(p2en)=$&half rise=last
meas tran p2e_rise when v(p2e)=$&half rise=last
meas tran p2_rise when v(p2)=$&half rise=last
meas tran p2n_fall when v(p2n)=$&half fall=last
let lead1_ns = (p1_fall - p1e_fall)*1e9
let lead2_ns = (p2_fall - p2e_fall)*1e9
let gap12_ns = (p2e_rise - p1_fall)*1e9
let gap21_ns = (p1e_rise - p2_fall)*1e9

* worst complement skew
let skew_ns = abs(p1n_rise - p1_fall)*1e9
let next = abs(p1n_fall - p1_rise)*1e9
if next > skew_ns
  let skew_ns = next
end
let next = abs(p2n_rise - p2_fall)*1e9
if next > skew_ns
  let skew_ns = next
end
let next = abs(p2n_fall - p2_rise)*1e9
if next > skew_ns
  let skew_ns = next
end
let next = abs(p1en_rise - p1e_fall)*1e9
if next > skew_ns
  let skew_ns = next
end
let next = abs(p2en_rise - p2e_fall)*1e9
if next > skew_ns
  let skew_ns = next
end
print lead1_ns lead2_ns gap12_ns gap21_ns skew_ns
quit
.endc
.end
