* mca_bias: bias generator of the modchargeamp channel
* nfet beta multiplier on res_high_po (5 uA) with start-up; cascode biases; replicas vref
* (2:15 copy of the CSA input branch) and vgf (weak-inversion lvt replica of Mf: I_sat ~2.1 nA
* at tt); a power-on pulse holds vgf low for about 0.1 ms so Mf sets the CSA's DC.
* Sizes in um (scale 1e-6). Junctions: 0.29 um of diffusion a strip.

.subckt mca_bias vdd vss vbn vbp vcn vcp vgf vref

* ---- beta multiplier, 5 uA a branch -------------------------------------------------
* MN1: the nfet diode of the reference (W/L = 4/2), whose gate voltage vbn carries out
* (filtered below): long for mirror accuracy and output resistance.
XMN1 nbi nbi vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* MN2: 4 x MN1 (K = 4) with Rs in its source; K = 4 gives (1 - 1/sqrt(K))^2 = 1/4. Four
* fingers of MN1's 4 um, two on either side of it, for a common centroid.
XMN2 pbi nbi ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.018 nrs=0.018
* Rs: res_high_po 0.35 um, sets I_ref = 5 uA at tt (12.9 um since MN2 is drawn in MN1's
* 4 um fingers: the 14 um it had with 8 um fingers then gave 4.47 uA).
XRS ns vss vss sky130_fd_pr__res_high_po_0p35 l=12.9
* pfet mirror: MP2 is the pfet diode behind vbp (W/L = 8/2 as five 1.6 um fingers, the pfet unit of
* 1 uA that the CSA's p source and the vref replica are counted in); MP1 copies it into MN1.
XMP1 nbi pbi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=5 ad=1.39 as=1.86 pd=10.1 ps=13.4 nrd=0.036 nrs=0.036
XMP2 pbi pbi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=5 ad=1.39 as=1.86 pd=10.1 ps=13.4 nrd=0.036 nrs=0.036

* ---- output filters -------------------------------------------------------------------
* Every mirror downstream multiplies the reference's noise current by its ratio (up to 15
* in the CSA): vbn and vbp leave through 1 MOhm (res_high_po 0.35 um) into ~7 pF of lvt
* MOS gate capacitance (inverted at these levels; eight times the MIM's density), a
* corner near 20 kHz, below the shaper's band. The beta multiplier's own loop and its
* start-up detector use the unfiltered nodes nbi and pbi. Every such capacitor is two
* 28/16.07 fingers: with wider fingers the middle of the diffusion lies 15 um or more from
* the tap ring, which the latch-up rule forbids.
XRFVN nbi vbn vss sky130_fd_pr__res_high_po_0p35 l=1000
XCFVN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005
XRFVP pbi vbp vss sky130_fd_pr__res_high_po_0p35 l=1000
XCFVP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005

* ---- start-up -------------------------------------------------------------------------
* MSP: weak always-on pull-up of node st, two 0.42/10 pfets in series (~0.55 uA at tt, as one
* 0.42/20 carried); MSD pulls st low once vbn has risen (the loop conducts), which turns MST off
* and lets the loop go. Keep 0.42 um pfets at 10 um or shorter: the kit's bin above 8 um has a
* Pclm that falls with length and turns negative near 19 um at ss, where ngspice stops on its
* model check.
XMSP1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMSP2 st vss sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMSD st nbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* MST: pulls the pfet diode's gate down while st is high, so the pfets conduct and vbn rises.
XMST pbi st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- cascode biases ------------------------------------------------------------------
* vcn: two pfet units (2 uA) into a diode at the CSA n-cascode's density (8/0.5 at 15 uA
* -> 1.07/0.5 at 2 uA) on 131 kOhm, so the fold node sits ~0.26 V up: enough for the fold
* sink (V_DSAT ~80 mV over its 0.12 V degeneration) and no more, because the n-cascode's
* drain (out) falls to ~0.44 V at x_ss_lowrc_cold after 20 fC.
XMVCNS vcnd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=2 nf=2 ad=0.46 as=0.93 pd=3.78 ps=7.56 nrd=0.09 nrs=0.09
XMVCN vcnd vcnd vcns vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.5 ad=0.31 as=0.31 pd=2.72 ps=2.72 nrd=0.27 nrs=0.27
XRVCN vcns vss vss sky130_fd_pr__res_high_po_0p35 l=140
* vcp: pfet diode at the p-cascode's density (16/0.5 at 15 uA -> 2.7/0.5 at 2.5 uA) under
* 131 kOhm from vdd: vcp = vdd - 0.33 V - Vsg, so the p source (V_DSAT ~0.2 V) keeps its
* margin at ss_cold.
XRVCP vdd vcps vss sky130_fd_pr__res_high_po_0p35 l=140
XMVCP vcpd vcpd vcps vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.78 as=0.78 pd=6.18 ps=6.18 nrd=0.107 nrs=0.107
XMVCPS vcpd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* cascode gate filters: 1 MOhm into ~7 pF of lvt MOS gate (the diodes' noise on a
* cascode gate reaches the fold node: ~65 e- each unfiltered)
XRFCN vcnd vcn vss sky130_fd_pr__res_high_po_0p35 l=1000
XCFCN vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005
XRFCP vcpd vcp vss sky130_fd_pr__res_high_po_0p35 l=1000
XCFCP vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005

* ---- vref: the CSA input branch at 2/15 of its currents, closed on itself -------------
* M1's and the output branch's devices are the CSA's own at 2/15, counted in the same units
* (same finger widths), and the sink is fed as the CSA's is: from vbp through a degenerated
* local reference.
* Fed from vbn instead, the beta multiplier's own mismatch (MN1 against MP1) moved vref
* and not in, about 1.6 mV rms of vref - in at tt.
* MR1: four of M1's thirty 13.33 um fingers (M1 60 uA -> 8 uA), gate on vref.
XMR1 xr vref vdd vdd sky130_fd_pr__pfet_01v8 w=53.333 l=0.5 nf=4 ad=7.73 as=11.6 pd=55.7 ps=83.5 nrd=0.0054 nrs=0.0054
* local reference of the sink, exactly the CSA's: five 1.6/2 pfet units from vbp (5 uA) into six
* 4/2 nfet fingers on one 25 um unit, the same density and drop as its MSD.
XMRSR rsd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=5 ad=1.39 as=1.86 pd=10.1 ps=13.4 nrd=0.036 nrs=0.036
XMRSD rsd rsd rsr vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.012 nrs=0.012
XRRSR rsr vss vss sky130_fd_pr__res_high_po_0p35 l=25
* its filter: 1 MOhm into ~7 pF of lvt gate, so the diode's noise does not reach vref
* (bypassed while por is high, below)
XRRF rsd rsf vss sky130_fd_pr__res_high_po_0p35 l=1000
XCRF vss rsf vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005
* MRS: 2/15 of the CSA's sink (twelve of its ninety 4/2 fingers over two of its fifteen 25 um
* units, 10 uA), so it copies MRSD 2:1 at the sink's own V_DSAT and degeneration. Two 4/2
* fingers on 7.5 x 2 kOhm sat at triode's edge at ss_cold (1 mV of V_DS - V_DSAT) and carried
* 7.9 uA against 8.2 uA.
XMRS xr rsf rsn vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006
XRRS1 rsn vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRRS2 rsn vss vss sky130_fd_pr__res_high_po_0p35 l=25
* MRC: n-cascode copy at 2 uA (8/0.5 at 15 uA -> 1.07/0.5): holds xr at the fold's level,
* so MR1 sees M1's V_SD.
XMRC vref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.5 ad=0.31 as=0.31 pd=2.72 ps=2.72 nrd=0.27 nrs=0.27
* MRL: two pfet units 1.6/2 at 1 uA (the CSA's p source is fifteen), with its cascode
* (16/0.5 at 15 uA -> 2.13/0.5).
XMRL xrp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=2 nf=2 ad=0.46 as=0.93 pd=3.78 ps=7.56 nrd=0.09 nrs=0.09
XMRPC vref vcp xrp vdd sky130_fd_pr__pfet_01v8 w=2.13 l=0.5 ad=0.62 as=0.62 pd=4.84 ps=4.84 nrd=0.136 nrs=0.136
* CREF: the loop's dominant pole (~15 MHz unity gain against ~150 MHz at xr; the plate
* grows with MR1's gm) and the reference's filter; to vdd so vref follows the supply as
* the CSA input does.
XCREF vdd vref sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9

* ---- vgf: weak-inversion replica of Mf ----------------------------------------------
* Ten units of Mf (pfet_01v8_lvt 1/8), sources and wells on vref, gates and drains on
* vgf, carrying ten times Mf's saturation current (pulse bench: 2.12 nA at tt, 1.84 nA at
* ss_cold and 1.78 nA at x_ff_highrc_cold, the lowest nominal).
XMG1  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG2  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG3  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG4  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG5  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG6  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG7  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG8  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG9  vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMG10 vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* its sink, ~23 nA: sixteen 2/14.5 nfets in series on vbn (W/L = 2/232 against the vbn
* diode's 4/2, near the same inversion level). 2 um wide rather than 0.42: the narrow
* sink's ratio to the 4 um diode moved by 38 % between ss and ff, so the fast and typical
* corners carried 15-25 % more I_sat (and Mf noise) than ss_cold, which sets the floor.
* Length set by that floor: over 30 seeds at ss_cold ln(I_sat) spreads ~10 % rms (mostly
* Mf's own lvt mismatch and the CSA's sink reference), and the lowest seed fell between
* 0.71 and 0.80 x nominal as unrelated netlist changes reordered the draws; 1.84 nA
* nominal at ss_cold keeps 0.71 x at the 1.3 nA floor (the lowest of 90 seeds at ss_cold,
* ss_hot and x_ff_highrc_cold is 1.43 nA).
* No single device this long: a 0.42/20 nfet has no operating point at ss, 0 C in the
* kit's model.
XMGS1 vgf vbn gs1 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS2 gs1 vbn gs2 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS3 gs2 vbn gs3 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS4 gs3 vbn gs4 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS5 gs4 vbn gs5 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS6 gs5 vbn gs6 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS7 gs6 vbn gs7 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS8 gs7 vbn gs8 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS9 gs8 vbn gs9 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS10 gs9 vbn gs10 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS11 gs10 vbn gs11 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS12 gs11 vbn gs12 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS13 gs12 vbn gs13 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS14 gs13 vbn gs14 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS15 gs14 vbn gs15 vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMGS16 gs15 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=14.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* CGF: holds vgf to vref at high frequency (Mf's Vsg steady against vref's noise).
XCGF vref vgf sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- power-on pulse: vgf low for about 0.1 ms ----------------------------------------
* CPON (~14 pF of lvt nfet gate, two units) charges from MPON (0.42/10 on pbi, ~0.1 uA once
* the reference runs); while it is below the inverter's threshold, por is high and MPD pulls
* vgf to vss (Mf fully on). The pulse outlasts the CSA's own bias filters (1 MOhm into 20 pF
* at the sink's gate), so in and out follow them through Mf; released earlier, in was left
* tens of mV off and crept back at (I_sat - I_leak)/C_in, ~0.3 mV/us, for up to 290 us.
* MPON is one device. A 0.42/20 (~50 nA into one CPON unit) sits where the kit's Pclm turns
* negative at ss, and a series stack of shorter ones leaves its middle node defined only by
* subthreshold leakage while pbi is high: two 0.42/10 in series made the channel's operating
* point fail gmin stepping at ff_cold and x_ff_highrc_cold (source stepping found it), and
* four 0.42/5 failed at tt and left por high (vgf 0.011 V, pulse bench). So the device is
* half as long and CPON twice as large, for the same pulse.
* Its gate is on pbi, not on the filtered vbp: vbp's bypass switch is closed by por itself,
* and with MPON on vbp the operating point failed at ss_hot and fell back to a transient one
* with por still high (vgf 0.015 V).
XMPON pon pbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XCPON1 vss pon vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005
XCPON2 vss pon vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=16.07 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.005 nrs=0.005
XMPI1 por pon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMNI1 por pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMPD vgf por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* filter bypass while por is high: each output filter's capacitor charges through a switch
* instead of 1 MOhm, so the filters do not feed their charging current back into the loop
* nodes for tens of microseconds after power-up (the reference crept for ~20 us at ff with
* high resistors). nfets, gate on por (Vgs >= 0.8 V at every level bypassed); L = 1 for
* pA leakage across the 1 MOhm when off.
XMBVN nbi por vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMBVP pbi por vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMBCN vcnd por vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMBCP vcpd por vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMBRS rsd por rsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.ends mca_bias
