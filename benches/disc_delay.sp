modchargeamp disc_delay bench: the discriminator's delay for a 10 mV overdrive, and its hysteresis
* vbn from the bias's diode (nfet_01v8 4/2) fed with 5 uA. inn sits at the common mode and
* inp moves, each through the shaper's 10 kOhm output filter, and hit drives 20 fF. At each
* common mode (vdd - 0.9 V and vdd - 1.4 V, the threshold's span below the idle baseline) a
* slow triangle finds both trip points, then inp steps from 20 mV short of each trip point
* to 10 mV beyond it. delay_ns is the worse time from the step to hit crossing vdd/2;
* delay_2mv_ns is the same for 2 mV beyond it, printed for the datasheet.
.csparam vddc={vdd}

vdd vdd 0 {vdd}
ibn 0 vbn 5u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 nf=1

vcmn cmn 0 dc 0.9
rinn cmn inn 10k
* dc 0: every transient starts from an operating point with inp far below inn (hit low)
vinp pin 0 dc 0 pwl(0 0.85 2u 0.85 52u 0.9 102u 0.85 103u 0.85 104u 0.85 105u 0.85 106u 0.85)
rinp pin inp 10k

xdut inp inn vbn hit vdd 0 mca_disc
chit hit 0 20f

.control
save v(inp) v(hit)
let half = vddc/2
let worst = 0
let worst2 = 0
foreach k 0 1
  if $k = 0
    let cm = vddc - 0.9
  else
    let cm = vddc - 1.4
  end
  alter vcmn dc = $&cm

  * trip points from a 1 mV/us triangle
  let lo = cm - 0.025
  let hi = cm + 0.025
  alter @vinp[pwl] = [ 0 $&lo 2u $&lo 52u $&hi 102u $&lo 103u $&lo 104u $&lo 105u $&lo 106u $&lo ]
  tran 20n 102u 0 20n
  let tup = 1
  let tdn = 1
  meas tran tup when v(hit)=$&half rise=1
  meas tran tdn when v(hit)=$&half fall=1
  meas tran vup find v(inp) at=$&tup
  meas tran vdn find v(inp) at=$&tdn
  let trip_up = (vup - cm)*1000
  let trip_dn = (vdn - cm)*1000
  let hyst = trip_up - trip_dn
  echo "cm_v_$k = $&cm"
  echo "trip_up_mv_$k = $&trip_up"
  echo "trip_dn_mv_$k = $&trip_dn"
  echo "hyst_mv_$k = $&hyst"

  * steps to 10 mV, then 2 mV, beyond each trip point (the trip points carried as variables,
  * since each tran makes a new plot)
  set vupv = "$&vup"
  set vdnv = "$&vdn"
  foreach od 10 2
    let s0 = $vupv - 0.020
    let s1 = $vupv + $od*1e-3
    let s2 = $vdnv + 0.020
    let s3 = $vdnv - $od*1e-3
    alter @vinp[pwl] = [ 0 $&s0 1u $&s0 1.001u $&s1 3u $&s1 3.001u $&s2 4u $&s2 4.001u $&s3 6u $&s3 ]
    tran 0.1n 6u 0 0.5n
    let dup = 1
    let ddn = 1
    meas tran dup trig at=1.0005u targ v(hit) val=$&half rise=1
    meas tran ddn trig at=4.0005u targ v(hit) val=$&half fall=1
    let delay_up = dup*1e9
    let delay_dn = ddn*1e9
    echo "delay_up_ns_{$od}mv_$k = $&delay_up"
    echo "delay_dn_ns_{$od}mv_$k = $&delay_dn"
    if $od = 10
      if delay_up > worst
        let worst = delay_up
      end
      if delay_dn > worst
        let worst = delay_dn
      end
    else
      if delay_up > worst2
        let worst2 = delay_up
      end
      if delay_dn > worst2
        let worst2 = delay_dn
      end
    end
  end
end
echo "delay_ns = $&worst"
echo "delay_2mv_ns = $&worst2"
.endc
.end
