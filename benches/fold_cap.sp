modchargeamp fold_cap bench: capacitance of the CSA's sources at fold
* The sources alone at the channel's DC levels: fold held at 0.3 V and pld 0.35 V under vdd
* by sources, vbp from one 1.6/2 pfet unit at 1 uA as the bias sets it. The AC current into
* fold at 20 MHz, near the high range's loop crossover, gives the capacitance there: the
* sink's ninety drain fingers, its gate-drain overlap into the filtered gate and the wiring.
vdd vdd 0 {vdd}
vfold fold 0 dc 0.3 ac 0
vpld pld 0 dc {vdd-0.35}
xmb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 nrd=0.18 nrs=0.18
ib vbp 0 dc 1u
xdut fold pld vdd 0 vbp mca_csa_src
.control
save i(vfold) i(vpld)

* sink and source currents
op
let sink_ua = -i(vfold)*1e6
let source_ua = i(vpld)*1e6
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"

* capacitance at fold
alter vfold ac = 1
ac lin 1 20meg 20meg
let fold_cap_ff = abs(imag(i(vfold)))/(2*pi*20e6)*1e15
echo "fold_cap_ff = $&fold_cap_ff"
.endc
.end
