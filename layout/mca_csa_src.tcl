# mca_csa_src: the CSA's fold sink, p source and bias filters (Magic, batch)
# Writes mca_csa_src.gds into the working folder; `make layout` runs it in build/layout.
# Places are in um.

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_csa_src -silent
units internal

# strip j and gate k of an nf-finger device centred at cx, finger pitch p
proc strip {cx nf p j} { return [expr {$cx - $nf * $p / 2.0 + $j * $p}] }
proc gate {cx nf p k} { return [expr {$cx - $nf * $p / 2.0 + ($k + 0.5) * $p}] }

# ---- p devices: MPL and MSR (1.6/2 units) under CFP, one n-well on vdd
set YP 1.895
set XMPL 18.01
set XMSR 43.18
gen sky130_fd_pr__pfet_01v8 XMPL $XMPL $YP w 1.6 l 2 nf 15 guard 1
gen sky130_fd_pr__pfet_01v8 XMSR $XMSR $YP w 1.6 l 2 nf 5 guard 1
set XCF 31.415
set YCFP 12.985
gen sky130_fd_pr__pfet_01v8_lvt XCFP $XCF $YCFP w 15 l 15 nf 4 guard 1
R nwell 0 0 62.83 21.58

# even strips vdd (m2 at YP - 0.4), odd strips pld or vsn (m2 at YP + 0.4)
foreach {cx nf} [list $XMPL 15 $XMSR 5] {
    for {set j 0} {$j <= $nf} {incr j} {
        set dy [expr {$j % 2 ? 0.4 : -0.4}]
        V via1 [strip $cx $nf 2.29 $j] [expr {$YP + $dy}] 0.26 0.26
    }
    R m2 [expr {[strip $cx $nf 2.29 1] - 0.13}] [expr {$YP + 0.22}] \
        [expr {[strip $cx $nf 2.29 $nf] + 0.13}] [expr {$YP + 0.58}]
    # gate strap on the top pads
    R m1 [expr {[gate $cx $nf 2.29 0] - 0.98}] [expr {$YP + 1.005}] \
        [expr {[gate $cx $nf 2.29 [expr {$nf - 1}]] + 0.98}] [expr {$YP + 1.235}]
}
# vdd: the strips, both rings' left sides, and CFP's ring
foreach x {0.265 36.885} {
    V mcon $x [expr {$YP - 0.4}] 0.17 0.17
    V via1 $x [expr {$YP - 0.4}] 0.26 0.26
}
R m2 0.135 [expr {$YP - 0.58}] [expr {[strip $XMSR 5 2.29 4] + 0.13}] [expr {$YP - 0.22}]
R m2 0.135 [expr {$YP - 0.58}] 0.395 $YCFP
for {set j 0} {$j <= 4} {incr j} { V via1 [strip $XCF 4 15.29 $j] $YCFP 0.26 0.26 }
foreach x {0.265 62.565} {
    V mcon $x $YCFP 0.17 0.17
    V via1 $x $YCFP 0.26 0.26
}
R m2 0.135 [expr {$YCFP - 0.18}] 62.695 [expr {$YCFP + 0.18}]

# vbpf: CFP's bottom gate strap, joined down to MPL's and MSR's straps and out to RFP
set YVB [expr {$YCFP - 7.82}]
R m1 [expr {[gate $XCF 4 15.29 0] - 7.48}] [expr {$YVB - 0.115}] 63.4 [expr {$YVB + 0.115}]
foreach x [list $XMPL $XMSR] { R m1 [expr {$x - 0.15}] [expr {$YP + 1.0}] [expr {$x + 0.15}] $YVB }

# ---- CFN1-4: nfet_01v8_lvt 20/15 x 4 each, stacked; gates up the vsnf trunk on the left
set XVF -0.5
set YCFN {33.53 55.93 78.33 100.73}
for {set k 0} {$k < 4} {incr k} {
    set yc [lindex $YCFN $k]
    gen sky130_fd_pr__nfet_01v8_lvt XCFN[expr {$k + 1}] $XCF $yc w 20 l 15 nf 4 guard 1
    # strips and ring on a vss line
    for {set j 0} {$j <= 4} {incr j} { V via1 [strip $XCF 4 15.29 $j] $yc 0.26 0.26 }
    foreach x {0.21 62.62} {
        V mcon $x $yc 0.17 0.17
        V via1 $x $yc 0.26 0.26
    }
    R m2 0.08 [expr {$yc - 0.18}] 62.75 [expr {$yc + 0.18}]
    # gate strap out over the ring to the trunk
    set yg [expr {$yc + 10.275}]
    R m1 [expr {$XVF - 0.18}] [expr {$yg - 0.115}] [expr {[gate $XCF 4 15.29 3] + 7.48}] [expr {$yg + 0.115}]
    V via1 $XVF $yg 0.26 0.26
    V via2 $XVF $yg 0.4 0.4
    # rings joined on li
    if {$k < 3} {
        foreach x {5 31 58} { R li $x [expr {$yc + 10.75}] [expr {$x + 1}] [expr {$yc + 11.65}] }
    }
}

# ---- RFN and RFP: fifty 100 um segments of res_high_po_0p35 in one array
set XRF 84.11
set YRF 54.08
gen sky130_fd_pr__res_high_po_0p35 XRF $XRF $YRF l 100 nx 50 guard 0
proc rx {i} { return [expr {$::XRF + ($i - 24.5) * 0.83}] }
set YT0 [expr {$YRF + 49.945}]
set YT1 [expr {$YRF + 52.05}]
set YB0 [expr {$YRF - 52.05}]
set YB1 [expr {$YRF - 49.945}]
proc bridge {i top} {
    if {$top} { set y0 $::YT0; set y1 $::YT1 } else { set y0 $::YB0; set y1 $::YB1 }
    R m1 [expr {[rx $i] - 0.125}] $y0 [expr {[rx [expr {$i + 1}]] + 0.125}] $y1
}
# RFN, segments 0-9: vsn at 0's top, vsnf at 9's top
for {set i 0} {$i < 9} {incr i} { bridge $i [expr {$i % 2}] }
# RFP, segments 10-49: vbpf at 10's bottom, vbp at 49's bottom
for {set i 10} {$i < 49} {incr i} { bridge $i [expr {$i % 2 == 0}] }

# vbpf from segment 10 to CFP's strap
set YV [expr {$YVB - 0.0}]
R m1 [expr {[rx 10] - 0.125}] $YB1 [expr {[rx 10] + 0.125}] [expr {$YV + 0.2}]
V via1 [rx 10] $YV 0.26 0.26
V via1 63.2 $YV 0.26 0.26
R m2 63.07 [expr {$YV - 0.18}] [expr {[rx 10] + 0.13}] [expr {$YV + 0.18}]

# vsnf from segment 9 up to the sink's lowest gate line
set YR0 116.5
set YSTEP 6.2
stack [rx 9] [expr {$YT0 + 1.4}] 1 3
R m3 [expr {[rx 9] - 0.2}] [expr {$YT0 + 1.2}] [expr {[rx 9] + 0.2}] [expr {$YR0 + 2.475}]
V via2 [rx 9] [expr {$YR0 + 2.275}] 0.4 0.4

# ---- MSINK and MSD: three rows of 4/2 fingers, each row A (14 + 2 dummies), MSD (2 + 2
# dummies) and B (16 + 2 dummies); the middle row mirrored, so MSD sits near the centroid
set segs {{A 16 B 18} {B 18 A 16} {A 16 B 18}}
set XROW 1.5
set GAP 0.6
set XFB 91.0      ;# fold trunk (m3)
set XNB 92.0      ;# ns trunk (m3)
for {set r 0} {$r < 3} {incr r} {
    set yr [expr {$YR0 + $r * $YSTEP}]
    lassign [lindex $segs $r] n1 nf1 n2 nf2
    set c1 [expr {$XROW + $nf1 * 1.145 + 0.145}]
    set cd [expr {$c1 + $nf1 * 1.145 + 0.145 + $GAP + 4.725}]
    set c2 [expr {$cd + 4.725 + $GAP + $nf2 * 1.145 + 0.145}]
    gen sky130_fd_pr__nfet_01v8 XMSINK${r}a $c1 $yr w 4 l 2 nf $nf1 guard 0
    gen sky130_fd_pr__nfet_01v8 XMSD$r $cd $yr w 4 l 2 nf 4 guard 0
    gen sky130_fd_pr__nfet_01v8 XMSINK${r}b $c2 $yr w 4 l 2 nf $nf2 guard 0
    set msd($r) $cd

    foreach {cx nf} [list $c1 $nf1 $c2 $nf2] {
        # odd strips and both outer ones ns (m2 at yr - 1.2), even inner ones fold (yr + 1.2)
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2 == 1 || $j == 0 || $j == $nf} {
                V via1 [strip $cx $nf 2.29 $j] [expr {$yr - 1.2}] 0.26 0.26
            } else {
                V via1 [strip $cx $nf 2.29 $j] [expr {$yr + 1.2}] 0.26 0.26
            }
        }
        # gate strap over the active fingers, on the vsnf line
        R m1 [expr {[gate $cx $nf 2.29 1] - 0.98}] [expr {$yr + 2.16}] \
            [expr {[gate $cx $nf 2.29 [expr {$nf - 2}]] + 0.98}] [expr {$yr + 2.39}]
        V via1 [gate $cx $nf 2.29 1] [expr {$yr + 2.275}] 0.26 0.26
        V via1 [gate $cx $nf 2.29 [expr {$nf - 2}]] [expr {$yr + 2.275}] 0.26 0.26
        # dummies: gate on the outer strip
        foreach {k j} [list 0 0 [expr {$nf - 1}] $nf] {
            set xs [strip $cx $nf 2.29 $j]
            set xg [gate $cx $nf 2.29 $k]
            R m1 [expr {min($xs, $xg) - 0.115}] [expr {$yr + 1.9}] [expr {max($xs, $xg) + 0.115}] [expr {$yr + 2.39}]
        }
    }
    # MSD: strip 2 vsn (gate and drain), strips 0, 1, 3, 4 nsr; dummies' gates on nsr
    for {set j 0} {$j <= 4} {incr j} {
        if {$j != 2} { V via1 [strip $cd 4 2.29 $j] [expr {$yr - 1.2}] 0.26 0.26 }
    }
    R m2 [expr {[strip $cd 4 2.29 0] - 0.13}] [expr {$yr - 1.38}] [expr {[strip $cd 4 2.29 4] + 0.13}] [expr {$yr - 1.02}]
    R m1 [expr {[gate $cd 4 2.29 1] - 0.98}] [expr {$yr + 2.16}] [expr {[gate $cd 4 2.29 2] + 0.98}] [expr {$yr + 2.39}]
    R m1 [expr {[strip $cd 4 2.29 2] - 0.115}] [expr {$yr + 1.9}] [expr {[strip $cd 4 2.29 2] + 0.115}] [expr {$yr + 2.2}]
    foreach {k j} {0 0 3 4} {
        set xs [strip $cd 4 2.29 $j]
        set xg [gate $cd 4 2.29 $k]
        R m1 [expr {min($xs, $xg) - 0.115}] [expr {$yr + 1.9}] [expr {max($xs, $xg) + 0.115}] [expr {$yr + 2.39}]
    }
    stack [strip $cd 4 2.29 2] $yr 1 4
    R m2 [expr {[strip $cd 4 2.29 1] - 0.13}] [expr {$yr - 1.2}] [expr {[strip $cd 4 2.29 1] + 0.13}] [expr {$yr + 0.2}]
    stack [strip $cd 4 2.29 1] $yr 2 4

    # fold and ns lines: the left segment's end over MSD by m3 to the right segment, which
    # runs on to the trunks
    set xl [strip $c1 $nf1 2.29 $nf1]
    set xr [strip $c2 $nf2 2.29 0]
    R m2 [expr {[strip $c1 $nf1 2.29 0] - 0.13}] [expr {$yr - 1.38}] [expr {$xl + 0.2}] [expr {$yr - 1.02}]
    R m2 [expr {[strip $c1 $nf1 2.29 2] - 0.13}] [expr {$yr + 1.02}] [expr {$xl + 0.2}] [expr {$yr + 1.38}]
    R m2 [expr {$xr - 0.2}] [expr {$yr - 1.38}] [expr {$XNB + 0.2}] [expr {$yr - 1.02}]
    R m2 [expr {$xr - 0.2}] [expr {$yr + 1.02}] [expr {$XFB + 0.2}] [expr {$yr + 1.38}]
    foreach dy {-1.2 1.2} {
        V via2 $xl [expr {$yr + $dy}] 0.4 0.4
        V via2 $xr [expr {$yr + $dy}] 0.4 0.4
        R m3 $xl [expr {$yr + $dy - 0.2}] $xr [expr {$yr + $dy + 0.2}]
    }
    V via2 $XFB [expr {$yr + 1.2}] 0.4 0.4
    V via2 $XNB [expr {$yr - 1.2}] 0.4 0.4
    # vsnf line across the row to the trunk on the left
    R m2 [expr {$XVF - 0.2}] [expr {$yr + 2.095}] [expr {[strip $c2 $nf2 2.29 $nf2]}] [expr {$yr + 2.455}]
    V via2 $XVF [expr {$yr + 2.275}] 0.4 0.4
}
set YR2 [expr {$YR0 + 2 * $YSTEP}]
R m3 [expr {$XVF - 0.2}] [expr {[lindex $YCFN 0] + 10.075}] [expr {$XVF + 0.2}] [expr {$YR2 + 2.475}]
R m3 [expr {$XFB - 0.2}] [expr {$YR0 + 1.0}] [expr {$XFB + 0.2}] [expr {$YR2 + 5.2}]

# vsn and nsr on m4 through the three MSD stacks; the middle row sits 4.58 um right
set xa [strip $msd(0) 4 2.29 2]
set xb [strip $msd(1) 4 2.29 2]
set ya [strip $msd(0) 4 2.29 1]
set yb [strip $msd(1) 4 2.29 1]
proc m4v {x y0 y1} { R m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }
proc m4h {y x0 x1} { R m4 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}] }
set y1 [expr {$YR0 + $YSTEP}]
m4v $xa $YR0 [expr {$YR0 + 2.0}]
m4h [expr {$YR0 + 2.0}] $xa $xb
m4v $xb [expr {$YR0 + 2.0}] [expr {$y1 + 2.0}]
m4h [expr {$y1 + 2.0}] $xb $xa
m4v $xa [expr {$y1 + 2.0}] $YR2
m4v $ya $YR0 [expr {$YR0 + 4.0}]
m4h [expr {$YR0 + 4.0}] $ya $yb
m4v $yb [expr {$YR0 + 4.0}] [expr {$y1 + 0.0}]
m4v $yb $y1 [expr {$y1 + 1.0}]
m4h [expr {$y1 + 1.0}] $yb $ya
m4v $ya [expr {$y1 + 1.0}] 141.5

# vsn: down from the lowest MSD to RFN's first segment and MSR's drains
set YVSN 110.0
m4v $xa $YVSN $YR0
m4h $YVSN $xa [rx 0]
m4v [rx 0] [expr {$YP + 0.4}] $YVSN
stack [rx 0] [expr {$YT0 + 1.4}] 1 4
set xd [strip $XMSR 5 2.29 5]
m4h [expr {$YP + 0.4}] [rx 0] $xd
stack $xd [expr {$YP + 0.4}] 2 4

# ---- RSS and RSR: sixteen 25 um units, RSR the eighth; tops on ns (RSR on nsr), bottoms vss
set XRS 99.4
set YRS 127.48
gen sky130_fd_pr__res_high_po_0p35 XRSS $XRS $YRS l 25 nx 16 guard 0
proc sx {i} { return [expr {$::XRS + ($i - 7.5) * 0.83}] }
set YST0 [expr {$YRS + 12.445}]
set YST1 [expr {$YRS + 14.55}]
R m1 [expr {[sx 0] - 0.125}] $YST0 [expr {[sx 6] + 0.125}] $YST1
R m1 [expr {[sx 8] - 0.125}] $YST0 [expr {[sx 15] + 0.125}] $YST1
R m1 [expr {[sx 0] - 0.125}] [expr {$YRS - 14.55}] [expr {[sx 15] + 0.125}] [expr {$YRS - 12.445}]
set YNS [expr {$YST0 + 0.4}]
V via1 [sx 0] $YNS 0.26 0.26
V via1 [sx 8] $YNS 0.26 0.26
R m2 [sx 0] [expr {$YNS - 0.18}] [sx 8] [expr {$YNS + 0.18}]
V via2 [sx 0] $YNS 0.4 0.4
R m3 [expr {$XNB - 0.2}] [expr {$YR0 - 1.4}] [expr {$XNB + 0.2}] [expr {$YNS + 0.2}]
R m3 [expr {$XNB - 0.2}] [expr {$YNS - 0.2}] [sx 0] [expr {$YNS + 0.2}]
set YNSR [expr {$YST1 - 0.5}]
stack [sx 7] $YNSR 1 4
m4h $YNSR $ya [sx 7]
m4v $ya 141.5 $YNSR

# ---- substrate: a p-tap ring round the sink's rows, joined to the RSS bottoms and CFN's rings
ptap_ring 0.5 112.9 91.6 132.9 {s e}
R m1 91.5 [expr {$YRS - 14.3}] [expr {[sx 0] - 0.1}] [expr {$YRS - 13.0}]
foreach x {10 52} { R li $x 111.5 [expr {$x + 1}] 113.0 }

# ---- ports and probed nets, on metal in this cell
lab fold m3 $XFB [expr {$YR2 + 4.8}]
lab pld m2 [strip $XMPL 15 2.29 1] [expr {$YP + 0.4}]
lab vdd m2 0.265 7.0
lab vss m1 91.6 120.0 0.23 0.4
lab vbp m1 [rx 49] [expr {$YB0 + 1.0}] 0.25 0.4
lab ns m3 $XNB 136.0
lab vsnf m3 $XVF 80.0
lab vsn m4 [rx 0] 60.0
lab vbpf m2 67.0 $YV

select top cell
gds write mca_csa_src
} err]} {
    puts stderr "mca_csa_src.tcl: $err"
    exit 1
}
quit -noprompt
