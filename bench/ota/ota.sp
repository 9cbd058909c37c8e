* ota open-loop bench: dc servo, .op and .ac into 10 pF

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* STIMULUS
vcm vcm 0 1.2 ac 1
ibias ibias vss 1u

* DUT
xdut vcm vfb vout ibias vdda vss ota

* DC SERVO AND LOAD
* The inductor closes the loop at DC only, so .ac sees the open loop. The offset
* source moves the output away from vcm for the output-range runs.
lservo vout vofs 1e12
vofs vofs vfb 0
cservo vfb vss 1
cload vout vss 10p

* MEASURES
.control
set noaskquit
op
let idd_ua = -i(vdda)*1e6
let offset_mv = (v(vout) - v(vcm))*1000
print idd_ua offset_mv

* open loop at vcm
ac dec 20 0.1 100meg
meas ac a0_db find vdb(vout) at=1
set a0_vcm = "$&a0_db"
meas ac ugf when vdb(vout)=0
meas ac phase_ugf find vp(vout) when vdb(vout)=0
let ugf_khz = ugf/1000
let phase_margin_deg = 180 + phase_ugf*180/pi
print ugf_khz phase_margin_deg

* output range
alter vofs dc=-0.6
op
ac dec 20 0.1 10
meas ac a0_low_db find vdb(vout) at=1
let gain_ratio_low = 10^((a0_low_db - $a0_vcm)/20)
print gain_ratio_low
alter vofs dc=0.6
op
ac dec 20 0.1 10
meas ac a0_high_db find vdb(vout) at=1
let gain_ratio_high = 10^((a0_high_db - $a0_vcm)/20)
print gain_ratio_high

* input common-mode ceiling
* Tail current against vcm in unity gain; the ceiling is where it falls 5 % below
* its value 200 mV under vcm. The 1 uA bias current is taken off the supply current.
alter vofs dc=0
dc vcm 0.6 2.4 0.01
let itail = -i(vdda) - 1u
meas dc itail_ref find itail at=1.0
let itail_limit = 0.95*itail_ref
meas dc icm_max_v when itail=$&itail_limit cross=last

* input capacitances
* Charge runs at the servo's operating point with vinp held by vcm. No element is added for
* them, because any added node moves idd_ua in its eleventh digit. Instead the inductor is
* cut to 1 nH, so that vofs drives 1 V ac between vinn and vout.
* Gate-drain: the servo capacitor holds vinn and returns the drive current, which i(vofs)
* takes off again. It is cut to 1 uF so that v(vfb), from which its current is worked out,
* stands well above round-off, and the load is removed so that little is taken off.
* Input: the load, raised to 1 F, holds vout, the servo capacitor is all but removed, and
* i(vofs) is the whole current into vinn.
alter vcm acmag=0
alter lservo = 1n
alter cservo = 1u
alter cload = 1a
alter vofs acmag=1
ac dec 10 100 10k
let omega = 2*pi*real(frequency)
let igate = j(omega*1u*v(vfb)) - i(vofs)
let cgd = imag(igate/(v(vout) - v(vfb)))/omega*1e15
meas ac cgd_ff find cgd at=1k
set cgd_vcm = "$&cgd_ff"
alter cload = 1
alter cservo = 1e-24
alter vofs acphase=180
ac dec 10 100 10k
let omega = 2*pi*real(frequency)
let cin = imag(i(vofs)/v(vfb))/omega*1e15 - $cgd_vcm
meas ac cin_ff find cin at=1k
.endc
.end
