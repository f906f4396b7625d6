mca_baseline design bench: the idle shaper output split into its DC terms, one seed a run
* Whole channel (every block as transistors) with the pulse bench's detector model, tester
* pins and loads, idle (1 nA leakage flowing), one operating point. With R3 carrying no DC
* current (s2 is a gate) m2 = s2, and Ra, R2 give shi = m2 + g2 (m2 - st1), g2 = R2/Ra
* (3.7 nominal; taken per run from the node voltages), so exactly
*   shi = vref + (1 + g2)(s2 - vref) - g2 (s1 - vref) + g2 (s1 - st1)
* Figures (mV unless named):
*  base_v, vref_v   idle shi and vref (= vbl)
*  vref_in          vref - in: the CSA input's distance from its replica
*  t_os2            (1 + g2)(s2 - vref): OTA2's offset times its DC noise gain
*  t_os1            -g2 (s1 - vref): OTA1's offset times stage 2's gain
*  t_r1             g2 (s1 - st1): Mpz's DC current in R1, times stage 2's gain
*  os1, os2         s1 - vref, s2 - vref (each OTA's input offset, inside its loop)
*  ipz_na, imf_na   Mpz's (twenty devices) and Mf's DC currents; pz_ratio = ipz/imf
*  s1_in            s1 - in: Mpz's source against Mf's (moves Mpz's current as exp(x/UT))
*  g2               R2/Ra as the run finds it
* Over seeds 1-30 (tools/run_block.sh mca_baseline_tb CORNER SEED), tools/baseline_terms.py
* gives each term's sigma, correlation and share of the spread.
.include kit.spice
.include spice/mca_bias.spice
.include spice/mca_csa_core.spice
.include spice/mca_csa_src.spice
.include spice/mca_shaper.spice
.include spice/mca_disc.spice
.include spice/mca_injector.spice
.include spice/mca_range.spice
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model, idle
cdet in 0 2p
ileak 0 in 1n
* tester pins and loads as in the pulse bench (the shout pin's pad, 1 pF)
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.09
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
cpad shout 0 1p
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
op
let vref = v(vbl)
let g2 = (v(xch.shi) - v(xch.xsh.xf2.m2))/(v(xch.xsh.xf2.m2) - v(xch.xsh.st1))
let base_v = v(xch.shi)
let vref_v = vref
let vref_in = (vref - v(in))*1e3
let os1 = (v(xch.xsh.s1) - vref)*1e3
let os2 = (v(xch.xsh.s2) - vref)*1e3
let t_os2 = (1 + g2)*(v(xch.xsh.xf2.m2) - vref)*1e3
let t_os1 = -g2*os1
let t_r1 = g2*(v(xch.xsh.s1) - v(xch.xsh.st1))*1e3
let resid = (base_v - vref)*1e3 - t_os2 - t_os1 - t_r1
let s1_in = (v(xch.xsh.s1) - v(in))*1e3
* Mpz: drain on csa (out), source on s1; the sum of the twenty devices' drain currents
let ipz_na = -1e9*(@m.xch.xsh.xpz.xmpz1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz6.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz7.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz8.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz10.msky130_fd_pr__pfet_01v8_lvt[id])
let ipz_na = ipz_na - 1e9*(@m.xch.xsh.xpz.xmpz11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz12.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz13.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz14.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz15.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz16.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz17.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz18.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz19.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xch.xsh.xpz.xmpz20.msky130_fd_pr__pfet_01v8_lvt[id])
let imf_na = -1e9*@m.xch.xcsa.xcore.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let pz_ratio = ipz_na/imf_na
echo "base_v = $&base_v"
echo "vref_v = $&vref_v"
echo "vref_in = $&vref_in"
echo "t_os2 = $&t_os2"
echo "t_os1 = $&t_os1"
echo "t_r1 = $&t_r1"
echo "resid = $&resid"
echo "os1 = $&os1"
echo "os2 = $&os2"
echo "s1_in = $&s1_in"
echo "ipz_na = $&ipz_na"
echo "imf_na = $&imf_na"
echo "pz_ratio = $&pz_ratio"
echo "g2 = $&g2"
.endc
.end
