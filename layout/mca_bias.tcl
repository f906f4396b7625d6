# mca_bias: the bias generator drawn from the kit's device generators (Magic, batch)
# Writes mca_bias.gds into the working folder; `make layout` runs it in build/layout.

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_bias -silent
units internal

# ---- geometry of the generated MOS devices
# A device's strips k = 0..nf sit at x0 + k (l + 0.29); its gate pads at w/2 + 0.275 (nfet)
# or + 0.32 (pfet) above and below its centre.
proc mos {name dev cx cy w l nf args} {
    gen $dev $name $cx $cy w $w l $l nf $nf {*}$args
    set ::D($name) [list $cx $cy $w $l $nf [string match *pfet* $dev]]
}
proc sx {name k} {
    lassign $::D($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc gy {name s} {
    lassign $::D($name) cx cy w l nf p
    return [expr {$cy + $s * ($w / 2.0 + ($p ? 0.32 : 0.275))}]
}
# m1 strap over the gate pads of fingers k0..k1 on side s (1 above, -1 below)
proc gstrap {name s {k0 0} {k1 -1}} {
    lassign $::D($name) cx cy w l nf
    if {$k1 < 0} { set k1 [expr {$nf - 1}] }
    set y [gy $name $s]
    R m1 [expr {[sx $name $k0] + 0.165}] [expr {$y - 0.115}] [expr {[sx $name [expr {$k1 + 1}]] - 0.165}] [expr {$y + 0.115}]
    return $y
}
proc v1 {x y} { V via1 $x $y 0.26 0.26 }
proc m2h {y x0 x1} { R m2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}] }
proc m2v {x y0 y1} { R m2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.13}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.13}] }
proc m1h {y x0 x1} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$y + 0.115}] }
proc m1v {x y0 y1} { R m1 [expr {$x - 0.115}] [expr {min($y0, $y1) - 0.115}] [expr {$x + 0.115}] [expr {max($y0, $y1) + 0.115}] }
proc m3v {x y0 y1} { R m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}] }
proc m3h {y x0 x1} { R m3 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}] }
# a strip's via1 and its m2 strap to x
proc sd {name k y x} { v1 [sx $name $k] $y; m2h $y [sx $name $k] $x }

# ---- net tracks on m4: band 1 over the lower rows, band 2 over the lowest row of tiles
# Every stub rises or falls on m3 from the end of an m2 wire to its net's track.
set YT 40.0
set B1 {vss vgf vref vbn vdd xr rsf rsd rsn rsr nbi pbi ns vcns vcps}
set B2 {vss vdd vref vgf vbn vbp vcn vcp nbi pbi rsd rsf pon vcnd vcpd por xr xrp st vcps vcns}
set i 0
foreach n $B1 { set T1($n) [expr {0.6 + 0.8 * $i}]; incr i }
set i 0
foreach n $B2 { set T2($n) [expr {$YT + 0.9 + 0.8 * $i}]; incr i }
proc track {y x0 x1} { R m4 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] }
proc stub {band net x y} {
    upvar #0 T$band T
    # no two stubs may pass within 0.8 um of each other over the same heights
    set y0 [expr {min($y, $T($net))}]
    set y1 [expr {max($y, $T($net))}]
    foreach u $::stubs {
        lassign $u ux uy0 uy1 un
        if {abs($ux - $x) < 0.79 && $uy0 < $y1 + 0.5 && $y0 < $uy1 + 0.5 && $un ne $net} {
            error "stub $net at $x $y meets $un at $ux"
        }
    }
    lappend ::stubs [list $x $y0 $y1 $net]
    V via2 $x $y 0.4 0.4
    m3v $x $y $T($net)
    V via3 $x $T($net) 0.4 0.4
}
set stubs {}

# ---- tiles: the filters' lvt MOS capacitors and their 1000 um resistors, 4 x 3
# Row 0 holds the pfet capacitors (vbp, vcp) in one n-well on vdd; row 2 the power-on
# capacitors, under CREF and CGF. Each resistor is one snake of 36 strips (27.765 um each, so
# Magic extracts 1000 um) with both ends at its foot. The capacitors' fingers are 28 um wide
# so that no diffusion lies 15 um or more from their tap ring (latch-up rule).
set TX 34.45
set TY 31.2
proc tx {c} { return [expr {17.25 + $::TX * $c}] }
proc ty {r} { return [expr {$::YT + 15.5 + $::TY * $r}] }
proc cap {name dev c r} {
    set cx [tx $c]
    set cy [ty $r]
    gen $dev $name $cx $cy w 28 l 16.07 nf 2 guard 1 viagl 100 viagr 100
    set p [string match *pfet* $dev]
    set yg [expr {$cy - 14.0 - ($p ? 0.32 : 0.275)}]
    m1h $yg [expr {$cx - 16.1}] [expr {$cx + 16.1}]
    foreach dx {-16.36 0 16.36 -16.93 16.93} { v1 [expr {$cx + $dx}] $cy }
    m2h $cy [expr {$cx - 16.93}] [expr {$cx + 16.93}]
    return $yg
}
proc res {name c r} {
    gen sky130_fd_pr__res_high_po_0p35 $name [tx $c] [ty $r] l 27.765 nx 36 snake 1 guard 1
    foreach s {-1 1} {
        set x [rx $c $s]
        set y [ry $r]
        V mcon $x $y 0.17 0.6
        R m1 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
        v1 $x $y
    }
}
# a resistor's end: x of its left (-1) or right (1) terminal, and their height
proc rx {c s} { return [expr {[tx $c] + $s * 14.525}] }
proc ry {r} { return [expr {[ty $r] - 13.3}] }

set NC sky130_fd_pr__nfet_01v8_lvt
set PC sky130_fd_pr__pfet_01v8_lvt
res XRFVP 0 0
set gvbp [cap XCFVP $PC 1 0]
set gvcp [cap XCFCP $PC 2 0]
res XRFCP 3 0
res XRFVN 0 1
set gvbn [cap XCFVN $NC 1 1]
set gvcn [cap XCFCN $NC 2 1]
res XRFCN 3 1
res XRRF 0 2
set grsf [cap XCRF $NC 1 2]
set gpon1 [cap XCPON1 $NC 2 2]
set gpon2 [cap XCPON2 $NC 3 2]
# one n-well under both pfet capacitors
R nwell [expr {[tx 1] + 16.5}] [expr {[ty 0] - 15.18}] [expr {[tx 2] - 16.5}] [expr {[ty 0] + 15.18}]

# ---- CREF (vdd over vref) over the power-on capacitors, CGF (vref over vgf) beside it
set XCR [expr {[tx 2] + 0.5}]
set YCR [expr {[ty 2] + 3.0}]
gen sky130_fd_pr__cap_mim_m3_1 XCREF $XCR $YCR w 21.9 l 21.9
set XCG [expr {[tx 3] + 4.0}]
set YCG [expr {[ty 2] + 8.0}]
gen sky130_fd_pr__cap_mim_m3_1 XCGF $XCG $YCG w 10 l 10
# ---- row U2, upper line (y 34.5): the vbp pfets, the cascode diodes and the inverter's pfet,
# one n-well on vdd; stubs rise to band 2
set P sky130_fd_pr__pfet_01v8
set N sky130_fd_pr__nfet_01v8
set YB 34.5
mos XMRSR $P 15.5 $YB 1.6 2 5 guard 1 viagl 100
mos XMRL $P 26.0 $YB 1.6 2 2 guard 1
mos XMVCNS $P 32.5 $YB 1.6 2 2 guard 1
mos XMRPC $P 38.0 $YB 2.13 0.5 1 guard 1
mos XMVCP $P 41.0 $YB 2.7 0.5 1 guard 1
mos XMPI1 $P 44.2 $YB 0.42 1 1 guard 1
R nwell 8.85 [expr {$YB - 2.53}] 45.8 [expr {$YB + 2.53}]
# vdd: sources of the three vbp pfets on one m2 line, with MRSR's ring
set yS [expr {$YB - 0.4}]
set yD [expr {$YB + 0.4}]
foreach {d ks} {XMRSR {0 2 4} XMRL {0 2} XMVCNS {0 2}} { foreach k $ks { v1 [sx $d $k] $yS } }
v1 [expr {[sx XMRSR 0] - 0.57}] $yS
m2h $yS [expr {[sx XMRSR 0] - 0.57}] [sx XMVCNS 2]
stub 2 vdd [sx XMRSR 2] $yS
# vbp: one gate line over the three
m1h [gy XMRSR 1] [expr {[sx XMRSR 0] + 0.165}] [expr {[sx XMVCNS 2] - 0.165}]
v1 [sx XMRL 2] [gy XMRL 1]
stub 2 vbp [sx XMRL 2] [gy XMRL 1]
# drains: rsd, xrp, vcnd
foreach k {1 3 5} { v1 [sx XMRSR $k] $yD }
m2h $yD [sx XMRSR 1] [sx XMRSR 5]
stub 2 rsd [sx XMRSR 5] $yD
v1 [sx XMRL 1] $yD
stub 2 xrp [sx XMRL 1] $yD
v1 [sx XMVCNS 1] $yD
m2h $yD [sx XMVCNS 1] 31.3
stub 2 vcnd 31.3 $yD
# MRPC: xrp to vref, gate vcp (led left of its ring)
v1 [sx XMRPC 0] $yS
stub 2 xrp [sx XMRPC 0] $yS
v1 [sx XMRPC 1] $yD
stub 2 vref [sx XMRPC 1] $yD
m1h [gy XMRPC 1] 36.6 38.0
v1 36.6 [gy XMRPC 1]
stub 2 vcp 36.6 [gy XMRPC 1]
# MVCP: the vcp diode, vcps to vcpd
v1 [sx XMVCP 0] [expr {$YB - 0.5}]
stub 2 vcps [sx XMVCP 0] [expr {$YB - 0.5}]
v1 [sx XMVCP 1] [expr {$YB + 0.5}]
stub 2 vcpd [sx XMVCP 1] [expr {$YB + 0.5}]
v1 41.0 [gy XMVCP 1]
R m2 40.82 [expr {$YB + 0.32}] [expr {[sx XMVCP 1] + 0.13}] [expr {[gy XMVCP 1] + 0.18}]
# MPI1: the inverter's pfet, gate pon led left
v1 [sx XMPI1 0] $YB
stub 2 vdd [sx XMPI1 0] $YB
v1 [sx XMPI1 1] $YB
stub 2 por [sx XMPI1 1] $YB
m1h [gy XMPI1 1] 42.5 44.2
v1 42.5 [gy XMPI1 1]
stub 2 pon 42.5 [gy XMPI1 1]

# ---- row U2, upper line continued: the small nfets (bypass switches, inverter, pull-down,
# start-up, cascode diodes), each with its source and drain led 1 um out and its gate led up
proc nsmall {name cx w l s g d {gs 1}} {
    mos $name sky130_fd_pr__nfet_01v8 $cx $::YB $w $l 1 guard 1
    set off [expr {$l >= 2 ? 1.45 : 1.0}]
    v1 [sx $name 0] $::YB
    R m2 [expr {$cx - $off - 0.2}] [expr {$::YB - 0.25}] [expr {[sx $name 0] + 0.13}] [expr {$::YB + 0.25}]
    stub 2 $s [expr {$cx - $off}] $::YB
    v1 [sx $name 1] $::YB
    R m2 [expr {[sx $name 1] - 0.13}] [expr {$::YB - 0.25}] [expr {$cx + $off + 0.2}] [expr {$::YB + 0.25}]
    stub 2 $d [expr {$cx + $off}] $::YB
    set yg [expr {$::YB + $w / 2.0 + 1.25}]
    m1v $cx [gy $name 1] $yg
    v1 $cx $yg
    if {$gs} { stub 2 $g $cx $yg }
    return $yg
}
nsmall XMNI1 48.5 0.42 1 vss pon por
set ypor [nsmall XMBVN 51.7 0.42 1 vbn por nbi 0]
nsmall XMBVP 54.9 0.42 1 vbp por pbi 0
nsmall XMBCN 58.1 0.42 1 vcn por vcnd 0
nsmall XMBCP 61.3 0.42 1 vcp por vcpd 0
nsmall XMBRS 64.5 0.42 1 rsf por rsd 0
nsmall XMPD 67.7 0.42 0.5 vss por vgf 0
m1h $ypor 51.7 67.7
stub 2 por 67.7 $ypor
nsmall XMSD 70.9 2 1 vss nbi st
nsmall XMST 74.1 1 1 vss st pbi
nsmall XMVCN 77.3 1.07 0.5 vcns vcnd vcnd
nsmall XMRC 80.5 1.07 0.5 xr vcn vref
nsmall XMVCPS 84.4 2 2 vss vbn vcpd

# ---- MR1: four of M1's 13.333/0.5 fingers with a dummy at each end, upright as M1
mos XMR1 $P 3.6 30.0 13.333 0.5 6 guard 1 viagl 100
foreach k {0 1 3 5 6} { v1 [sx XMR1 $k] 26.7 }
m2h 26.7 0.66 [sx XMR1 6]
v1 0.66 26.7
stub 2 vdd [sx XMR1 6] 26.7
foreach k {2 4} { v1 [sx XMR1 $k] 33.3 }
m2h 33.3 [sx XMR1 2] [sx XMR1 4]
stub 2 xr [sx XMR1 4] 33.3
set y [gstrap XMR1 1 1 4]
v1 [expr {[sx XMR1 3] - 0.395}] $y
stub 2 vref [expr {[sx XMR1 2] + 0.395}] $y
# dummies' gates to their outer strips (vdd) through li
foreach {k x0 x1} [list 0 [expr {[sx XMR1 0] - 0.085}] [expr {[sx XMR1 0] + 0.4}] \
        5 [expr {[sx XMR1 6] - 0.4}] [expr {[sx XMR1 6] + 0.085}]] {
    foreach sg {-1 1} {
        R li $x0 [expr {30.0 + $sg * 6.4}] $x1 [expr {30.0 + $sg * 7.072}]
    }
}

# ---- row U2, lower line (y 29.4): the start-up pull-up and the power-on source, stubs up
set YH 29.4
mos XMSP1 $P 62.0 $YH 0.42 10 2 guard 1 viagl 100
v1 [sx XMSP1 0] $YH
v1 [expr {[sx XMSP1 0] - 0.655}] $YH
m2h $YH [expr {[sx XMSP1 0] - 0.655}] 54.9
stub 2 vdd 54.9 $YH
v1 [sx XMSP1 2] $YH
m2h $YH [sx XMSP1 2] 64.5
stub 2 st 64.5 $YH
set y [gstrap XMSP1 1]
v1 58.1 $y
stub 2 vss 58.1 $y
mos XMPON $P 82.5 $YH 0.42 10 1 guard 1 viagl 100
v1 [sx XMPON 0] $YH
v1 [expr {[sx XMPON 0] - 0.655}] $YH
m2h $YH [expr {[sx XMPON 0] - 0.655}] 86.7
stub 2 vdd 86.7 $YH
v1 [sx XMPON 1] $YH
stub 2 pon [sx XMPON 1] $YH
m1h [gy XMPON 1] 82.5 88.6
v1 88.6 [gy XMPON 1]
stub 2 pbi 88.6 [gy XMPON 1]

# ---- row U1, lower line (y 19.2): the vref replica's sink and its reference, the beta
# multiplier's nfet pair and pfet mirror, Rs; stubs fall to band 1
set YL 19.2
mos XMRS $N 21.5 $YL 4 2 12 guard 1
foreach k {0 2 4 6 8 10 12} { v1 [sx XMRS $k] [expr {$YL - 1.0}] }
m2h [expr {$YL - 1.0}] [sx XMRS 0] [sx XMRS 12]
stub 1 rsn [sx XMRS 0] [expr {$YL - 1.0}]
foreach k {1 3 5 7 9 11} { v1 [sx XMRS $k] [expr {$YL + 1.0}] }
m2h [expr {$YL + 1.0}] [sx XMRS 1] [sx XMRS 11]
stub 1 xr [sx XMRS 11] [expr {$YL + 1.0}]
set y [gstrap XMRS -1]
v1 [expr {[sx XMRS 5] + 1.145}] $y
stub 1 rsf [expr {[sx XMRS 5] + 1.145}] $y

mos XMRSD $N 45.0 $YL 4 2 6 guard 1
foreach k {0 2 4 6} { v1 [sx XMRSD $k] [expr {$YL - 1.0}] }
m2h [expr {$YL - 1.0}] [sx XMRSD 0] [sx XMRSD 6]
stub 1 rsr [sx XMRSD 6] [expr {$YL - 1.0}]
foreach k {1 3 5} { v1 [sx XMRSD $k] [expr {$YL + 1.0}] }
m2h [expr {$YL + 1.0}] [sx XMRSD 1] [sx XMRSD 5]
stub 1 rsd [sx XMRSD 3] [expr {$YL + 1.0}]
set y [gstrap XMRSD -1]
v1 [expr {[sx XMRSD 4] + 1.145}] $y
stub 1 rsd [expr {[sx XMRSD 4] + 1.145}] $y

# beta multiplier's nfets, common centroid: dummy, MN2, MN1, MN2, dummy, one tap ring
set xu {55.8 60.325 64.85 69.375 73.9}
set nu {1 2 1 2 1}
foreach name {XMNDL XMN2A XMN1 XMN2B XMNDR} x $xu n $nu {
    mos $name $N $x $YL 4 2 $n guard 0
}
ptap_ring 53.6 [expr {$YL - 3.1}] 76.1 [expr {$YL + 3.1}] {s}
# dummies: strips and gate tied to the ring
foreach name {XMNDL XMNDR} {
    R m1 [expr {[sx $name 0] - 0.115}] [expr {$YL - 3.1}] [expr {[sx $name 1] + 0.115}] [expr {$YL + 2.0}]
}
# MN2's sources (ns) and drains (pbi), MN1's source (vss) and drain (nbi)
foreach name {XMN2A XMN2B} {
    v1 [sx $name 0] [expr {$YL - 1.0}]
    v1 [sx $name 2] [expr {$YL - 1.0}]
    v1 [sx $name 1] [expr {$YL + 1.0}]
}
m2h [expr {$YL - 1.0}] [sx XMN2A 0] [sx XMN2B 2]
m2h [expr {$YL + 1.0}] [sx XMN2A 1] [sx XMN2B 1]
stub 1 ns [sx XMN2A 0] [expr {$YL - 1.0}]
stub 1 pbi [sx XMN2A 1] [expr {$YL + 1.0}]
v1 [sx XMN1 0] [expr {$YL - 0.4}]
stub 1 vss [sx XMN1 0] [expr {$YL - 0.4}]
v1 [sx XMN1 1] [expr {$YL + 0.4}]
stub 1 nbi [sx XMN1 1] [expr {$YL + 0.4}]
set y [gy XMN1 -1]
m1h $y [expr {[sx XMN2A 0] + 0.165}] [expr {[sx XMN2B 2] - 0.165}]
v1 [expr {[sx XMN2B 1] + 1.145}] $y
stub 1 nbi [expr {[sx XMN2B 1] + 1.145}] $y

# pfet mirror interdigitated: strips nbi, S, pbi, S, nbi, S, pbi, S, nbi, S, pbi
mos XMP $P 89.3 $YL 1.6 2 10 guard 1 viagb 100
foreach k {1 3 5 7 9} { v1 [sx XMP $k] [expr {$YL - 0.55}] }
m2h [expr {$YL - 0.55}] [sx XMP 1] [sx XMP 9]
stub 1 vdd [sx XMP 9] [expr {$YL - 0.55}]
foreach k {0 4 8} { v1 [sx XMP $k] $YL }
m2h $YL [sx XMP 0] [sx XMP 8]
stub 1 nbi [sx XMP 0] $YL
foreach k {2 6 10} { v1 [sx XMP $k] [expr {$YL + 0.55}] }
m2h [expr {$YL + 0.55}] [sx XMP 2] [sx XMP 10]
stub 1 pbi [sx XMP 10] [expr {$YL + 0.55}]
set y [gstrap XMP -1]
v1 [expr {[sx XMP 4] + 1.145}] $y
stub 1 pbi [expr {[sx XMP 4] + 1.145}] $y
set yr [expr {$YL - 0.8 - 0.83}]
v1 [expr {[sx XMP 5] + 1.145}] $yr
stub 1 vdd [expr {[sx XMP 5] + 1.145}] $yr

# Rs, lying
gen sky130_fd_pr__res_high_po_0p35 XRS 112.0 $YL -ccw 90 l 12.9
v1 104.55 $YL
stub 1 ns 104.55 $YL
v1 119.45 $YL
m2h $YL 117.5 119.45
stub 1 vss 117.5 $YL

# ---- row U1, upper line (y 24.9): the sink's degeneration units (RRSR between RRS1 and
# RRS2) and the cascode diodes' 140 um resistors, lying; stubs fall to band 1
set YR 24.9
gen sky130_fd_pr__res_high_po_0p35 XRRS 24.5 $YR -ccw 90 l 25 nx 3
m1v 10.5 [expr {$YR - 0.83}] [expr {$YR + 0.83}]
v1 10.5 $YR
stub 1 vss 10.5 $YR
v1 38.5 [expr {$YR - 0.83}]
v1 38.5 [expr {$YR + 0.83}]
m2v 38.5 [expr {$YR - 0.83}] [expr {$YR + 0.83}]
stub 1 rsn 38.5 [expr {$YR - 0.83}]
v1 37.3 $YR
stub 1 rsr 37.3 $YR
foreach {name cx lo hi} {XRVCN 61.5 vcns vss XRVCP 102.0 vcps vdd} {
    gen sky130_fd_pr__res_high_po_0p35 $name $cx $YR -ccw 90 l 35.94 nx 4 snake 1
    set x [expr {$cx + 16.9}]
    foreach {sg net dx} [list -1 $lo 1.6 1 $hi 0.8] {
        set y [expr {$YR + $sg * 1.245}]
        V mcon $x $y 0.6 0.17
        R m1 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
        v1 $x $y
        m2h $y $x [expr {$x + $dx}]
        stub 1 $net [expr {$x + $dx}] $y
    }
}

# ---- lower rows: the vgf sink (sixteen 2/14.5 fingers in series, two rows of eight whose
# inner strips stay open) and the vgf replica (ten Mf units with a dummy at each end)
mos XMGSA $N 61.5 2.2 2 14.5 8 guard 1
mos XMGSB $N 61.5 6.5 2 14.5 8 guard 1 viagl 100
set ya [gstrap XMGSA 1]
set yb [gstrap XMGSB -1]
m1v [expr {[sx XMGSA 1] + 7.395}] $ya $yb
v1 [expr {[sx XMGSA 1] + 7.395}] [expr {($ya + $yb) / 2}]
stub 1 vbn [expr {[sx XMGSA 1] + 7.395}] [expr {($ya + $yb) / 2}]
v1 [sx XMGSA 8] 2.2
v1 [sx XMGSB 8] 6.5
m2v [sx XMGSA 8] 2.2 6.5
v1 [sx XMGSA 0] 2.2
m2h 2.2 [sx XMGSA 0] 4.2
stub 1 vgf 4.2 2.2
v1 [sx XMGSB 0] 6.5
v1 [expr {[sx XMGSB 0] - 0.655}] 6.5
m2h 6.5 1.0 [sx XMGSB 0]
stub 1 vss 1.0 6.5

mos XMG $PC 52.0 10.9 1 8 12 guard 1 viagb 100
foreach k {0 1 3 5 7 9 11 12} { v1 [sx XMG $k] 10.9 }
m2h 10.9 [sx XMG 0] [sx XMG 12]
v1 [sx XMG 0] 9.57
m2v [sx XMG 0] 9.57 10.9
stub 1 vref [sx XMG 11] 10.9
set y [gstrap XMG 1 1 10]
# drains to the gate pads on either side through li; the dummies' gates to their outer strips
foreach k {2 4 6 8 10} { R li [expr {[sx XMG $k] - 0.4}] 11.3 [expr {[sx XMG $k] + 0.4}] 11.805 }
R li [expr {[sx XMG 0] - 0.085}] 11.3 [expr {[sx XMG 0] + 0.4}] 11.805
R li [expr {[sx XMG 12] - 0.4}] 11.3 [expr {[sx XMG 12] + 0.085}] 11.805
R li [expr {[sx XMG 0] - 0.085}] 9.995 [expr {[sx XMG 0] + 0.4}] 10.5
R li [expr {[sx XMG 12] - 0.4}] 9.995 [expr {[sx XMG 12] + 0.085}] 10.5
v1 [expr {[sx XMG 8] + 4.145}] $y
stub 1 vgf [expr {[sx XMG 8] + 4.145}] $y

# filter outputs: each resistor's right end to its capacitor's gate, on m2 (the capacitor's
# ring carries m1), then a stub down to band 2
set L0 [expr {[tx 0] + 15.3}]
foreach {c r g net lane} [list 0 0 $gvbp vbp $L0 0 1 $gvbn vbn [expr {$L0 + 0.8}] 0 2 $grsf rsf [expr {$L0 + 1.6}]] {
    set y [ry $r]
    set xg [expr {[tx 1] - 14.0}]
    m2h $y [rx $c 1] $xg
    m2v $xg $y $g
    v1 $xg $g
    stub 2 $net $lane $y
}
# the cascode filters mirror them: left end of column 3 to the capacitor of column 2
set L3 [expr {[tx 3] - 15.3}]
foreach {r g net lane} [list 0 $gvcp vcp $L3 1 $gvcn vcn [expr {$L3 - 0.8}]] {
    set y [ry $r]
    set xg [expr {[tx 2] + 14.0}]
    m2h $y [rx 3 -1] $xg
    m2v $xg $y $g
    v1 $xg $g
    stub 2 $net $lane $y
}
# the resistors' driven ends, each on its own lane down to band 2
foreach {c s r net lane} [list 0 -1 0 pbi 1.2 0 -1 1 nbi 2.0 0 -1 2 rsd 2.8 \
        3 1 0 vcpd [expr {[rx 3 1] + 0.6}] 3 1 1 vcnd [expr {[rx 3 1] - 0.2}]] {
    set y [ry $r]
    m2h $y [rx $c $s] $lane
    stub 2 $net $lane $y
}
# the power-on capacitors' gates joined on m2 below the tiles' rings, one stub
set ypon [expr {[ty 2] - 15.6}]
foreach c {2 3} {
    v1 [tx $c] [set gpon[expr {$c - 1}]]
    m2v [tx $c] [set gpon[expr {$c - 1}]] $ypon
}
m2h $ypon [tx 2] [tx 3]
stub 2 pon [expr {$L3 - 1.6}] $ypon
m2h $ypon [expr {$L3 - 1.6}] [tx 2]
# vdd: the pfet capacitors' strips and rings; vss: the other rows'
stub 2 vdd [expr {[tx 1] - 8.0}] [ty 0]
stub 2 vss [expr {[tx 1] + 18.2}] [ty 1]
foreach r {0 1} { m2h [ty $r] [expr {[tx 1] - 16.93}] [expr {[tx 2] + 16.93}] }
m2h [ty 2] [expr {[tx 1] - 16.93}] [expr {[tx 3] + 16.93}]
stub 2 vss [expr {[tx 1] + 18.2}] [ty 2]

# CGF's top plate to CREF's bottom-plate strip (both vref) on m4
R m4 [expr {$XCR + 11.4}] [expr {$YCG - 0.4}] [expr {$XCG - 4.0}] [expr {$YCG + 0.4}]
# vref from CREF's bottom plate, vgf from CGF's, vdd from CREF's top plate, down to band 2
proc lane {net x y} {
    m3v $x $y $::T2($net)
    V via3 $x $::T2($net) 0.4 0.4
    lappend ::stubs [list $x $::T2($net) $y $net]
}
lane vref 90.0 [expr {$YCR - 11.0}]
lane vgf 121.5 [expr {$YCG - 5.0}]
R m4 [expr {$XCR - 14.3}] [expr {$YCR - 0.4}] [expr {$XCR - 11.0}] [expr {$YCR + 0.4}]
V via3 [expr {$XCR - 13.9}] $YCR 0.4 0.4
lane vdd [expr {$XCR - 13.9}] $YCR

# ---- links between the bands, right of the rows
set i 0
foreach n {vss vdd vref vgf vbn nbi pbi xr rsf rsd vcns vcps} {
    set x [expr {122.6 + 0.8 * $i}]
    V via3 $x $T1($n) 0.4 0.4
    m3v $x $T1($n) $T2($n)
    V via3 $x $T2($n) 0.4 0.4
    incr i
}
foreach n $B1 { track $T1($n) 0.4 132.0 }

# ---- ports and probed nets, on their tracks
foreach n {vdd vss vbn vbp vcn vcp vgf vref nbi pbi por xr} { lab $n m4 136.5 $T2($n) 0.3 0.3 }
foreach n {ns rsf rsn} { lab $n m4 131.5 $T1($n) 0.3 0.3 }

foreach n $B2 { track $T2($n) 0.4 137.4 }

select top cell
gds write mca_bias
} err]} {
    puts stderr "mca_bias.tcl: $err"
    exit 1
}
quit -noprompt
