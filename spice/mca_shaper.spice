* mca_shaper: pole-zero network and CR-RC^2 shaper of the modchargeamp channel

* ---- two-stage Miller OTA ---------------------------------------------------------------
* inp, inn: inputs (pfet lvt pair, common mode near vref: 0.7-1.1 V over corners);
* out: class-A output. 12 uA: 4 uA tail, 8 uA output stage, all from vbp.
.subckt mca_shaper_ota inp inn out vbp vdd vss
* tail: four 1.6/2 pfet units (4 uA); long for output resistance (CMRR).
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=2 nf=4 ad=0.93 as=1.39 pd=7.56 ps=11.3 nrd=0.045 nrs=0.045
* input pair: pfet_01v8_lvt 40/2 (four 10/2 fingers) at 2 uA each, weak inversion (gm ~ 33
* uS at tt); lvt keeps the tail in saturation with vref at 0.7 V on 1.7 V (ss_cold).
* 80 um2 for offset: lvt's 10.9 mV um gives 1.7 mV for the pair (10/1 gave 4.9 mV: OTA1's
* offset reaches the baseline x 5.6, through stage 2 and Mpz's current in R1, OTA2's x 4.8,
* 37 mV of baseline spread over mismatch at ss_cold, now 14.5 mV).
XM1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
XM2 d2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
* load mirror: nfet 4/15 at 2 uA, large area against the nfet's flicker noise (at 2/2 the
* two loads of OTA1 made ~95 e- each). Each load sits on 100 kOhm (0.2 V): the kit puts a
* load's channel noise at 2.3 x 4kT gm, and the degeneration halves the mirror's output
* noise current (each load ~35 e- undegenerated). 150 kOhm cost OTA1 its linearity: while
* the CSA's edge pulls s1 70 mV down, the pair steers the whole tail into d1, and the drop
* across the diode side's resistor pushed M1 out of saturation (0.80 % FS at
* x_ss_lowrc_cold). The output nfet has another density, so a few mV of systematic offset
* stay, inside the loop.
XM3 d1 d1 n3 vss sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XM4 d2 d1 n4 vss sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XRS3 n3 vss vss sky130_fd_pr__res_high_po_0p35 l=100
XRS4 n4 vss vss sky130_fd_pr__res_high_po_0p35 l=100
* output stage: nfet 8/2 at 8 uA (gm2 ~ 0.12 mS), pfet source of eight 1.6/2 units.
XM5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
XM6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 nf=8 ad=1.86 as=2.32 pd=14.9 ps=18.6 nrd=0.023 nrs=0.023
* Miller compensation: Cc 0.5 pF (GBW = gm1/(2 pi Cc) ~ 10 MHz) with Rz ~ 15 kOhm > 1/gm2, which
* moves the right-half-plane zero into the left half plane.
XRZ d2 cz vss sky130_fd_pr__res_high_po_0p35 l=15
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* estimated wire loads
CWT tail vss 2f
CWD1 d1 vss 2f
CWD2 d2 vss 2f
CWO out vss 3f
.ends mca_shaper_ota

* ---- pole-zero network: Cpz = 80 units || Mpz = 20 x Mf ----------------------------------
* Cpz/Cf = 80/4 = 20 exactly (the same 3.40 um unit, each its own instance); Mpz is twenty
* copies of Mf (pfet_01v8_lvt 1/8), gate vgf, n-well vref, so it carries exactly 20 x Mf's
* current at any amplitude (weak inversion, same gate and well). Top plates face s1.
.subckt mca_shaper_pz csa s1 vgf vref vss
XCPZ1 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ2 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ3 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ4 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ5 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ6 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ7 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ8 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ9 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ10 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ11 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ12 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ13 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ14 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ15 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ16 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ17 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ18 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ19 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ20 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ21 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ22 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ23 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ24 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ25 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ26 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ27 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ28 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ29 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ30 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ31 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ32 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ33 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ34 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ35 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ36 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ37 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ38 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ39 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ40 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ41 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ42 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ43 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ44 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ45 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ46 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ47 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ48 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ49 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ50 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ51 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ52 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ53 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ54 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ55 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ56 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ57 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ58 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ59 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ60 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ61 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ62 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ63 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ64 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ65 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ66 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ67 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ68 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ69 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ70 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ71 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ72 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ73 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ74 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ75 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ76 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ77 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ78 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ79 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCPZ80 csa s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMPZ1 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ2 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ3 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ4 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ5 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ6 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ7 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ8 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ9 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ10 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ11 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ12 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ13 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ14 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ15 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ16 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ17 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ18 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ19 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ20 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* bottom-plate estimate: 80 x 0.7 fF on csa; wire estimates on csa and s1
CBPZ csa vss 56f
CWCSA csa vss 10f
CWS1 s1 vss 10f
.ends mca_shaper_pz

* ---- stage 1 feedback: R1 || C1 ----------------------------------------------------------
* Every time-constant resistor here is res_high_po 1.41 um wide. The kit narrows poly by the
* transistors' poly CD, 3.4 % at 0.35 um (peaking 1.314 us at ff, high RC, 70 C) and 0.8 % at
* 1.41 um. Every C is a single plate or the unit plate, so the RC products track (DR2).
* C1: one 19.69 um plate, 0.79 pF at typ (edge share 1.5%), so the gain follows C1 alone
* (DR1); top plate on the summing node s1.
* R1: 0.416 MOhm (tau1 = R1 C1 = 0.324 us at typ). R1's noise is a current into s1, so it
* falls as R1 rises: stage 1 carries 10 % more of the gain than the plan's split (R1 up and
* C1 down by 1.1), stage 2 10 % less.
.subckt mca_shaper_fb1 s1 st1 vss
XC1 s1 st1 sky130_fd_pr__cap_mim_m3_1 w=19.69 l=19.69
XR1 s1 st1 vss sky130_fd_pr__res_high_po_1p41 l=1800.6
* bottom-plate estimate of C1 on st1 (388 um2 x 12.4 aF + 79 um x 41 aF)
CBP1 st1 vss 8f
.ends mca_shaper_fb1

* ---- stage 2 network: multiple-feedback low-pass, gain 3.36, two real poles at tau --------
* H = -(R2/Ra) / (s^2 R2 R3 Ca Cb + s Cb (R2 + R3 + R2 R3 / Ra) + 1): with gain G,
* Ra = R2/G, R3 = R2/(1 + G) and Ca = (1 + G) Cb give Q = 0.5 with the least total
* capacitance. G = 3.7/1.1 = 3.36 and Cb = 1.40 pF: R2 = tau/Cb = 0.276 MOhm, R3 = 63.2 kOhm,
* Ra = 82.0 kOhm, Ca = 6.11 pF for tau = 0.386 us at typ (every time constant centred between
* the peaking limits over the corners and crossings).
* Resistor noise scales as sqrt(R): Cb = 0.35 pF made ~70 e- of R3's thermal noise alone,
* 0.70 pF ~48 e-. Ra is OTA1's load: at 20 fC it draws 3.4 uA (tt) to 4.4 uA
* (x_ss_lowrc_cold) of OTA1's 8 uA source.
* ports: st1 (input), m2 (middle node), s2 (OTA2's inverting input), shout (OTA2 output)
.subckt mca_shaper_fb2 st1 s2 shout vss
XRA st1 m2 vss sky130_fd_pr__res_high_po_1p41 l=354.2
XR2 shout m2 vss sky130_fd_pr__res_high_po_1p41 l=1194.0
XR3 m2 s2 vss sky130_fd_pr__res_high_po_1p41 l=272.8
* Ca: one 55.1 um plate (6.11 pF) to ground, bottom plate on vss
XCA m2 vss sky130_fd_pr__cap_mim_m3_1 w=55.1 l=55.1
* Cb: one 26.3 um plate (1.40 pF), top plate on the summing node s2
XCB s2 shout sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* bottom-plate estimate of Cb on shout; wire estimates
CBPB shout vss 12.9f
CWM2 m2 vss 5f
CWS2 s2 vss 5f
.ends mca_shaper_fb2

* ---- output filter, outside stage 2's loop: Rf 10 kOhm into Co 2 pF (20 ns at typ) -------
* Above ~2 MHz OTA2's noise on so falls only to a floor of ~20 nV/rtHz that runs past 100 MHz
* (78 of the 239 e- at tt, in quadrature); the filter takes 12 e- off the ENC at tt, 16 at
* ss_hot, and adds 0.04 us of peaking; Co's own kT/C is 14 e- in quadrature.
.subckt mca_shaper_of so shout vss
XRF so shout vss sky130_fd_pr__res_high_po_1p41 l=44.4
* Co: one 31 um plate, bottom plate on vss
XCO shout vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends mca_shaper_of

* ---- the shaper ---------------------------------------------------------------------------
* Keep the stages as separate subcircuits: shaper_loop opens each OTA's loop with these cells.
.subckt mca_shaper csa vref vgf vbn vbp shout vdd vss
XPZ csa s1 vgf vref vss mca_shaper_pz
XA1 vref s1 st1 vbp vdd vss mca_shaper_ota
XF1 s1 st1 vss mca_shaper_fb1
XF2 st1 s2 so vss mca_shaper_fb2
XA2 vref s2 so vbp vdd vss mca_shaper_ota
XOF so shout vss mca_shaper_of
* estimated wire loads between the stages
CWST1 st1 vss 5f
CWSO so vss 5f
CWSH shout vss 5f
.ends mca_shaper
