modchargeamp known answer: Mf alone with its shot noise counted in full (benches/wi_shot.ngs)
* Mf (pfet_01v8_lvt 1/8) near the channel's typical bias: source and well 0.85 V, V_SD 15.1 mV,
* gate at the level of a one-unit replica at 2.26 nA. The deck prints the total noise current
* of Mf plus the added generator, and the full shot noise 2qI coth(V_SD/2U_T) from Mf's own
* current, its V_SD as set here and kT/q at 27 C; and the total against 4kT g_ds, the same
* noise at V_SD = 0 (the test runs a copy with V_SD 0.2 mV).
.param vs=0.85 vsd=0.0151 isat=2.26n
.csparam vsdv={vsd}

* Mf's gate: a diode-connected unit at I_sat sets the level, then a quiet source holds it
vsrc s 0 {vs}
xmg gd gd s s sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
igs gd 0 {isat}
vgate g 0 0

* Mf, its drain held by an ammeter, sensed at 1 V/A
xmf d g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vdrn d 0 {vs-vsd}
hsense sense 0 vdrn 1

* the replica and the generator, as the noise bench has them
xrmf rmfd rmfg rmfs rmfb sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vrmfd rmfd 0 0
vrmfg rmfg 0 0 ac 0
vrmfs rmfs 0 0
vrmfb rmfb 0 0
hrmf rmfo 0 vrmfd 1
bwiut wiut 0 v = 8.617333262e-5*(temper + 273.15)
vgmf gmf 0 0
rgmf gmf 0 1e18
hgmf gmfo 0 vgmf 1
fgmf s d vgmf 1
vnin nin 0 0 ac 0
rnin nin 0 1

.control
setcs mca_root = "$ROOT"
* hold the gate at the diode's level
op
let vgd = v(gd)
alter vgate dc = $&vgd

set wi_d = d
set wi_g = g
set wi_s = s
set wi_b = s
set wi_vd = vrmfd
set wi_vg = vrmfg
set wi_vs = vrmfs
set wi_vb = vrmfb
set wi_sense = rmfo
set wi_ut = wiut
set wi_units = 1
set wi_gen = rgmf
set wi_gsense = gmfo
source $mca_root/benches/wi_shot.ngs

* Mf's own current and output conductance at its operating point
op
let i_mf = i(vdrn)
set i_mfv = "$&i_mf"
let gds_mf = @m.xmf.msky130_fd_pr__pfet_01v8_lvt[gds]
set gds_mfv = "$&gds_mf"

* the total noise current: the kit's model plus the generator
noise v(sense) vnin dec 1 300k 300k
let total_psd = onoise_spectrum*onoise_spectrum
let ut = 1.380649e-23*300.15/1.602177e-19
let x = vsdv/ut
let full_psd = 2*1.602177e-19*$i_mfv*(exp(x) + 1)/(exp(x) - 1)
let ratio = total_psd/full_psd
* near V_SD = 0 the full shot noise is the channel's thermal noise, 4kT g_ds
let ratio_thermal = total_psd/(4*1.380649e-23*300.15*$gds_mfv)
let i_na = $i_mfv*1e9
let if_na = $wi_if*1e9
let ir_na = $wi_ir*1e9
let total_rthz = sqrt(total_psd)
let full_rthz = sqrt(full_psd)
echo "i_na = $&i_na"
echo "if_na = $&if_na"
echo "ir_na = $&ir_na"
echo "kit_psd = $wi_kit"
echo "added_psd = $wi_added"
echo "total_rthz = $&total_rthz"
echo "full_rthz = $&full_rthz"
echo "ratio = $&ratio"
echo "ratio_thermal = $&ratio_thermal"
.endc
.end
