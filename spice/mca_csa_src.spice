* mca_csa_src: the CSA's fold sink, p source and their bias filters
* Sink 75 uA at fold = M1 60 uA + output branch 15 uA (tt). vbn: bias diode 4/2 at 5 uA;
* vbp: 1.6/2 pfet units at 1 uA.

.subckt mca_csa_src fold pld vdd vss vbp
* fold sink, 75 uA: ninety fingers of 4/2 over fifteen 25 um res_high_po units in parallel
* (1.6 kOhm, 0.12 V), biased by the local reference below (a 1:15 copy, each unit at 5 uA as
* its own). Ninety fingers keep V_DSAT near 70-80 mV (fifteen gave ~140 mV and left the
* sink under 20 mV of headroom at the fold). With gm R ~2.2 the sink's noise and any noise
* on its gate reach the fold node weaker than M1's, and the wide gate has little flicker.
* Drawn in three rows of 14 and 16 fingers with MSD's two fingers between them; each
* segment ends in a dummy finger shorted to its outer strip (dropped by LVS).
XMSINK fold vsnf ns vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7 nrd=0.0008 nrs=0.0008
XRSS1  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS2  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS3  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS4  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS5  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS6  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS7  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS8  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS9  ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS10 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS11 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS12 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS13 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS14 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
XRSS15 ns vss vss sky130_fd_pr__res_high_po_0p35 l=25
* local reference of the sink: five 1.6/2 pfet units from vbp (5 uA) into six 4/2 nfet
* fingers on one 25 um unit, so the sink copies it 15:1 at the same density and drop.
XMSR vsn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=5 ad=1.39 as=1.86 pd=10.1 ps=13.4 nrd=0.036 nrs=0.036
XMSD vsn vsn nsr vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.012 nrs=0.012
XRSR nsr vss vss sky130_fd_pr__res_high_po_0p35 l=25

* p source, 15 uA: fifteen 1.6/2 pfet units at 1 uA (the vref replica has two); long for
* output resistance at pld.
XMPL pld vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=15 ad=3.71 as=3.25 pd=28.6 ps=25.0 nrd=0.012 nrs=0.012

* Bias filters. A 1:15 mirror multiplies its reference's noise current by 15: unfiltered,
* the bias's flicker and thermal noise set ENC near 1600 e-. The sink's gate: 1 MOhm
* (res_high_po 0.35 um) into ~40 pF of nfet_01v8_lvt gate (inverted at ~0.7 V; MOS
* capacitance is eight times the MIM's density and its bias dependence does not matter
* here), corner ~4 kHz. The p source's gate: 3.7 MOhm into ~7 pF of pfet_01v8_lvt gate.
* The resistor's noise at the gate, sqrt(4kT/R)/(wC), falls with C and with sqrt(R).
* Keep CFP small and raise RFP instead: CFP's charge after power-up flows back through vbp
* into the bias's pfet diode, and three times the capacitance held the reference current
* off by more than 5 % for 20-28 us (startup bench, 1 us ramp, ss_cold and x_ff_highrc_cold).
* CFN stops at twice its former size: three times took the channel's start-up to 309 us at
* x_ff_highrc_cold.
* RFN, 1000 um, in ten 100 um segments: the drawn array of 100 um strips joined in series
* holds RFN and RFP side by side.
XRFN1 vsn rfn1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN2 rfn1 rfn2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN3 rfn2 rfn3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN4 rfn3 rfn4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN5 rfn4 rfn5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN6 rfn5 rfn6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN7 rfn6 rfn7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN8 rfn7 rfn8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN9 rfn8 rfn9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFN10 rfn9 vsnf vss sky130_fd_pr__res_high_po_0p35 l=100
XCFN1 vss vsnf vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=15 nf=4 ad=11.6 as=17.4 pd=82 ps=123 nrd=0.004 nrs=0.004
XCFN2 vss vsnf vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=15 nf=4 ad=11.6 as=17.4 pd=82 ps=123 nrd=0.004 nrs=0.004
XCFN3 vss vsnf vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=15 nf=4 ad=11.6 as=17.4 pd=82 ps=123 nrd=0.004 nrs=0.004
XCFN4 vss vsnf vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=15 nf=4 ad=11.6 as=17.4 pd=82 ps=123 nrd=0.004 nrs=0.004
* RFP, 4000 um: forty 100 um segments
XRFP1 vbp rfp1 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP2 rfp1 rfp2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP3 rfp2 rfp3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP4 rfp3 rfp4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP5 rfp4 rfp5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP6 rfp5 rfp6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP7 rfp6 rfp7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP8 rfp7 rfp8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP9 rfp8 rfp9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP10 rfp9 rfp10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP11 rfp10 rfp11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP12 rfp11 rfp12 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP13 rfp12 rfp13 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP14 rfp13 rfp14 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP15 rfp14 rfp15 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP16 rfp15 rfp16 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP17 rfp16 rfp17 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP18 rfp17 rfp18 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP19 rfp18 rfp19 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP20 rfp19 rfp20 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP21 rfp20 rfp21 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP22 rfp21 rfp22 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP23 rfp22 rfp23 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP24 rfp23 rfp24 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP25 rfp24 rfp25 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP26 rfp25 rfp26 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP27 rfp26 rfp27 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP28 rfp27 rfp28 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP29 rfp28 rfp29 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP30 rfp29 rfp30 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP31 rfp30 rfp31 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP32 rfp31 rfp32 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP33 rfp32 rfp33 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP34 rfp33 rfp34 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP35 rfp34 rfp35 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP36 rfp35 rfp36 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP37 rfp36 rfp37 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP38 rfp37 rfp38 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP39 rfp38 rfp39 vss sky130_fd_pr__res_high_po_0p35 l=100
XRFP40 rfp39 vbpf vss sky130_fd_pr__res_high_po_0p35 l=100
* CFP in four 15 um fingers, the width of CFN's column
XCFP vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.005 nrs=0.005

.ends mca_csa_src
