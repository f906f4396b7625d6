* mca_disc: discriminator of the modchargeamp channel

.subckt mca_disc inp inn vbn hit vdd vss

* --- pfet bias made from vbn --------------------------------------------------------------
* W=1 L=2 at vbn: a quarter-width copy of the mca_bias diode (W=4 L=2, 5 uA); L=2 as the diode
XMB1 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
* pfet unit W/L = 4/2 (diode, tail, I_h stack): strong inversion, small V_DSAT; L=2 halves
* the tail's channel-length modulation across the common modes against L=1
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1

* --- first stage --------------------------------------------------------------------------
* Matched devices are separate instances of one unit, since the kit's V_T depends on W.
* tail: 7 units -> about 7.3 uA; most of the budget (gm of the pair: speed, and H = 2 I_h/gm1)
XMT1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT6 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMT7 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
* input pair, pfet_01v8_lvt: |V_T| ~0.45 V leaves the tail its headroom at cm 0.75 V / 1.7 V
* (pfet_01v8's ~1.0 V does not); WL = 56 um2 each -> 10.9 mV*um / sqrt(56) = 1.46 mV per
* device, 2.1 mV for the pair, the largest share of the offset; W/L = 28.6 for gm/I ~16 at tt
* (gm sets H for a given I_h, the speed, and divides the loads' mismatch); WL kept so the
* input capacitance stays near 90 fF. Four fingers of 10 a side, drawn as two halves of two
* fingers in A B B A between dummies (common centroid); each half shares its drain strip, so
* a and b carry the junction of two 10 um strips
XM1 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.4 ad=5.8 as=11.6 pd=41.16 ps=82.32 nrd=0.00725 nrs=0.00725 nf=4
XM2 b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.4 ad=5.8 as=11.6 pd=41.16 ps=82.32 nrd=0.00725 nrs=0.00725 nf=4
* load unit W/L = 1.5/3: W/L as the former 1.1/2 so V_GS (~0.67 V at tt) leaves the pair its
* V_SD at cm 0.30 V, ss_hot; 4.5 um2 -> 1.8 mV sigma V_T a unit; larger units load a and b
* (W=2 L=4: delay 160 ns at ss_hot)
* diodes: 3 units a side
XM3A a a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM3B a a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM3C a a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM4A b b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM4B b b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM4C b b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
* cross-coupled: 2 units a side, alpha = 2/3: gain (1+alpha)/(1-alpha) over the diodes alone,
* far enough from 1 that mismatch never makes a latch
XM5A b a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM5B b a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM6A a b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM6B a b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1

* --- hysteresis ---------------------------------------------------------------------------
* I_h is steered into the load node that holds the present decision, so H = 2 I_h/gm1 (about
* 6.6 mV at tt) and load mismatch moves both trip points alike. A latching load spread H by
* 2.4 mV sigma.
* I_h: 5 pfet units in series at pb -> about 1/5 of a unit (0.21 uA at tt); from the tail's
* unit so I_h/I_tail holds over process; 5 units put H mid-window at the nominal corners
XMH1 h1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMH2 h2 pb h1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMH3 h3 pb h2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMH4 h4 pb h3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XMH5 h pb h4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
* steering switches, minimum nfet: I_h into a while hit is low (gate o2), into b while hit is
* high (gate hit). nfets so each gate edge couples into its node in the direction of the
* decision (o2 falling pulls a down, hit rising pushes b up), not against it
XMSA a o2 h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1
XMSB b hit h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1

* --- second stage: differential to single-ended -------------------------------------------
* M7, M8: one load unit each, 1/3 of the diodes' current (about 0.6 uA each at balance, 1.7 uA
* idle), matched to the loads as units; their mismatch is divided by the first stage's gain
XM7 p2 a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
XM8 o2 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 nf=1
* pfet mirror 1:1, the pfet unit: pulls o2 to vdd when inp < inn
XM9 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1
XM10 o2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1

* --- output inverter: hit = not o2 ----------------------------------------------------------
* minimum L for speed; W 1 / 2 (p twice n for mobility): sub-ns edges into 20 fF, light load on o2
XMN hit o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
XMP hit o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 nf=1

.ends mca_disc
