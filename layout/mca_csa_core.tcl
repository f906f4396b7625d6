# mca_csa_core: the CSA's drawn core from the kit's device generators (Magic, batch)
# Writes mca_csa_core.gds into the working folder; `make layout` runs it in build/layout.
# Places are in um; the MIM array's unit (col, row) has its centre at (PX col, PY row).

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_csa_core -silent
units internal      ;# box values in 0.005 um steps (gen centres devices with them)

# ---- MIM array: 7 x 7 units of 3.4 x 3.4 um, one orientation, each its own instance.
# Unit (col, row) is centred at (PX col, PY row): plates x -2.63..2.63, y -1.9..1.9 about
# it; capm x -2.43..0.97; bottom-plate strip on m4 x 2.13..2.61.
set PX 7.26        ;# 2.0 um column gaps: a m3 wire 1.34 um from the next unit's capm (capm.11)
set PY 6.6         ;# 2.8 um row gaps: a m3 wire 1.4 um from the capm on either side
proc ux {c {dx 0}} { return [expr {$::PX * $c + $dx}] }
proc uy {r {dy 0}} { return [expr {$::PY * $r + $dy}] }
# middle of the row gap above row r, and of the column gap right of column c
proc ym {r {dy 0}} { return [uy [expr {$r + 0.5}] $dy] }
proc cg {c {dx 0}} { return [ux $c [expr {3.23 + $dx}]] }

# Cinj at the centre (3, 3), Cf at its four neighbours, Cfx on the four diagonals and at
# (+-1, +-2) and (+-2, +-1) about it, dummies everywhere else
set role [dict create 3,3 XCI1 2,3 XCF1 4,3 XCF2 3,2 XCF3 3,4 XCF4 \
    2,2 XCFX1 4,2 XCFX2 2,4 XCFX3 4,4 XCFX4 2,1 XCFX5 4,1 XCFX6 2,5 XCFX7 4,5 XCFX8 \
    1,2 XCFX9 5,2 XCFX10 1,4 XCFX11 5,4 XCFX12]
set nd 0
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        if {[dict exists $role $c,$r]} {
            set name [dict get $role $c,$r]
        } else {
            set name XCD[incr nd]
        }
        # ccov 10: the top plate contacted by one 0.32 um column (m4 x -0.895..-0.565), the
        # least m4 over each plate
        gen sky130_fd_pr__cap_mim_m3_1 $name [ux $c] [uy $r] w 3.4 l 3.4 ccov 10
        if {[string match XCD* $name]} {
            # dummy: the shield on its left, its top plate and its bottom-plate strip joined
            R m4 [ux $c -3.3] [uy $r -0.5] [ux $c 2.2] [uy $r 0.5]
        }
    }
}

# ---- in: top plates on m4 only. Three straps from the trunk at the left (row gaps 1, 3
# and 4) and one from a second trunk at the right (row gap 1, right of the centre column);
# every unit's stub crosses one bottom-plate margin. Nothing of in enters the centre column
# below Cinj, where inj runs.
set XTRUNK -5.2    ;# in's trunk, left of the array
set XIN2 [ux 6 4.6]   ;# in's second trunk, right of the array
set XMF -7.8       ;# Mf and its three high-range units, upright beside the trunk
set YMF 6.0
set XG 51.0        ;# the range gates, in a column right of the second trunk
R m4 [expr {$XTRUNK - 0.2}] [ym 3 -0.2] [expr {$XIN2 + 0.2}] [ym 3 0.2]
R m4 [expr {$XTRUNK - 0.2}] [ym 4 -0.2] [ux 4 -0.53] [ym 4 0.2]
R m4 [expr {$XTRUNK - 0.2}] [ym 1 -0.2] [ux 3 -0.53] [ym 1 0.2]
R m4 [ux 4 -0.93] [ym 1 -0.2] [expr {$XIN2 + 0.2}] [ym 1 0.2]
# stubs: up from the unit's contact to the gap above, or down to the gap below
proc up {c r} { R m4 [ux $c -0.93] [uy $r 1.2] [ux $c -0.53] [ym $r 0.2] }
proc down {c r} { R m4 [ux $c -0.93] [ym [expr {$r - 1}] -0.2] [ux $c -0.53] [uy $r -1.2] }
foreach {c r} {2 1 4 1 2 3 3 3 4 3} { up $c $r }
foreach {c r} {1 2 2 2 3 2 4 2 5 2 1 4 2 4 3 4 4 4 5 4 2 5 4 5} { down $c $r }

# ---- vss shields on m4 in every column gap (no top plate faces a bottom-plate strip), cut
# only where an in strap crosses, between two vss bars joined to m5 by via4
set YB0 -3.9
set YB1 -2.3
set YT0 [uy 6 2.3]
set YT1 [uy 6 3.9]
R m4 [ux -1 3.03] $YB0 [ux 6 4.0] $YB1
R m4 [ux -1 3.03] $YT0 [ux 6 4.0] $YT1
for {set c -1} {$c <= 6} {incr c} {
    if {$c <= 2} {
        set gaps {1 3 4}
    } elseif {$c == 3} {
        set gaps {3 4}
    } else {
        set gaps {1 3}
    }
    set y $YB1
    foreach g $gaps {
        R m4 [ux $c 3.03] $y [ux $c 4.0] [ym $g -0.6]
        set y [ym $g 0.6]
    }
    R m4 [ux $c 3.03] $y [ux $c 4.0] $YT0
}
# vss lines on m4 along every row gap, 0.4 um off the plates, cut 0.4 um round in's stubs;
# with the column shields each unit sits in the same ground cage
proc cuts {cols} {
    set xs [list [ux -1 3.03]]
    foreach c [lsort -integer $cols] { lappend xs [ux $c -1.33] [ux $c -0.13] }
    lappend xs [ux 6 4.0]
    return $xs
}
proc hline {y0 y1 cols} { foreach {x0 x1} [cuts $cols] { R m4 $x0 $y0 $x1 $y1 } }
set ingap [dict create 0 {{} {}} 1 {{2 4} {1 2 3 4 5}} 2 {{} {}} 3 {{2 3 4} {1 2 3 4 5}} \
    4 {{} {2 4}} 5 {{} {}}]
dict for {r cc} $ingap {
    hline [uy $r 2.3] [uy $r 2.7] [lindex $cc 0]
    hline [uy [expr {$r + 1}] -2.7] [uy [expr {$r + 1}] -2.3] [lindex $cc 1]
}
# a vss line down the middle of every active unit, from one row-gap line to the next: it
# stands between the top-plate contact (in) and the bottom-plate strip on m4
dict for {cr name} $role {
    lassign [split $cr ,] c r
    R m4 [ux $c -0.2] [uy $r -2.7] [ux $c 0.2] [uy $r 2.7]
}
# vss over inj in the centre column's row gaps below Cinj, so nothing but ground faces it
R m4 [ux 2 4.0] [ym 0 -0.6] [ux 3 3.03] [ym 0 0.6]
R m4 [ux 3 -0.13] [ym 1 -0.6] [ux 3 3.03] [ym 1 0.6]
R m4 [ux 2 4.0] [ym 2 -0.6] [ux 3 3.03] [ym 2 0.6]
for {set c -1} {$c <= 6} {incr c} {
    V via4 [ux $c 3.515] [expr {($YB0 + $YB1) / 2}] 1.18 1.18
    V via4 [ux $c 3.515] [expr {($YT0 + $YT1) / 2}] 1.18 1.18
}
# m5 ground over the array, over both of in's trunks and over the range gates
R m5 [expr {$XTRUNK - 1.0}] $YB0 [expr {$XG + 3.2}] $YT1

# ---- inj: from Cinj's bottom plate (via2 beside its capm) on m2 straight down under the S
# Cf unit and the two dummies below it, 3.9 um or more from every Cfx plate, then on m3 past
# out's bus to the port
set XINJ [ux 3 0.55]
set YINJ -6.8
V via2 [ux 3 1.35] [uy 3 -1.0] 0.4 0.4
R m2 [expr {$XINJ - 0.15}] [uy 3 -1.2] [ux 3 1.5] [uy 3 -0.8]
R m2 [expr {$XINJ - 0.15}] -4.75 [expr {$XINJ + 0.15}] [uy 3 -0.8]
V via2 $XINJ -4.6 0.4 0.4
R m3 [expr {$XINJ - 0.2}] $YINJ [expr {$XINJ + 0.2}] -4.4

# ---- m3 bottom-plate wiring in the gaps (out and cfx)
# a bridge from a plate into the column gap on its right or left, a stub into a row gap
proc right {c r} { R m3 [ux $c 2.3] [uy $r -0.2] [cg $c 0.2] [uy $r 0.2] }
proc left {c r} { R m3 [cg [expr {$c - 1}] -0.2] [uy $r -0.2] [ux $c -2.3] [uy $r 0.2] }
proc bup {c r} { R m3 [ux $c 1.7] [uy $r 1.6] [ux $c 2.1] [ym $r 0.2] }
proc bdown {c r} { R m3 [ux $c 1.7] [ym [expr {$r - 1}] -0.2] [ux $c 2.1] [uy $r -1.6] }
proc vcg {c y0 y1} { R m3 [cg $c -0.2] $y0 [cg $c 0.2] $y1 }
proc hrg {r x0 x1} { R m3 $x0 [ym $r -0.2] $x1 [ym $r 0.2] }

# out: W and E into the column gaps beside Cinj, S and N by stubs into the row gaps beside it,
# joined in the row gap under Cinj; S leads on down through row gap 1 and column gap 3 to
# the bus. Every wire of out faces Cinj, another Cf unit or a dummy, save column gap 3 at
# row 1, and a vss wire stands in every other gap between a Cf and a Cfx plate.
set XTR [expr {$XG + 3.0}]   ;# out's trunk (m3)
set YBUS -5.5                ;# out's bus under the array's bottom (m2)
right 2 3
left 4 3
bup 3 2
bdown 3 2
bdown 3 4
vcg 2 [ym 2 -0.2] [uy 3 0.2]
hrg 2 [cg 2 -0.2] [cg 3 0.2]
vcg 3 [ym 2 -0.2] [ym 3 0.2]
hrg 3 [ux 3 1.7] [cg 3 0.2]
hrg 1 [ux 3 1.7] [cg 3 0.2]
vcg 3 [expr {$YBUS - 0.2}] [ym 1 0.2]
V via2 [cg 3] $YBUS 0.4 0.4
R m2 [expr {$XMF - 3.2}] [expr {$YBUS - 0.2}] [expr {$XTR + 0.2}] [expr {$YBUS + 0.2}]
V via2 $XTR $YBUS 0.4 0.4

# cfx: the left Cfx units into column gap 0, the right ones into column gap 5, the two
# joined along the top row gap; the lower right row gap leads on to the range gates
left 1 2
left 1 4
right 5 2
right 5 4
foreach {c r} {2 1 4 1 2 4 4 4} { bup $c $r }
foreach {c r} {2 2 4 2 2 5 4 5} { bdown $c $r }
hrg 1 [cg 0 -0.2] [ux 2 2.1]
hrg 4 [cg 0 -0.2] [ux 2 2.1]
hrg 4 [ux 4 1.7] [cg 5 0.2]
hrg 1 [ux 4 1.7] [expr {$XG - 1.2}]
vcg 0 [ym 1 -0.2] [ym 5 0.2]
vcg 5 [ym 1 -0.2] [ym 5 0.2]
hrg 5 [cg 0 -0.2] [cg 5 0.2]

# vss wires on m3 between the Cf and Cfx plates, each joined to the m4 shields by via3:
# plate to plate across a gap the two took 0.12 fF each
proc via3 {x y} { V via3 $x $y 0.32 0.32 }
vcg 1 [ym 1 0.5] [ym 4 -0.5]
hrg 2 [cg 1 -0.2] [ux 2 2.73]
hrg 3 [cg 1 -0.2] [cg 2 0.2]
vcg 2 [ym 3 -0.2] [ym 4 -0.5]
vcg 2 [ym 1 -0.2] [ym 2 -0.5]
vcg 3 [ym 1 0.5] [ym 2 -0.5]
vcg 3 [ym 3 0.5] [ym 4 -0.5]
hrg 2 [cg 3 0.5] [cg 4 0.2]
hrg 3 [cg 3 0.5] [cg 4 0.2]
vcg 4 [ym 2 -0.2] [ym 3 0.2]
foreach {c r} {1 2 1 3 1 4 2 2 2 4 3 2 3 4 4 3} { via3 [cg $c 0.02] [uy $r] }
R m4 [ux 1 4.0] [ym 2 -0.6] [ux 2 3.03] [ym 2 0.6]
R m4 [ux 3 4.0] [ym 2 -0.6] [ux 4 3.03] [ym 2 0.6]
via3 [ux 2] [ym 2]
via3 [ux 4] [ym 2]

# ---- M1: 30 fingers of 13.333/0.5 and a dummy at each end (nf 32), n-well on vdd
set XM1 [ux 3]          ;# above the array, centred on it
set YM1 [uy 6 13.1]
gen sky130_fd_pr__pfet_01v8 XM1 $XM1 $YM1 w 13.333 l 0.5 nf 32 guard 1 \
    viagl 100 viagr 100
# diffusion strips j = 0..32 at x0 + 0.79 j: odd j and both ends vdd, even j fold
proc m1strip {j} { return [expr {$::XM1 - 12.64 + 0.79 * $j}] }
proc m1gate {k} { return [expr {$::XM1 - 12.245 + 0.79 * $k}] }
foreach {dy net} {-4.6 vdd -1.6 fold 0.8 vdd 3.2 fold 5.4 vdd} {
    set y [expr {$YM1 + $dy}]
    for {set j 0} {$j <= 32} {incr j} {
        set isvdd [expr {$j % 2 == 1 || $j == 0 || $j == 32}]
        if {($net eq "vdd") == $isvdd} { V via1 [m1strip $j] $y 0.26 0.26 }
    }
}
# gate straps (m1) on both ends of fingers 1-30; dummies' gates on their vdd strips
foreach sg {-1 1} {
    set y0 [expr {$YM1 + $sg * 6.87}]
    set y1 [expr {$YM1 + $sg * 7.1}]
    R m1 [expr {[m1gate 1] - 0.23}] $y0 [expr {[m1gate 30] + 0.23}] $y1
    foreach {k j} {0 0 31 32} {
        R m1 [expr {min([m1gate $k], [m1strip $j]) - 0.23}] $y0 \
            [expr {max([m1gate $k], [m1strip $j]) + 0.23}] $y1
        R m1 [expr {[m1strip $j] - 0.115}] [expr {min($y1, $YM1 + $sg * 6.6)}] \
            [expr {[m1strip $j] + 0.115}] [expr {max($y1, $YM1 + $sg * 6.6)}]
    }
    V via1 [m1gate 1] [expr {$YM1 + $sg * 6.985}] 0.26 0.26
    R m2 [expr {$XM1 - 14.9}] [expr {$YM1 + $sg * 6.985 - 0.13}] [m1gate 1] [expr {$YM1 + $sg * 6.985 + 0.13}]
}
R m2 [expr {$XM1 - 14.9}] [expr {$YM1 - 7.115}] [expr {$XM1 - 14.5}] [expr {$YM1 + 7.115}]
# in's trunk (m4) from the lowest strap past the Mf units' sources to the gate straps
R m4 [expr {$XTRUNK - 0.2}] [ym 1 -0.2] [expr {$XTRUNK + 0.2}] [expr {$YM1 - 6.6}]
stack $XTRUNK [expr {$YM1 - 6.985}] 2 4
R m2 [expr {$XTRUNK - 0.2}] [expr {$YM1 - 7.115}] [expr {$XM1 - 14.5}] [expr {$YM1 - 6.855}]

# ---- p-cascode beside M1 in the same n-well (vdd); n-cascode beyond it
set XPC [expr {$XM1 + 16.1}]
set XNC [expr {$XM1 + 20.98}]
gen sky130_fd_pr__pfet_01v8 XMPC $XPC $YM1 w 8 l 0.5 nf 2 guard 1 viagl 100 viagr 100
R nwell [expr {$XM1 + 13.4}] [expr {$YM1 - 5.095}] [expr {$XPC - 1.55}] [expr {$YM1 + 5.095}]
gen sky130_fd_pr__nfet_01v8 XMNC $XNC $YM1 w 4 l 0.5 nf 2 guard 1 viagl 100 viagr 100
# vdd straps reach M1's and MPC's tap rings
foreach dy {-4.6 0.8 5.4} {
    set y [expr {$YM1 + $dy}]
    R m2 [expr {$XM1 - 13.21}] [expr {$y - 0.2}] [expr {$XM1 + 13.21}] [expr {$y + 0.2}]
    V via1 [expr {$XM1 - 13.21}] $y 0.26 0.26
    V via1 [expr {$XM1 + 13.21}] $y 0.26 0.26
}
R m2 [expr {$XM1 + 13.21}] [expr {$YM1 - 4.8}] [expr {$XPC - 1.36}] [expr {$YM1 - 4.4}]
V via1 [expr {$XPC - 1.36}] [expr {$YM1 - 4.6}] 0.26 0.26
# fold straps: M1's drains to the n-cascode's sources
foreach dy {-1.6 3.2} {
    set y [expr {$YM1 + $dy}]
    R m2 [m1strip 2] [expr {$y - 0.2}] [m1strip 30] [expr {$y + 0.2}]
}
R m2 [m1strip 30] [expr {$YM1 - 1.8}] [expr {$XNC + 1.9}] [expr {$YM1 - 1.4}]
V via1 [expr {$XNC - 0.79}] [expr {$YM1 - 1.6}] 0.26 0.26
V via1 [expr {$XNC + 0.79}] [expr {$YM1 - 1.6}] 0.26 0.26
# pld: the p-cascode's sources
R m2 [expr {$XPC - 0.79}] [expr {$YM1 - 3.4}] [expr {$XNC + 1.9}] [expr {$YM1 - 3.0}]
V via1 [expr {$XPC - 0.79}] [expr {$YM1 - 3.2}] 0.26 0.26
V via1 [expr {$XPC + 0.79}] [expr {$YM1 - 3.2}] 0.26 0.26
# out: both cascodes' drains and the trunk
R m2 $XPC [expr {$YM1 - 0.2}] [expr {$XTR + 0.2}] [expr {$YM1 + 0.2}]
V via1 $XPC $YM1 0.26 0.26
V via1 $XNC $YM1 0.26 0.26
R m3 [expr {$XTR - 0.2}] $YBUS [expr {$XTR + 0.2}] $YM1
V via2 $XTR $YM1 0.4 0.4
# cascode gates
R m1 [expr {$XPC - 0.625}] [expr {$YM1 + 4.205}] [expr {$XPC + 0.625}] [expr {$YM1 + 4.435}]
R m1 [expr {$XNC - 0.625}] [expr {$YM1 + 2.16}] [expr {$XNC + 0.625}] [expr {$YM1 + 2.39}]

# ---- Mf and the three high-range units: pfet_01v8_lvt 1/8, upright, one above the other
# in one n-well on vref (their tap rings); source (in) at the top, drain (out) at the
# bottom, gate m1 at x -+0.82
set units {XMF XMF2 XMF3 XMF4}
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$YMF + 11.2 * $k}]
    gen sky130_fd_pr__pfet_01v8_lvt [lindex $units $k] $XMF $y -ccw 90 w 1 l 8 guard 1 \
        viagl 100 viagr 100
    V via1 $XMF [expr {$y + 4.145}] 0.26 0.26
    R m2 $XMF [expr {$y + 4.015}] $XTRUNK [expr {$y + 4.275}]
    stack $XTRUNK [expr {$y + 4.145}] 2 4
    V via1 $XMF [expr {$y - 4.145}] 0.26 0.26
    if {$k > 0} { V via1 [expr {$XMF - 0.82}] $y 0.26 0.26 }
}
R nwell [expr {$XMF - 1.6}] $YMF [expr {$XMF + 1.6}] [expr {$YMF + 33.6}]
# the drains reach out's bus on m3 left of the ring, away from the sources (in); the
# high-range units' gates (vgfx) are joined on m2
foreach k {0 1 2 3} {
    set y [expr {$YMF + 11.2 * $k - 4.145}]
    V via2 $XMF $y 0.4 0.4
    R m3 [expr {$XMF - 3.2}] [expr {$y - 0.2}] $XMF [expr {$y + 0.2}]
}
R m3 [expr {$XMF - 3.2}] [expr {$YBUS - 0.2}] [expr {$XMF - 2.8}] [expr {$YMF + 33.6 - 3.945}]
V via2 [expr {$XMF - 3.0}] $YBUS 0.4 0.4
R m2 [expr {$XMF - 0.95}] [expr {$YMF + 11.2}] [expr {$XMF - 0.69}] [expr {$YMF + 33.6}]

# ---- range gates, one column: XMRL1 (n), XMRH2 (p), XMRL2 (p), XMRH1 (n) from the top, so
# the two pfets share one n-well and each gate line joins two neighbours. Each device's
# left strip is cfx (a m2 strap on the left); the right strip is in (to the second trunk on
# m4) or out (to out's trunk on m2)
set gates {
    XMRL1 sky130_fd_pr__nfet_01v8_lvt 1 0.15 15.45 0.22 0.775 in
    XMRH2 sky130_fd_pr__pfet_01v8_lvt 4 0.35 10.0 0.32 2.32 out
    XMRL2 sky130_fd_pr__pfet_01v8_lvt 1 0.35 4.71 0.32 0.82 in
    XMRH1 sky130_fd_pr__nfet_01v8_lvt 2 0.15 0.26 0.22 1.275 out
}
foreach {name dev w l y s g net} $gates {
    # the cfx-out pair: each strip's m1 only on its own half, so the two do not face
    set cover [expr {$net eq "out" ? {viasrc -45 viadrn +45 diffcov 40} : {}}]
    gen $dev $name $XG $y w $w l $l guard 1 viagl 100 viagr 100 {*}$cover
    set dy [expr {$w / 4.0}]
    set yl [expr {$y - $dy}]
    set yr [expr {$y + $dy}]
    V via1 [expr {$XG - $s}] $yl 0.26 0.26
    R m2 [expr {$XG - 1.53}] [expr {$yl - 0.13}] [expr {$XG - $s}] [expr {$yl + 0.13}]
    V via1 [expr {$XG + $s}] $yr 0.26 0.26
    if {$net eq "in"} {
        R m2 [expr {$XG + $s}] [expr {$yr - 0.13}] [expr {$XG + 1.3}] [expr {$yr + 0.13}]
        stack [expr {$XG + 1.3}] $yr 2 4
        R m4 [expr {$XIN2 - 0.2}] [expr {$yr - 0.2}] [expr {$XG + 1.6}] [expr {$yr + 0.2}]
    } else {
        R m2 [expr {$XG + $s}] [expr {$yr - 0.13}] $XTR [expr {$yr + 0.13}]
        V via2 $XTR $yr 0.4 0.4
    }
    set gy($name) [list [expr {$y + $g}] [expr {$y - $g}]]
    # the generator's gate pads alone are under m1's least area
    foreach yg $gy($name) { R m1 [expr {$XG - 0.3}] [expr {$yg - 0.115}] [expr {$XG + 0.3}] [expr {$yg + 0.115}] }
}
R m2 [expr {$XG - 1.53}] [expr {0.26 - 0.5 - 0.13}] [expr {$XG - 1.27}] [expr {15.45 - 0.25 + 0.13}]
V via2 [expr {$XG - 1.4}] [ym 1] 0.4 0.4
R m4 [expr {$XIN2 - 0.2}] [expr {4.71 + 0.25 - 0.2}] [expr {$XIN2 + 0.2}] [ym 3 0.2]
R nwell [expr {$XG - 1.155}] 5.0 [expr {$XG + 1.155}] 9.0
# gate lines: rngn joins XMRL1 and XMRH2, rngp joins XMRL2 and XMRH1
R m1 [expr {$XG - 0.115}] [lindex $gy(XMRH2) 0] [expr {$XG + 0.115}] [lindex $gy(XMRL1) 1]
R m1 [expr {$XG - 0.115}] [lindex $gy(XMRH1) 0] [expr {$XG + 0.115}] [lindex $gy(XMRL2) 1]
# vdd for the pfets' ring, from the p-cascode's ring over the n-cascode
set XV [expr {$XTR + 1.2}]
V via1 [expr {$XPC + 1.36}] [expr {$YM1 + 3.6}] 0.26 0.26
R m2 [expr {$XPC + 1.36}] [expr {$YM1 + 3.4}] [expr {$XV + 0.2}] [expr {$YM1 + 3.8}]
V via1 $XV [expr {$YM1 + 3.6}] 0.26 0.26
R m1 [expr {$XV - 0.15}] 3.85 [expr {$XV + 0.15}] [expr {$YM1 + 3.6}]
foreach y {8.0 4.0} { R m1 [expr {$XG + 0.8}] [expr {$y - 0.15}] $XV [expr {$y + 0.15}] }
# vss for the nfets' rings: up to m5
foreach y {14.3 -0.94} {
    R m1 [expr {$XG + 0.7}] [expr {$y - 0.15}] [expr {$XG + 2.2}] [expr {$y + 0.15}]
    stack [expr {$XG + 2.2}] $y 1 4
    V via4 [expr {$XG + 2.2}] $y 1.18 1.18
}

# ---- substrate taps (vss): rings round both n-wells; the n-cascode's own ring
ptap_ring [expr {$XMF - 2.2}] [expr {$YMF - 5.6}] [expr {$XMF + 2.2}] [expr {$YMF + 33.6 + 5.6}] {s}
ptap_ring [expr {$XM1 - 14.1}] [expr {$YM1 - 8.4}] [expr {$XPC + 2.25}] [expr {$YM1 + 8.4}] {s n e}
R m1 [expr {$XPC + 2.2}] [expr {$YM1 - 0.1}] [expr {$XNC - 1.3}] [expr {$YM1 + 0.1}]  ;# the n-cascode's ring
# vss: the rings to the m4 bars and m5
R m1 [expr {$XMF + 0.8}] [expr {$YB0 + 0.4}] [expr {$XMF + 1.2}] [expr {$YMF - 5.6}]
R m4 [expr {$XMF + 0.4}] $YB0 [ux -1 3.1] $YB1
stack [expr {$XMF + 1.0}] [expr {$YB0 + 0.8}] 1 4
R m1 [expr {$XM1 - 0.2}] [expr {$YT1 - 0.3}] [expr {$XM1 + 0.2}] [expr {$YM1 - 8.4}]
stack $XM1 [expr {$YT1 - 0.3}] 1 4

# ---- ports, each on metal in this cell; cfx labelled too
lab in m4 $XTRUNK [ym 2]
lab out m3 $XTR [ym 4]
lab inj m3 $XINJ [expr {$YINJ + 0.3}]
lab cfx m3 [cg 5] [ym 3]
lab fold m2 [expr {$XNC + 1.75}] [expr {$YM1 - 1.6}] 0.3 0.4
lab pld m2 [expr {$XNC + 1.75}] [expr {$YM1 - 3.2}] 0.3 0.4
lab vdd m2 [expr {$XM1 - 12.0}] [expr {$YM1 + 0.8}] 0.3 0.4
lab vss m4 [expr {$XMF + 2.0}] [expr {($YB0 + $YB1) / 2}]
lab vcn m1 $XNC [expr {$YM1 + 2.275}] 0.3 0.23
lab vcp m1 $XPC [expr {$YM1 + 4.32}] 0.3 0.23
lab vgf m1 [expr {$XMF - 0.82}] $YMF 0.23 0.3
lab vgfx m1 [expr {$XMF - 0.82}] [expr {$YMF + 11.2}] 0.23 0.3
lab vref m1 [expr {$XMF - 0.9}] [expr {$YMF - 4.715}] 0.3 0.17
lab rngn m1 $XG [lindex $gy(XMRL1) 0] 0.3 0.23
lab rngp m1 $XG [lindex $gy(XMRH1) 1] 0.3 0.23

select top cell
gds write mca_csa_core
} err]} {
    puts stderr "mca_csa_core.tcl: $err"
    exit 1
}
quit -noprompt
