* channel_shot: replicas and noise generators for the channel's full shot noise
* Set by channel_shot.ngs. Generators: a resistor in a loop with a 0 V source, copied across
* the device by a CCCS, so each carries no DC and loads no node.

* replicas of one Mf unit and one Mpz unit, their terminals set from the channel's operating
* point; each drain current sensed at 1 V/A
xrmf rmfd rmfg rmfs rmfb sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vrmfd rmfd 0 0
vrmfg rmfg 0 0 ac 0
vrmfs rmfs 0 0
vrmfb rmfb 0 0
hrmf rmfo 0 vrmfd 1
xrpz rpzd rpzg rpzs rpzb sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vrpzd rpzd 0 0
vrpzg rpzg 0 0 ac 0
vrpzs rpzs 0 0
vrpzb rpzb 0 0
hrpz rpzo 0 vrpzd 1

* the shot noise the model leaves out: Mf across in-out, Mpz (20 units) across csa-s1
vgmf gmf 0 0
rgmf gmf 0 1e18
hgmf gmfo 0 vgmf 1
fgmf in xch.out vgmf 1
vgpz gpz 0 0
rgpz gpz 0 1e18
hgpz gpzo 0 vgpz 1
fgpz xch.xsh.s1 xch.out vgpz 1

* the thermal voltage kT/q at this corner's temperature
bwiut wiut 0 v = 8.617333262e-5*(temper + 273.15)

* the detector's shot noise loop, 2qI at 1 nA (rshot set by channel_shot.ngs)
vnsh nsh 0 0
rshot nsh 0 51.73meg
hshot nsho 0 vnsh 1
fshot 0 in vnsh 1
