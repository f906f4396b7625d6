mca_csa design bench: CSA loop gain broken at M1's gate by Tian's double injection
* The whole channel as in the csa_loop bench (Cpz into OTA1's summing node, the detector, the
* tester pins), with one change: M1's gate is its own node g, and a zero-volt source
* vti (+ on g, - on in) and a current source iti (into g) stand at the break. The DC path is
* closed through vti. Two AC runs: vti ac 1 (iti off), then iti ac 1 (vti off); with
* v = v(g) and i = i(vti) of each run, Tian's return ratio is
*   T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
* = (y12 + y21) / (y11 + y22) of the two-port at the break, so 1 + T vanishes at the
* closed loop's natural frequencies (forward and reverse paths through the node both count).
* pm_deg = 180 + arg T at |T| = 1, for cdet 1, 2 and 5 pF.
* The broken cells are made at run time from the schematics (csa_break_gate.sh beside this
* deck: M1's gate moved from in to a new port g of mca_csa_core, passed up through mca_csa
* and mca_channel), so the bench follows every change of the core; the circuit is then
* built line by line, since a deck's includes are read before its control section runs.
.control
set num_threads=1
* the broken cells (benches/blocks/csa_break_gate.sh; run_block runs this deck in
* build/blocks/csa_tian_tb/CORNER, four levels under the root)
shell sh ../../../../benches/blocks/csa_break_gate.sh ../../../.. cells_g.spice
circbyline mca_csa loop broken at M1's gate
circbyline .include kit.spice
circbyline .include spice/mca_bias.spice
circbyline .include spice/mca_injector.spice
circbyline .include spice/mca_range.spice
circbyline .include spice/mca_shaper.spice
circbyline .include spice/mca_disc.spice
circbyline .include spice/mca_csa_src.spice
circbyline .include cells_g.spice
circbyline vdd vdd 0 {vdd}
circbyline cdet in 0 1p
circbyline ileak 0 in 1n
circbyline vti g in dc 0 ac 1
circbyline iti 0 g dc 0 ac 0
circbyline vlo plo 0 0.05
circbyline rlo plo vinj_lo 1k
circbyline clo vinj_lo 0 100p
circbyline vhi phi 0 0.09
circbyline rhi phi vinj_hi 1k
circbyline chi vinj_hi 0 100p
circbyline vst pst 0 0
circbyline rst pst strobe 1k
circbyline vvth pth 0 0.3
circbyline rth pth vth 10k
circbyline cprobe shout 0 5p
circbyline chit hit 0 20f
circbyline vrng rng 0 0
circbyline xch in g vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel_g
circbyline .end
save v(g) i(vti)
foreach cd 1 2 5
  let cdv = $cd*1e-12
  alter cdet = $&cdv
  alter @vti[acmag] = 1
  alter @iti[acmag] = 0
  ac dec 40 1k 1g
  set p1 = $curplot
  alter @vti[acmag] = 0
  alter @iti[acmag] = 1
  ac dec 40 1k 1g
  let v1 = {$p1}.v(g)
  let i1 = {$p1}.i(vti)
  let v2 = v(g)
  let i2 = i(vti)
  let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let tdc = tmag[0]
* a failed meas keeps its old value: cleared first, and fc < 0 marks a miss
  let fc = -1
  let phc = 0
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "t_1khz_{$cd}p = $&tdc"
  echo "fc_mhz_{$cd}p = $&fcm"
  echo "pm_deg_{$cd}p = $&pm"
end
.endc
.end
