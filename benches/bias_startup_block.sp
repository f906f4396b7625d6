modchargeamp bias_startup_block bench: the bias alone from a 1 us supply ramp
* The supply ramps from 0 to {vdd} in 1 us from 10 us. I_ref is read across Rs (v(ns)), as the
* channel's startup bench reads it; settle_us is the time after the ramp's end until it stays
* within 5 % of its value at the end of the run (500 us, past the power-on pulse).
vdd vdd 0 pwl(0 0 10u 0 11u {vdd})
xbias vdd 0 vbn vbp vcn vcp vgf vref mca_bias

.control
save v(xbias.ns)

* start from rest (uic): every node is at 0 V with the supply, and an operating point at
* zero supply only converges through ngspice's transient fallback
tran 10n 510u 0 1u uic
let vrs = v(xbias.ns)
let n = length(vrs)
let vrsf = vrs[n-1]

* last time outside the 5 % band after the ramp's end
let late = time gt 11u
let bad = late * (abs(vrs - vrsf) gt 0.05*abs(vrsf))
let tlast = vecmax(time*bad)
let settle_us = (tlast - 11u)*1e6
if settle_us lt 0
  let settle_us = 0
end
let ns_final_mv = vrsf*1e3
echo "ns_final_mv = $&ns_final_mv"
echo "settle_us = $&settle_us"
.endc
.end
