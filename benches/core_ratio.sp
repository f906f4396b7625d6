modchargeamp core_ratio bench: Cinj/Cf of the CSA core seen from its input, in both ranges
* The core alone at the channel's DC levels; in held by a 0 V source. AC into inj, then into
* out: the ratio of the input currents' imaginary parts is C(in,inj)/C(in,out), every
* coupling counted, at 1/(2 pi tau). The normal range (rngp low, rngn high, vgfx on vdd)
* joins cfx to in, so a coupling from inj or out to cfx counts as one to in; its ratio is
* held to 1/4 (ratio_error_pct). The high range (rngp high, rngn low, vgfx on vgf) joins
* cfx to out, and Cf with Cfx is held to 16 units (ratio_high_error_pct).
* Mf held off (vgf on vref): the kit gives Mf in weak inversion an intrinsic charge between in
* and out that is no capacitor and is common to both paths; printed apart with Mf on
* (ratio_mf_on_error_pct).
* cinj_error_pct: the charge for a step on inj in the normal range, with Mf off, against the
* kit's unit at this corner, ca (3.4 + dw)^2 from the kit's own sw_cap_mim_ca and
* sw_cap_mim_dw (the injector bench's cinj_ff). inj_coupling_ff is the same charge less the
* unit: every extracted coupling from inj into in and cfx, in fF.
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
* range controls, rail to rail from vrng (0 normal, 1 high); vgfx follows vgf in the high
* range, vdd otherwise
vrng rng 0 dc 0
brngp rngp 0 v = v(vdd) * v(rng)
brngn rngn 0 v = v(vdd) * (1 - v(rng))
bgfx vgfx 0 v = v(vgf) + (v(vdd) - v(vgf)) * (1 - v(rng))
xdut in out inj fold pld vdd 0 vcn vcp vgf vref vgfx rngp rngn mca_csa_core
.control
save i(vin)

* normal range, Mf at its working current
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

* normal range, Mf off
alter igf dc = 0
alter vinj ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cinj_off = "$&c"
alter vinj ac = 0
alter vout ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cf_off = "$&c"
alter vout ac = 0

* high range, Mf and its three units off
alter vrng dc = 1
alter vinj ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cinj_hi = "$&c"
alter vinj ac = 0
alter vout ac = 1
ac lin 1 330k 330k
let c = abs(imag(i(vin)))/(2*pi*330e3)*1e15
set cfb_hi = "$&c"

* figures
let cinj_ff = $cinj_off
let cf_ff = $cf_off
let ratio_error_pct = (4*cinj_ff/cf_ff - 1)*100
let cfon = $cf_on
let cinjon = $cinj_on
let ratio_mf_on_error_pct = (4*cinjon/cfon - 1)*100
let cinj_unit_ff = @vcunit[dc]
let cinj_error_pct = (cinj_ff/cinj_unit_ff - 1)*100
let inj_coupling_ff = cinj_ff - cinj_unit_ff
let cinj_high_ff = $cinj_hi
let cfb_high_ff = $cfb_hi
let ratio_high_error_pct = (16*cinj_high_ff/cfb_high_ff - 1)*100
let inj_coupling_high_ff = cinj_high_ff - cinj_unit_ff
echo "core_cinj_ff = $&cinj_ff"
echo "core_cf_ff = $&cf_ff"
echo "core_cf_mf_on_ff = $&cfon"
echo "ratio_mf_on_error_pct = $&ratio_mf_on_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "core_cinj_high_ff = $&cinj_high_ff"
echo "core_cfb_high_ff = $&cfb_high_ff"
echo "ratio_high_error_pct = $&ratio_high_error_pct"
echo "cinj_unit_ff = $&cinj_unit_ff"
echo "cinj_error_pct = $&cinj_error_pct"
echo "inj_coupling_ff = $&inj_coupling_ff"
echo "inj_coupling_high_ff = $&inj_coupling_high_ff"
.endc
.end
