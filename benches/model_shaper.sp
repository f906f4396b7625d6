modchargeamp model bench, shaper: gain, peaking and baseline from the CSA's output
* filled in by benches/model.py: the corner's header, the leaf cells, the CSA's step and out
.include @HEADER@
.include @NETLIST@
.csparam dstep=@DSTEP@

vdd vdd 0 {vdd}
* replay out from the CSA run at this corner and range (test charge at 1.003 us). That run
* loaded out with this shaper, so the recording holds the CSA's output impedance, rise,
* settling and Mf's decay; a series resistance here would count the impedance twice.
vcsa csa 0 pwl(@PWL@)

xbias vdd 0 vbn vbp vcn vcp vgf vref mca_bias
xsh csa vref vgf vbn vbp shi vdd 0 mca_shaper

* the discriminator with vth held low, the pin, the channel's wire estimates
vvth pth 0 0.3
rth pth vth 10k
xdisc vth shi vbn hit vdd 0 mca_disc
chit hit 0 20f
xriso shi shout 0 sky130_fd_pr__res_high_po_0p35 l=19.5
cpad shout 0 1p
cwsh shout 0 10f
cwshi shi 0 8f
cwout csa 0 8f
cwbn vbn 0 10f
cwbp vbp 0 10f
cwgf vgf 0 10f
cwbl vref 0 10f

.control
save v(shi)
tran 1n 6u 0 5n
meas tran base avg v(shi) from=0.7u to=0.99u
meas tran vpk min v(shi) from=1u to=6u
let dsh = deriv(v(shi))
meas tran tpk when dsh=0 cross=1 from=1.2u to=6u
let sh_base_v = base
* gain referred to the CSA's step for the test charge
let sh_gain = (base - vpk)/dstep
let sh_peaking_us = (tpk - 1.003u)*1e6
echo "sh_base_v = $&sh_base_v"
echo "sh_gain = $&sh_gain"
echo "sh_peaking_us = $&sh_peaking_us"
.endc
.end
