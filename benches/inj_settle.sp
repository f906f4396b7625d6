modchargeamp inj_settle bench: the injector's step on inj into the core's drawn Cinj
* The injector drives the core's extracted inj (Cinj's bottom plate and its wiring) and the
* channel's estimated 3 fF wire between the two blocks. The core sits at the channel's DC
* levels with in held by a source, as the CSA's loop holds it. vlo and vhi are ideal, so the
* time measured is the injector's own. settle_ns is the worse, over both strobe edges and
* the window's ends, of the time from strobe crossing vdd/2 to inj staying within 0.1 % of
* its settled step. With vlo = vhi and inj held by a source, the charge into inj on each
* strobe edge is the coupling from strobe and the gate controls, printed as fC and as fF
* against a vdd swing (it gates nothing).
.include build/pex/mca_csa_core.spice
.csparam vddc={vdd}

vdd vdd 0 {vdd}

* the core at the channel's DC levels (as the core_ratio bench)
vin in 0 dc {vdd-0.95}
vout out 0 dc {vdd-0.97}
vfold fold 0 dc 0.3
vpld pld 0 dc {vdd-0.3}
vcn vcn 0 dc 0.9
vcp vcp 0 dc {vdd-0.8}
vref vref 0 dc {vdd-0.95}
xmg vgf vgf vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
igf vgf 0 dc 2n
vrngp rngp 0 dc 0
vrngn rngn 0 dc {vdd}
vgfx vgfx 0 dc {vdd}
xcore in out inj fold pld vdd 0 vcn vcp vgf vref vgfx rngp rngn mca_csa_core

* the channel's wire from the injector to the core (estimated until the channel is drawn)
cwinj inj 0 3f

* the levels, and the strobe from logic with 2 ns edges through 1 kOhm
vlo vlo 0 dc 0
vhi vhi 0 dc 1.1
vst pst 0 pulse(0 {vdd} 50n 2n 2n 500n 2u)
rst pst strobe 1k

* inj held for the coupling run only (1 TOhm otherwise)
vhold hold 0 dc 0.5
rhold hold inj r = 1e12

xdut strobe vlo vhi inj vdd 0 mca_injector

.control
save v(inj) v(strobe) i(vhold)
let half = vddc/2
let worst = 0

* settling at each end of the window, both edges
foreach case 0 1 2 3 4 5
  if $case = 0
    let lo = 0
    let hi = 0.15
  end
  if $case = 1
    let lo = 0
    let hi = 0.95
  end
  if $case = 2
    let lo = 0
    let hi = 1.1
  end
  if $case = 3
    let lo = 0.1
    let hi = 0.15
  end
  if $case = 4
    let lo = 0.1
    let hi = 0.95
  end
  if $case = 5
    let lo = 0.1
    let hi = 1.1
  end
  alter vlo dc = lo
  alter vhi dc = hi
  tran 0.05n 1.05u 0 0.05n
  let step = hi - lo
  meas tran trise when v(strobe)=$&half rise=1
  meas tran tfall when v(strobe)=$&half fall=1
  meas tran vtop avg v(inj) from=500n to=550n
  meas tran vbot avg v(inj) from=1000n to=1050n
  let erise = abs(v(inj) - vtop)/step
  let efall = abs(v(inj) - vbot)/step
  meas tran tsr when erise=0.001 cross=last from=0 to=550n
  meas tran tsf when efall=0.001 cross=last from=550n to=1050n
  let sr = (tsr - trise)*1e9
  let sf = (tsf - tfall)*1e9
  let toperr = (vtop - hi)/step*100
  let boterr = (vbot - lo)/step*100
  echo "case $case: vlo $&lo vhi $&hi: rise $&sr ns, fall $&sf ns, settled $&toperr % and $&boterr % off the levels"
  if sr > worst
    let worst = sr
  end
  if sf > worst
    let worst = sf
  end
  destroy
end
echo "settle_ns = $&worst"

* coupling into inj with vlo = vhi = 0.5 V and inj held at 0.5 V
alter vlo dc = 0.5
alter vhi dc = 0.5
alter rhold r = 1e-3
tran 0.05n 1.05u 0 0.05n
let qin = i(vhold)
meas tran qr integ qin from=40n to=300n
meas tran qf integ qin from=540n to=800n
let qr_fc = qr*1e15
let qf_fc = qf*1e15
let cr_ff = qr_fc/vddc
let cf_ff = qf_fc/vddc
echo "strobe_rise_charge_fc = $&qr_fc"
echo "strobe_fall_charge_fc = $&qf_fc"
echo "strobe_rise_coupling_ff = $&cr_ff"
echo "strobe_fall_coupling_ff = $&cf_ff"
.endc
.end
