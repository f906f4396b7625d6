mca_csa design bench: the CSA and the channel with Cpz's far end held by an ideal buffer
* Two channels side by side, each with its detector, 1 nA leakage and the same 1 fC charge
* (2.5 uA for 0.4 ns at 1 us): xa as built (mca_channel), xb wired from the same cells with
* the shaper's input driven by an ideal buffer of the CSA output, and the CSA loaded instead
* by Cpz's 80 units with their far end held, as an ideal OTA1's summing node would hold it.
* A diagnostic of the doublet that Cpz's load through OTA1 makes, not a circuit.
* Figures (suffix _1p, _2p for the detector): rise_ns_a, rise_ns_b (10-90 % of the CSA
* output's raw peak), gain_change_pct (b's shaper peak against a's), peak_shift_ns (a's
* peaking time less b's).
.include kit.spice
.include spice/mca_bias.spice
.include spice/mca_injector.spice
.include spice/mca_range.spice
.include spice/mca_shaper.spice
.include spice/mca_disc.spice
.include spice/mca_csa_core.spice
.include spice/mca_csa_src.spice
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
vlo vinj_lo 0 0.05
vhi vinj_hi 0 0.09
vst strobe 0 0
vvth vth 0 0.3
vrng rng 0 0

* channel a, as built
cda ina 0 1p
ileaka 0 ina 1n
iqa 0 ina pulse(0 2.5u 1u 0.1n 0.1n 0.3n 100u)
xa ina vinj_lo vinj_hi strobe vth vbla hita shouta rng vdd 0 mca_channel
cpada shouta 0 1p

* channel b: the cells of mca_channel, the shaper fed from a buffer of the CSA output
cdb inb 0 1p
ileakb 0 inb 1n
iqb 0 inb pulse(0 2.5u 1u 0.1n 0.1n 0.3n 100u)
xbbias vdd 0 vbnb vbpb vcnb vcpb vgfb vblb mca_bias
xbinj strobe vinj_lo vinj_hi injb vdd 0 mca_injector
xbrange rng vgfb rngpb rngnb vgfxb vdd 0 mca_range
xbcsa inb outb injb vdd 0 vbnb vbpb vcnb vcpb vgfb vblb vgfxb rngpb rngnb mca_csa
ebuf outbuf 0 outb 0 1
xcpzl outb nheld sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=80
vheld nheld 0 0.9
xbsh outbuf vblb vgfb vbnb vbpb shib vdd 0 mca_shaper
xbdisc vth shib vbnb hitb vdd 0 mca_disc
xbriso shib shoutb 0 sky130_fd_pr__res_high_po_0p35 l=19.5
cpadb shoutb 0 1p
cwinjb injb 0 3f
cwoutb outb 0 8f
cwshib shib 0 8f
cwshb shoutb 0 10f
cwbnb vbnb 0 10f
cwbpb vbpb 0 10f
cwgfb vgfb 0 10f
cwblb vblb 0 10f

.control
set num_threads=1
save v(xa.out) v(outb) v(xa.shi) v(shib)
foreach cd 1 2
  let cdv = $cd*1e-12
  alter cda = $&cdv
  alter cdb = $&cdv
  tran 0.1n 4u 0 0.5n
* every measure is cleared first: a failed meas keeps its old value
  let basea = 0
  let baseb = 0
  let sbasea = 0
  let sbaseb = 0
  meas tran basea avg v(xa.out) from=0.7u to=0.99u
  meas tran baseb avg v(outb) from=0.7u to=0.99u
  meas tran sbasea avg v(xa.shi) from=0.7u to=0.99u
  meas tran sbaseb avg v(shib) from=0.7u to=0.99u
  let rawa = basea - v(xa.out)
  let rawb = baseb - v(outb)
  let pka = 0
  let pkb = 0
  meas tran pka max rawa from=1u to=2.5u
  meas tran pkb max rawb from=1u to=2.5u
  let a10 = 0.1*pka
  let a90 = 0.9*pka
  let b10 = 0.1*pkb
  let b90 = 0.9*pkb
  let ta10 = 0
  let ta90 = 0
  let tb10 = 0
  let tb90 = 0
  meas tran ta10 when rawa=a10 cross=1 from=1u
  meas tran ta90 when rawa=a90 cross=1 from=1u
  meas tran tb10 when rawb=b10 cross=1 from=1u
  meas tran tb90 when rawb=b90 cross=1 from=1u
  let sha = sbasea - v(xa.shi)
  let shb = sbaseb - v(shib)
  let spka = 0
  let spkb = 0
  let tpka = 0
  let tpkb = 0
  meas tran spka max sha from=1u to=4u
  meas tran spkb max shb from=1u to=4u
  let dsha = deriv(sha)
  let dshb = deriv(shb)
  meas tran tpka when dsha=0 cross=1 from=1.2u to=4u
  meas tran tpkb when dshb=0 cross=1 from=1.2u to=4u
  let rise_ns_a = (ta90 - ta10)*1e9
  let rise_ns_b = (tb90 - tb10)*1e9
  let gain_change_pct = (spkb/spka - 1)*100
  let peak_shift_ns = (tpka - tpkb)*1e9
  echo "rise_ns_a_{$cd}p = $&rise_ns_a"
  echo "rise_ns_b_{$cd}p = $&rise_ns_b"
  echo "gain_change_pct_{$cd}p = $&gain_change_pct"
  echo "peak_shift_ns_{$cd}p = $&peak_shift_ns"
end
.endc
.end
