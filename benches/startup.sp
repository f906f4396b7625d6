modchargeamp startup bench: bias start-up and the CSA's operating point after a supply ramp of 1 us or 1 ms
* Channel wired from its blocks, the bias on its own copy of the supply ramp (0 to {vdd} in
* {tramp} from 10 us, then 1 ms). I_ref read across Rs. settle_us: to I_ref within 5 %;
* channel_settle_us: to the CSA output within 5 mV (set through Mf's nA, helped by the vgf
* start-up pulse). Detector, pins and loads as in pulse; no charge.
.include spice/mca_csa.spice
.param tramp=1u

vddb vddb 0 pwl(0 0 10u 0 {10u+tramp} {vdd})
vdd vdd 0 pwl(0 0 10u 0 {10u+tramp} {vdd})
cdet in 0 2p
ileak 0 in 1n
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.09
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
* the range pin, normal range
vrng prng 0 0
rrng prng rng 1k
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* the shout pin's load in the dosimeter, its pad and ESD (about 1 pF): the figure is the dosimeter's
cpad shout 0 1p
chit hit 0 20f
* the ramp's end, carried into the results as a voltage
vtend ntend 0 {10u+tramp}

* mca_channel, as wired in spice/mca_channel.spice, the bias on vddb
xbias vddb 0 vbn vbp vcn vcp vgf vbl mca_bias
xinj strobe vinj_lo vinj_hi inj vdd 0 mca_injector
xrange rng vgf rngp rngn vgfx vdd 0 mca_range
xcsa in out inj vdd 0 vbn vbp vcn vcp vgf vbl vgfx rngp rngn mca_csa
xsh out vbl vgf vbn vbp shi vdd 0 mca_shaper
xdisc vth shi vbn hit vdd 0 mca_disc
xriso shi shout 0 sky130_fd_pr__res_high_po_0p35 l=19.5
cwinj inj 0 3f
cwout out 0 8f
cwshi shi 0 8f
cwsh shout 0 10f
cwbn vbn 0 10f
cwrp rngp 0 5f
cwrn rngn 0 5f
cwgx vgfx 0 5f
cwbp vbp 0 10f
cwgf vgf 0 10f
cwbl vbl 0 10f
ccstin strobe in 5a

.control
save v(out) i(vddb) v(ntend) v(xbias.ns)
tran 10n 2.01m 0 2u
let tend = v(ntend)[0]
let ib = -i(vddb)
let n = length(ib)
let ibf = ib[n-1]
let outf = v(out)[n-1]
let late = time gt tend
let vrs = v(xbias.ns)
let vrsf = vrs[n-1]
let badi = late * (abs(vrs - vrsf) gt 0.05*abs(vrsf))
let bado = late * (abs(v(out) - outf) gt 5e-3)
let ti = vecmax(time*badi)
let to = vecmax(time*bado)
let settle_us = (ti - tend)*1e6
let channel_settle_us = (to - tend)*1e6
if settle_us lt 0
  let settle_us = 0
end
if channel_settle_us lt 0
  let channel_settle_us = 0
end
let ibias_ua = ibf*1e6
echo "bias_current_ua = $&ibias_ua"
echo "csa_out_final_v = $&outf"
echo "settle_us = $&settle_us"
echo "channel_settle_us = $&channel_settle_us"
.endc
.end
