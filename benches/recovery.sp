modchargeamp recovery bench: two 20 fC charges 100 us apart through the whole channel (design review DR9)
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
cdet in 0 2p
ileak 0 in 1n
iq1 0 in pulse(0 4u 5u 1n 1n 4n 1)
iq2 0 in pulse(0 4u 105u 1n 1n 4n 1)
vlo plo 0 0
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.75
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 pulse(0 {vdd} 205u 2n 2n 16u 32u 4)
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* the shout pin's load in the dosimeter, its pad and ESD (about 1 pF): the figure is the dosimeter's
cpad shout 0 1p
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

* replicas for V_DSAT
* Devices inside drawn leaves are renumbered in their extractions, so each source and cascode
* has a replica here of its size whose terminals copy the real nodes through E sources: at the
* same V_GS and V_DS it carries the same current and has the same V_DSAT, and it loads no node
* of the IP. The fold sink and the p source are in mca_csa_src, the vref replica's sink MRS in
* mca_bias (gate rsf, source rsn).
encd rncd 0 xch.out 0 1
encg rncg 0 xch.vcn 0 1
encs rncs 0 xch.xcsa.fold 0 1
xrnc rncd rncg rncs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
epcd rpcd 0 xch.out 0 1
epcg rpcg 0 xch.vcp 0 1
epcs rpcs 0 xch.xcsa.pld 0 1
xrpc rpcd rpcg rpcs vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018
esnd rsnkd 0 xch.xcsa.fold 0 1
esng rsnkg 0 xch.xcsa.xsrc.vsnf 0 1
esns rsnks 0 xch.xcsa.xsrc.ns 0 1
xrsink rsnkd rsnkg rsnks 0 sky130_fd_pr__nfet_01v8 w=360 l=2 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7 nrd=0.0008 nrs=0.0008
epld rpld 0 xch.xcsa.pld 0 1
eplg rplg 0 xch.xcsa.xsrc.vbpf 0 1
xrpl rpld rplg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=15 ad=3.71 as=3.25 pd=28.6 ps=25.0 nrd=0.012 nrs=0.012
ersd rrsd 0 xch.xbias.xr 0 1
ersg rrsg 0 xch.xbias.rsf 0 1
erss rrss 0 xch.xbias.rsn 0 1
xrrs rrsd rrsg rrss 0 sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006

.control
save v(xch.out) v(xch.shi) v(xch.xcsa.fold) v(xch.xcsa.xsrc.ns) v(xch.xcsa.pld) v(vdd)
save v(xch.xbias.xr) v(xch.xbias.rsn)
save @m.xrsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xrpl.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xrpc.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrrs.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 320u 0 20n
meas tran obase avg v(xch.out) from=3u to=4.9u
meas tran omin min v(xch.out) from=5u to=6u
meas tran sbase1 avg v(xch.shi) from=3u to=4.9u
meas tran spk1 min v(xch.shi) from=5u to=10u
meas tran sbase2 avg v(xch.shi) from=102u to=104.9u
meas tran spk2 min v(xch.shi) from=105u to=110u
meas tran oend avg v(xch.out) from=104u to=104.9u
meas tran tk1 min v(xch.shi) from=205u to=213u
meas tran tk2 min v(xch.shi) from=237u to=245u
meas tran tk3 min v(xch.shi) from=269u to=277u
meas tran tk4 min v(xch.shi) from=301u to=309u
let dev = abs(v(xch.out) - obase)
meas tran trec when dev=5m fall=last from=5u to=104.9u
let out_step_mv = (obase - omin)*1e3
let recover_us = (trec - 5u)*1e6
let out_resid_mv = (oend - obase)*1e3
let peak1_mv = (sbase1 - spk1)*1e3
let peak2_mv = (sbase2 - spk2)*1e3
let pair_error_pct = (peak2_mv - peak1_mv)/peak1_mv*100
let train1_mv = (sbase1 - tk1)*1e3
let train2_mv = (sbase1 - tk2)*1e3
let train3_mv = (sbase1 - tk3)*1e3
let train4_mv = (sbase1 - tk4)*1e3
let e2 = (train2_mv - train1_mv)/train1_mv*100
let e3 = (train3_mv - train1_mv)/train1_mv*100
let e4 = (train4_mv - train1_mv)/train1_mv*100
let train_error_pct = e2
if abs(e3) gt abs(train_error_pct)
  let train_error_pct = e3
end
if abs(e4) gt abs(train_error_pct)
  let train_error_pct = e4
end
echo "out_step_mv = $&out_step_mv"
echo "recover_us = $&recover_us"
echo "out_resid_mv = $&out_resid_mv"
echo "peak1_mv = $&peak1_mv"
echo "peak2_mv = $&peak2_mv"
echo "pair_error_pct = $&pair_error_pct"
echo "train1_mv = $&train1_mv"
echo "train2_mv = $&train2_mv"
echo "train3_mv = $&train3_mv"
echo "train4_mv = $&train4_mv"
echo "train_error_pct = $&train_error_pct"

* headroom of each source and cascode, least over the run
let hsink = (v(xch.xcsa.fold) - v(xch.xcsa.xsrc.ns) - abs(@m.xrsink.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let hpl = (v(vdd) - v(xch.xcsa.pld) - abs(@m.xrpl.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let hrs = (v(xch.xbias.xr) - v(xch.xbias.rsn) - abs(@m.xrrs.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let hnc = (v(xch.out) - v(xch.xcsa.fold) - abs(@m.xrnc.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let hpc = (v(xch.xcsa.pld) - v(xch.out) - abs(@m.xrpc.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
meas tran least_msink min hsink from=3u to=320u
meas tran least_mpl min hpl from=3u to=320u
meas tran least_mnc min hnc from=3u to=320u
meas tran least_mpc min hpc from=3u to=320u
meas tran least_mrs min hrs from=3u to=320u
let headroom_min_mv = least_msink
if least_mpl lt headroom_min_mv
  let headroom_min_mv = least_mpl
end
if least_mnc lt headroom_min_mv
  let headroom_min_mv = least_mnc
end
if least_mpc lt headroom_min_mv
  let headroom_min_mv = least_mpc
end
if least_mrs lt headroom_min_mv
  let headroom_min_mv = least_mrs
end
echo "headroom_msink_mv = $&least_msink"
echo "headroom_mpl_mv = $&least_mpl"
echo "headroom_mnc_mv = $&least_mnc"
echo "headroom_mpc_mv = $&least_mpc"
echo "headroom_mrs_mv = $&least_mrs"
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
