* mca_disc: discriminator of the modchargeamp channel (sky130A, 1.8 V)
* Two-stage comparator with hysteresis (Allstot type): pfet_01v8_lvt diff pair (inp, inn) on
* an nfet load of diodes (M3, M4) and a cross-coupled pair (M5, M6); the W ratio
* alpha = W5/W4 = 1.09 sets the hysteresis (a side trips when the other side's current
* exceeds alpha times its own); a differential-to-single-ended gain stage (nfet mirrors M7, M8
* of the two load nodes, pfet mirror M9/M10) and an inverter to a rail-to-rail `hit`.
* hit is HIGH when v(inp) > v(inn) beyond the hysteresis.
* Every current comes from vbn (an nfet_01v8 W=1 L=2 at vbn sinks about 1.06 uA at tt,
* narrow-width V_T): pfet bias 1.06 uA, tail 7 units (about 7.4 uA), second stage about 1 uA.
* Speed: near a trip point the off load node has to climb from the cross device's V_DSAT to
* the diodes' V_T with a net current gm(input) x overdrive, so the delay is set by the
* load-node capacitance over gm(input): small load gates, a wide input pair, most of the
* current in the tail.
* Mirror units are separate instances of one size (sky130 V_T depends strongly on W).
* Junction areas (one finger): ad = as = 0.29*W, pd = ps = 2*(W+0.29), nrd = nrs = 0.29/W;
* two fingers: shared drain ad = 0.29*W/2, pd = W+0.58, two sources as = 0.29*W, ps = 2*W+1.16.
* Ports: inp inn vbn hit vdd vss

.subckt mca_disc inp inn vbn hit vdd vss

* --- pfet bias made from vbn --------------------------------------------------------------
* W=1 L=2 at vbn: a quarter-width copy of the mca_bias diode (W=4 L=2, 5 uA); L=2 as the diode
XMB1 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
* diode pfet, the unit of the tail mirror: W/L = 2/1, strong inversion (small V_DSAT for the tail)
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1

* --- first stage --------------------------------------------------------------------------
* tail: 7 units like MB2 -> about 7.4 uA; most of the budget goes here (gm of the pair = speed)
XMT1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT6 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XMT7 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
* input pair, pfet_01v8_lvt: |V_T| ~0.45 V leaves the tail its headroom at cm 0.75 V / 1.7 V
* (pfet_01v8's ~1.0 V does not); WL = 56 um2 each -> 10.9 mV*um / sqrt(56) = 1.46 mV per
* device, 2.1 mV for the pair; W/L = 14 near weak inversion (high gm/I: speed, and the loads'
* mismatch divided by it); two fingers halve the drain junction on the regenerating nodes;
* WL kept so the input capacitance stays under ~100 fF (about 90 fF measured)
XM1 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 nrd=0.0104 nrs=0.0104 nf=2
XM2 b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 nrd=0.0104 nrs=0.0104 nf=2
* diode loads: W/L = 1.1/2, strong inversion (gm/I well below the pair's, which shrinks both
* their offset share and the hysteresis spread: that share goes as 1/L); small gate (2.2 um2)
* for speed; W/L not smaller so V_GS stays low enough for the pair's V_SD at cm 0.30 V, ss_hot
* (L=2.5 W=0.8 left the pair in triode there: hysteresis 0.6 mV)
XM3 a a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 nf=1
XM4 b b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 nf=1
* cross-coupled pair: alpha = 1.2/1.1 = 1.09 -> hysteresis ~8.6 mV at tt, cm 0.87 V (5.4 mV at
* the worst low common mode, ss_hot 0.30 V); same L as the diodes so alpha is a W ratio
XM5 b a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 nf=1
XM6 a b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 nf=1

* --- second stage: differential to single-ended -------------------------------------------
* M7 copies the inp-side current at (0.42/3)/(1.1/2) ~ 0.25 (about 1 uA when inp < inn):
* minimum W and L=3 keep its share of the budget and its gate load on node a small
XM7 p2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1
* M8 the same on node b: pulls o2 low when the inn side conducts (inp > inn)
XM8 o2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1
* pfet mirror 1:1, W/L = 2/1: pulls o2 to vdd when inp < inn; its offset is divided by the
* first stage's regenerative gain
XM9 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1
XM10 o2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1

* --- output inverter: hit = not o2 ----------------------------------------------------------
* minimum L for speed; W 1 / 2 (p twice n for mobility): sub-ns edges into 20 fF, light load on o2
XMN hit o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
XMP hit o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1

* --- estimated wire loads (until drawn) ------------------------------------------------------
CWPB pb vss 2f   $ estimate: bias wire to eight pfet gates
CWT tail vss 3f  $ estimate: tail node between the two 28 um input devices
CWA a vss 2f     $ estimate: load node a, three gates and three drains
CWB b vss 2f     $ estimate: load node b, three gates and three drains
CWP2 p2 vss 1f   $ estimate: pfet mirror gate wire
CWO2 o2 vss 1f   $ estimate: second-stage output to the inverter
CWH hit vss 2f   $ estimate: output wire inside the block

.ends mca_disc
