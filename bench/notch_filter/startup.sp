* notch filter start from 0 V, one rail ramped after the other, clr held until the bias has settled

* OPTIONS
* ramp is each rail's ramp time; vddd_first = 1 ramps vddd before vdda. The second rail starts as
* the first is up, so both are up at two ramps. The clock starts at the first whole period after
* vddd is up. The bias is read over the clock period that ends 2 ms after both rails are up, clr
* falls a quarter period after the next rising clock edge, and vout is read at the end of phase 1
* two periods after that. vcm follows vdda, or with vcm_higher = 1 the higher rail.
.param fs=8333.3333 tclk={1/fs} ramp=1u vddd_first=0 settle=2m vcm_higher=0
.param up={2*ramp}
.param clock_start={ceil((vddd_first*ramp+ramp)/tclk)*tclk}
.param release={(ceil((up+settle)/tclk)+0.25)*tclk}
.param judged={release+2.25*tclk-20n}
.param stop={judged+0.25*tclk}
* The healthy runs take at most 7,400 steps with 1 us and 1 ms ramps and 28,700 with 10 ms ramps;
* a stall that crawls at half a nanosecond a step ends at this count.
.param max_steps={12000+3.5*ramp/1u}
.param vdda_start={vddd_first*ramp} vddd_start={(1-vddd_first)*ramp}
.csparam judged_s={judged}
.csparam period_ns={1e9*tclk}
.csparam up_ns={1e9*up}
.csparam bias_ns={1e9*(up+settle)}
.csparam release_ns={1e9*release}
.csparam judged_ns={1e9*judged}
.csparam stop_ns={1e9*stop}
.csparam max_steps={floor(max_steps)}
.csparam bias_from={up+settle-tclk}
.csparam bias_to={up+settle}

* SUPPLIES
* The DC value is the operating point's; the transient starts from 0 V (uic) and ramps.
* A rail that starts at once leaves 0 V after 1 ps, so its points stay in order.
vdda vdda 0 dc {vdd} pwl(0 0 {vdda_start+1p} 0 {vdda_start+ramp} {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 {vddd_start+1p} 0 {vddd_start+ramp} {vdd})

* STIMULUS
* vcm follows vdda, as a reference on the analog rail does, and gives 1.2 V once vdda is up; vin
* sits at vcm. The clock stays low until vddd is up, as a digital core's does: running while vddd
* ramps in 10 ms, it left fs_hot crawling at 6 ms after 30,000 steps. clr follows vddd while held
* and falls at the release.
bvcm vcm 0 v = {1.2/vdd}*(vcm_higher*max(v(vdda), v(vddd)) + (1-vcm_higher)*v(vdda))
vin vin vcm 0
vclk clk 0 pulse(0 {vdd} {clock_start} 5n 5n {tclk/2-5n} {tclk})
bclr clr 0 v = v(vddd)*v(hold)
vhold hold 0 dc 1 pwl(0 1 {release} 1 {release+5n} 0)

* DUT
xdut vdda vddd 0 vin vout vcm clk clr notch_filter

.tran {tclk/40} {stop} 0 1.2u uic

* MEASURES
* The start runs first, at reltol 1e-3 and abstol 1e-10, and stops after a fixed count of steps,
* so a stall leaves a record cut short, which the post script refuses. The operating point runs
* after it, with the rails and clr at their DC values, so it cannot seed the start.
.control
set noaskquit
set wr_singlescale
echo "period_ns $&period_ns up_ns $&up_ns bias_ns $&bias_ns release_ns $&release_ns judged_ns $&judged_ns stop_ns $&stop_ns" > settings.txt
option reltol=1e-3 abstol=1e-10
stop after $&max_steps
run
let steps = length(time)
let end_ns = time[steps - 1]*1e9
meas tran qdda integ i(vdda) from=$&bias_from to=$&bias_to
meas tran vout_judged find v(vout) at=$&judged_s
meas tran vcm_judged find v(vcm) at=$&judged_s
let idda_ua = -qdda/(bias_to - bias_from)*1e6
let vout_judged_mv = (vout_judged - vcm_judged)*1e3
echo "steps $&steps end_ns $&end_ns idda_ua $&idda_ua vout_judged_mv $&vout_judged_mv" > start.txt
op
let idda_op_ua = -i(vdda)*1e6
echo "idda_op_ua $&idda_op_ua" > op.txt
.endc
.end
