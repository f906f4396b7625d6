modchargeamp range_leak bench: the range switch's leakage into vgf in the normal range
* rng low: rngp low, so the long nfet sits off between vgfx (at vdd) and vgf. vgf is held by
* a source at three levels across its span over the corners (0.15 to 0.5 V), and the current
* that the cell puts into vgf is the source's current. Junctions come from the drawn
* diffusion. vgf_leak_pa is the largest magnitude over the levels.
* gmin is lowered from its 1 pS default because ngspice puts it across every junction, and
* at 1 pS it alone would draw 0.5 pA from vgf at 0.5 V, more than the devices leak.
.option gmin=1e-15
vdd vdd 0 {vdd}
vrng rng 0 dc 0
vvgf vgf 0 dc 0.3
xdut rng vgf rngp rngn vgfx vdd 0 mca_range

.control
let worst = 0
foreach level 0.15 0.3 0.5
  alter vvgf dc = $level
  op
  let ileak = i(vvgf)*1e12
  let vx = v(vgfx)
  let vp = v(rngp)
  echo "vgf $level V: $&ileak pA into vgf, vgfx $&vx V, rngp $&vp V"
  if abs(ileak) > worst
    let worst = abs(ileak)
  end
end
echo "vgf_leak_pa = $&worst"
.endc
.end
