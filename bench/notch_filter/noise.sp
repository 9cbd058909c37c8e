* notch filter OTA noise: .noise of one OTA with its bias cell, dc servo, input-referred

* OPTIONS
.param cload=1p

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* STIMULUS
vcm vcm 0 1.2 ac 1

* DUT
xbias vdda vss ib1 ib2 bias
xdut vcm vfb vout ib1 vdda vss ota

* DC SERVO AND LOAD
* The inductor closes the loop at DC only, so .ac and .noise see the open loop.
lservo vout vfb 1e12
cservo vfb vss 1
cload vout vss {cload}

* TRANSCONDUCTANCE PROBE
* A second OTA on the bias cell's other output, as in the filter, with its output held at
* vcm by 1 F, gives gm as the current into vshort.
xprobe vcm vfbp voutp ib2 vdda vss ota
lservop vshort vfbp 1e12
cservop vfbp vss 1
vshort voutp vshort 0
cshort vshort vss 1

* MEASURES
.control
set noaskquit
set wr_singlescale
op
ac dec 10 1 1k
let gm = abs(i(vshort))
meas ac gm_s find gm at=100
noise v(vout) vcm dec 20 1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
setplot noise2
print inoise_total onoise_total
.endc
.end
