modchargeamp model bench, discriminator: trip points at the shaper's idle baseline
* filled in by benches/model.py: the corner's header, the leaf cells, the range's idle shi
.include @HEADER@
.include @NETLIST@
.param cm=@CM@
.csparam cmv={cm}
.csparam vddc={vdd}

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn vcp vgf vref mca_bias
xdisc inp inn vbn hit vdd 0 mca_disc
* inn at the baseline through the shaper's 10 kOhm output filter; vth a triangle of +-25 mV
* at 1 mV/us after 30 us of start-up with hit low
vcm ncm 0 {cm}
rinn ncm inn 10k
vinp pin 0 pwl(0 {cm-0.025} 30u {cm-0.025} 80u {cm+0.025} 130u {cm-0.025})
rinp pin inp 10k
chit hit 0 20f

.control
save v(inp) v(hit)
tran 20n 130u 0 20n
let half = vddc/2
meas tran hit_start avg v(hit) from=20u to=29u
meas tran vup find v(inp) when v(hit)=$&half rise=1
meas tran vdn find v(inp) when v(hit)=$&half fall=1
let trip_up_mv = (vup - cmv)*1e3
let trip_dn_mv = (vdn - cmv)*1e3
let hyst_mv = trip_up_mv - trip_dn_mv
let hb = v(hit) gt half
let nh = length(hb)
let ups = hb[1,nh-1]*(1 - hb[0,nh-2])
let dns = hb[0,nh-2]*(1 - hb[1,nh-1])
let hit_rises = mean(ups)*length(ups)
let hit_falls = mean(dns)*length(dns)
let hit_start_v = hit_start
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "hyst_mv = $&hyst_mv"
echo "hit_rises = $&hit_rises"
echo "hit_falls = $&hit_falls"
echo "hit_start_v = $&hit_start_v"
.endc
.end
