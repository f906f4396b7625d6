modchargeamp function_seq bench: the test-mode sequencer in Icarus (d_cosim) fires injector strobes into the transistor channel and counts its hits
* The whole channel as in the function bench (every block as transistors), the sequencer
* rtl/mca_seq.sv in Icarus through d_cosim, compiled from source into the run's folder.
* Power-up: the supply ramps from 0 in 1 us at t = 10 us (the slowest start-up case of the
* startup bench); rst_n rises with the ramp's end, so the 4096-clock wait runs against the
* channel's own start-up. The first run's en rises during the wait: its first strobe comes
* as early as the sequencer allows (the design review, DR9).
* The tester reads the idle shout at the pin 400 us after the ramp (1 nA leakage flowing)
* and sets vth = shout - 4 fC x 20 mV/fC through 10 kOhm, as the function bench does.
* Two runs of n_inj strobe periods at that threshold, read after en falls: 8 fC (a hit
* every strobe), then 2 fC (no hit).
* Figures (run a = 8 fC, b = 2 fC):
*  hits_a, hits_b          the sequencer's count
*  strobes_a, strobes_b    rising strobes at the channel's pin
*  chan_hits_a, chan_hits_b  rising edges of the channel's hit in the run
*  done_a, done_b          done when read (1 or 0)
*  hit_errors   sum over runs of |hits - expected| + |strobes - n_inj|
*               + |chan_hits - expected| + (1 - done), plus one if hit is high at the end
*  first_strobe_us         first strobe, from the ramp's end
*  base_settle_us          from the ramp's end until shi stays within 1 mV of its final
*                          value (idle, after both runs), up to the tester's reading
*  base_first_mv           shi at the first strobe minus that final value
.include spice/mca_csa.spice
.include spice/mca_channel.spice

* the schedule (tup: the ramp's end)
.param tramp=1u tup={10u+tramp} ninj=5
.param t_read={tup+400u} t_en1=20u
.param t_en1off={tup+410u+ninj*32u+8u} t_lvl={t_en1off+2u} t_en2={t_en1off+4u}
.param t_en2off={t_en2+ninj*32u+8u} tend={t_en2off+4u}
* test charges and threshold in fC
.param q_a=8 q_b=2 q_th=4
.param cinj_ff={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
.csparam ninj={ninj}
.csparam tup={tup}
.csparam t_read={t_read}
.csparam t_en2={t_en2}
.csparam tend={tend}
.csparam q_th={q_th}
.csparam vsup={vdd}

vdd vdd 0 pwl(0 0 10u 0 {tup} {vdd})
* detector model
cdet in 0 2p
ileak 0 in 1n
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 pwl(0 {0.05+q_a/cinj_ff} {t_lvl} {0.05+q_a/cinj_ff} {t_lvl+100n} {0.05+q_b/cinj_ff})
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
* vth: 0.3 V until the tester sets it (alter below)
vvth pth 0 0.3
rth pth vth 10k
* the tester's 5 pF probe on shout, which reads the idle baseline there
cprobe shout 0 5p
* hit's load: the sequencer's synchroniser input
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

* the sequencer's tester pins, 10 ns edges
vrstn prstn 0 pwl(0 0 {tup} 0 {tup+10n} {vdd})
ven pen 0 pwl(0 0 {t_en1} 0 {t_en1+10n} {vdd} {t_en1off} {vdd} {t_en1off+10n} 0
+ {t_en2} 0 {t_en2+10n} {vdd} {t_en2off} {vdd} {t_en2off+10n} 0)
* into the sequencer: one threshold at vdd/2 (a band between two gives x, which the
* synchroniser's edge detector never counts)
ain [prstn pen hit] [drstn den dhit] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [drstn den dhit] [dstrobe ddone dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0] seq
* delay above the analog step's 50 ns cap: d_cosim cannot abandon a step, and an output that
* truncates one which the solver then cuts again puts SPICE behind Icarus (time reversal)
.model seq d_cosim simulation="ivlng" sim_args=["function_seq.vvp"] delay=60n
* strobe: a logic output with 2 ns edges through 1 kOhm to the channel's pin
aout [dstrobe] [pst] bout
.model bout dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rst pst strobe 1k
* done and hits, read back as levels
aread [ddone dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0] [done h7 h6 h5 h4 h3 h2 h1 h0] bread
.model bread dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n

.control
* the sequencer compiled from source into the run's folder; a missing .vvp hangs Icarus,
* an empty one stops it at once, so a failed compile leaves an empty one and an error
shell rm -f function_seq.vvp
shell iverilog -g2012 -s function_seq_tb -Pfunction_seq_tb.N_INJ=$&ninj -o function_seq.vvp $ROOT/rtl/mca_seq.sv $ROOT/benches/function_seq_tb.sv || echo "Error: iverilog did not compile the sequencer"
shell test -f function_seq.vvp || cp /dev/null function_seq.vvp
save v(strobe) v(hit) v(xch.shi) v(shout) v(done) v(h7) v(h6) v(h5) v(h4) v(h3) v(h2) v(h1) v(h0)
* the tester reads the idle shout and sets vth
stop when time > $&t_read
tran 10n $&tend 0 50n
let idle_shout_v = v(shout)[length(v(shout))-1]
let vth_v = idle_shout_v - q_th*20e-3
alter vvth dc = $&vth_v
delete all
resume
let n = length(time)
let s = v(strobe) gt 0.5*vsup
let h = v(hit) gt 0.5*vsup
let srise = s[1,n-1]*(1 - s[0,n-2])
let hrise = h[1,n-1]*(1 - h[0,n-2])
let t1 = time[1,n-1]
let win_a = (t1 gt t_read) * (t1 lt t_en2)
let win_b = t1 gt t_en2
let strobes_a = mean(srise*win_a)*length(srise)
let strobes_b = mean(srise*win_b)*length(srise)
let chan_hits_a = mean(hrise*win_a)*length(hrise)
let chan_hits_b = mean(hrise*win_b)*length(hrise)
* the counts as levels, read in the last 1 us before the next en (a) and the end (b)
let hv = v(h0) + 2*v(h1) + 4*v(h2) + 8*v(h3) + 16*v(h4) + 32*v(h5) + 64*v(h6) + 128*v(h7)
let rd_a = (time gt t_en2 - 1u) * (time lt t_en2)
let rd_b = time gt tend - 1u
let hits_a = vecmax(hv*rd_a)
let hits_b = vecmax(hv*rd_b)
let done_a = vecmax(v(done)*rd_a) gt 0.5
let done_b = vecmax(v(done)*rd_b) gt 0.5
let err_a = abs(hits_a - ninj) + abs(strobes_a - ninj) + abs(chan_hits_a - ninj) + 1 - done_a
let err_b = abs(hits_b) + abs(strobes_b - ninj) + abs(chan_hits_b) + 1 - done_b
let hit_errors = err_a + err_b + h[n-1]
* power-up against the wait: the first strobe and the baseline then
let first = vecmin(time + 1*(1 - s))
let first_strobe_us = (first - tup)*1e6
let fin = time gt tend - 2u
let base_final = mean(v(xch.shi)*fin)*length(fin)/(mean(fin)*length(fin))
let pre = (time gt first - 1u) * (time lt first)
let base_first = mean(v(xch.shi)*pre)*length(pre)/(mean(pre)*length(pre))
let base_first_mv = (base_first - base_final)*1e3
let off = (time gt tup) * (time lt t_read) * (abs(v(xch.shi) - base_final) gt 1m)
let base_settle_us = (vecmax(time*off) - tup)*1e6
if base_settle_us lt 0
  let base_settle_us = 0
end
echo "n_inj = $&ninj"
echo "idle_shout_v = $&idle_shout_v"
echo "vth_v = $&vth_v"
echo "hits_a = $&hits_a"
echo "hits_b = $&hits_b"
echo "strobes_a = $&strobes_a"
echo "strobes_b = $&strobes_b"
echo "chan_hits_a = $&chan_hits_a"
echo "chan_hits_b = $&chan_hits_b"
echo "done_a = $&done_a"
echo "done_b = $&done_b"
echo "first_strobe_us = $&first_strobe_us"
echo "base_settle_us = $&base_settle_us"
echo "base_first_mv = $&base_first_mv"
echo "hit_errors = $&hit_errors"
.endc
.end
