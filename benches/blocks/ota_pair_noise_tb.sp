mca_shaper design bench: the kit's noise of one OTA input device against 2qI
* One device of the shaper OTAs' input pair (pfet_01v8_lvt 40/2, four fingers) at its 2 uA,
* source and well at vdd - 1.0 V, drain held 0.5 V below the source. Its gate is set by a
* diode-connected copy at 2 uA, then held by a quiet source. The drain's noise current at
* 300 kHz (the shaper's band) from the kit's model, against the full shot noise 2qI of a
* device in weak inversion: kit_over_2qi, and the device's gm/Id.
.include kit.spice

vs s 0 {vdd-1.0}
xmd gd gd s s sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
igd gd 0 2u
vg g 0 0 ac 0
xm d g s s sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
vd d 0 {vdd-1.5}
hsense sense 0 vd 1

.control
set num_threads=1
op
let vgd = v(gd)
alter vg dc = $&vgd
op
let id = abs(i(vd))
set idv = "$&id"
let gm = abs(@m.xm.msky130_fd_pr__pfet_01v8_lvt[gm])
set gmv = "$&gm"
noise v(sense) vg dec 1 300k 300k
let kit_psd = onoise_spectrum*onoise_spectrum
let kit_over_2qi = kit_psd/(2*1.602177e-19*$idv)
let gm_over_id = $gmv/$idv
let id_ua = $idv*1e6
echo "id_ua = $&id_ua"
echo "gm_over_id = $&gm_over_id"
echo "kit_over_2qi = $&kit_over_2qi"
.endc
.end
