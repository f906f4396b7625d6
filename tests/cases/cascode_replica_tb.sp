modchargeamp known answer: a cascode's V_DSAT through a bench-side replica (benches/recovery.sp)
* The n-cascode (8/0.5, nf=2) and the p-cascode (16/0.5, nf=2) at set terminal voltages near
* the lowest point of a 20 fC pulse, each with a replica whose terminals copy the real nodes
* through E sources, as the recovery bench has them. The deck prints both V_DSATs and currents.
vdd vdd 0 1.8

* n-cascode: drain out, gate vcn, source fold
vout out 0 0.45
vvcn vcn 0 0.98
vfold fold 0 0.26
xmnc out vcn fold 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
encd rncd 0 out 0 1
encg rncg 0 vcn 0 1
encs rncs 0 fold 0 1
vrncd rncd rncdi 0
xrnc rncdi rncg rncs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* p-cascode: drain out2, gate vcp, source pld
vout2 out2 0 1.05
vvcp vcp 0 0.40
vpld pld 0 1.5
xmpc out2 vcp pld vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018
epcd rpcd 0 out2 0 1
epcg rpcg 0 vcp 0 1
epcs rpcs 0 pld 0 1
vrpcd rpcd rpcdi 0
xrpc rpcdi rpcg rpcs vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018

.control
op
let nc_vdsat = @m.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let nc_replica_vdsat = @m.xrnc.msky130_fd_pr__nfet_01v8[vdsat]
let nc_id = -i(vout)
let nc_replica_id = i(vrncd)
let pc_vdsat = @m.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
let pc_replica_vdsat = @m.xrpc.msky130_fd_pr__pfet_01v8[vdsat]
let pc_id = i(vout2)
let pc_replica_id = -i(vrpcd)
echo "nc_vdsat = $&nc_vdsat"
echo "nc_replica_vdsat = $&nc_replica_vdsat"
echo "nc_id = $&nc_id"
echo "nc_replica_id = $&nc_replica_id"
echo "pc_vdsat = $&pc_vdsat"
echo "pc_replica_vdsat = $&pc_replica_vdsat"
echo "pc_id = $&pc_id"
echo "pc_replica_id = $&pc_replica_id"
.endc
.end
