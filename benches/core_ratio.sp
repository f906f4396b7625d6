modchargeamp core_ratio bench: Cinj/Cf of the CSA core seen from its input
* The core alone at the channel's DC levels; in held by a 0 V source. AC into inj, then into
* out: the ratio of the input currents' imaginary parts is C(in,inj)/C(in,out), every
* coupling counted; ratio_error_pct against 1/4, at 1/(2 pi tau).
* Mf held off (vgf on vref): the kit gives Mf in weak inversion an intrinsic charge between in
* and out that is no capacitor and is common to both paths; printed apart with Mf on
* (ratio_mf_on_error_pct).
* cinj_error_pct: the same charge for a step on inj, with Mf off, against the kit's unit at this
* corner, ca (3.4 + dw)^2 from the kit's own sw_cap_mim_ca and sw_cap_mim_dw (the injector
* bench's cinj_ff), so every extracted coupling from inj into in shows as an error in the
* injected charge.
vdd vdd 0 {vdd}
vin in 0 dc {vdd-0.95} ac 0
vout out 0 dc {vdd-0.97} ac 0
vinj inj 0 dc 0.05 ac 0
* the kit's unit at this corner, in fF, as a voltage
vcunit ncunit 0 dc {sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
vfold fold 0 dc 0.3
vpld pld 0 dc {vdd-0.3}
vcn vcn 0 dc 0.9
vcp vcp 0 dc {vdd-0.8}
vref vref 0 dc {vdd-0.95}
* vgf: Mf's replica at 2 nA (one pfet_01v8_lvt 1/8, source and well on vref), as in the bias
xmg vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
igf vgf 0 dc 2n
xdut in out inj fold pld vdd 0 vcn vcp vgf vref mca_csa_core
.control
save i(vin)
* Mf at its working current
alter vinj ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cinj_on = "$&c"
alter vinj ac = 0
alter vout ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cf_on = "$&c"
alter vout ac = 0
* Mf off
alter igf dc = 0
alter vinj ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cinj_off = "$&c"
alter vinj ac = 0
alter vout ac = 1
ac lin 1 330k 330k
let cf_ff = abs(imag(i(vin)))/(2*pi*330e3)*1e15
let cinj_ff = $cinj_off
let ratio = cinj_ff/cf_ff
let ratio_error_pct = (4*ratio - 1)*100
let cfon = $cf_on
let cinjon = $cinj_on
let cinj_unit_ff = @vcunit[dc]
let cinj_error_pct = (cinj_ff/cinj_unit_ff - 1)*100
let ratio_mf_on_error_pct = (4*cinjon/cfon - 1)*100
echo "core_cinj_ff = $&cinj_ff"
echo "core_cf_ff = $&cf_ff"
echo "core_cf_mf_on_ff = $&cfon"
echo "ratio_mf_on_error_pct = $&ratio_mf_on_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "cinj_unit_ff = $&cinj_unit_ff"
echo "cinj_error_pct = $&cinj_error_pct"
.endc
.end
