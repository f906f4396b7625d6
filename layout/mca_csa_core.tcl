# mca_csa_core: the CSA's drawn core from the kit's device generators (Magic, batch)
# Writes mca_csa_core.gds into the working folder; `make layout` runs it in build/layout.
# Places are in um; the MIM array's unit (col, row) has its centre at (PX col, PY row).

if {[catch {

proc R {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a via of the kit's helpers, centred, w x h um (each at least the cut's minimum)
proc V {kind cx cy w h} {
    box values [expr {$cx - $w/2.0}]um [expr {$cy - $h/2.0}]um \
        [expr {$cx + $w/2.0}]um [expr {$cy + $h/2.0}]um
    sky130::${kind}_draw
}

# m1 (or m2) up to m4 at one place: in and vss reach their m4 this way
proc stack {cx cy {from 1} {to 4}} {
    if {$from <= 1 && $to >= 2} { V via1 $cx $cy 0.32 0.32 }
    if {$from <= 2 && $to >= 3} { V via2 $cx $cy 0.4 0.4 }
    if {$from <= 2 && $to >= 4} { R m3 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}] }
    if {$from <= 3 && $to >= 4} { V via3 $cx $cy 0.4 0.4 }
}

# one generated device, centred on (cx, cy), turned counterclockwise by ccw degrees
proc gen {dev name cx cy args} {
    set ccw 0
    if {[lindex $args 0] eq "-ccw"} { set ccw [lindex $args 1]; set args [lrange $args 2 end] }
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    if {$ccw} { clockwise [expr {360 - $ccw}] }
    lassign [box values] x0 y0 x1 y1
    set dx [expr {round($cx * 200) - ($x0 + $x1) / 2}]
    set dy [expr {round($cy * 200) - ($y0 + $y1) / 2}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select clear
}

# p-tap ring on the centre line x0 y0 x1 y1 (li), with m1 on the sides named
proc ptap_ring {x0 y0 x1 y1 sides} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_guard_draw
    foreach s $sides {
        switch $s {
            w { V mcon $x0 [expr {($y0 + $y1) / 2.0}] 0.17 [expr {$y1 - $y0 - 0.6}] }
            e { V mcon $x1 [expr {($y0 + $y1) / 2.0}] 0.17 [expr {$y1 - $y0 - 0.6}] }
            s { V mcon [expr {($x0 + $x1) / 2.0}] $y0 [expr {$x1 - $x0 - 0.6}] 0.17 }
            n { V mcon [expr {($x0 + $x1) / 2.0}] $y1 [expr {$x1 - $x0 - 0.6}] 0.17 }
        }
    }
}

# a port's label on a pad of its metal, painted here in the top cell
proc lab {name layer x y {w 0.3} {h 0.3}} {
    R $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

load mca_csa_core -silent
units internal      ;# box values in 0.005 um steps (gen centres devices with them)

# ---- MIM array: 5 x 5 units of 3.4 x 3.4 um, one orientation, each its own instance.
# Unit (col, row) is centred at (PX col, PY row): plates x -2.63..2.63, y -1.9..1.9 about
# it; capm x -2.43..0.97; bottom-plate strip on m4 x 2.13..2.61.
set PX 7.26        ;# 2.0 um column gaps: a m3 wire 1.34 um from the next unit's capm (capm.11)
set PY 6.6         ;# 2.8 um row gaps: a m3 wire 1.4 um from the capm on either side
# Cinj at the centre, the four Cf units at its four neighbours, dummies all round
set role [dict create 2,2 XCI1 1,2 XCF1 3,2 XCF2 2,1 XCF3 2,3 XCF4]
proc ux {c {dx 0}} { return [expr {$::PX * $c + $dx}] }
proc uy {r {dy 0}} { return [expr {$::PY * $r + $dy}] }
set nd 0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        if {[dict exists $role $c,$r]} {
            set name [dict get $role $c,$r]
        } else {
            set name XCD[incr nd]
        }
        # ccov 10: the top plate contacted by one 0.32 um column (m4 x -0.895..-0.565), the
        # least m4 over each plate (Magic couples m4 to the bottom plate through capm)
        gen sky130_fd_pr__cap_mim_m3_1 $name [ux $c] [uy $r] w 3.4 l 3.4 ccov 10
        if {[string match XCD* $name]} {
            # dummy: the shield on its left, its top plate and its bottom-plate strip joined
            R m4 [ux $c -3.3] [uy $r -0.5] [ux $c 2.2] [uy $r 0.5]
        }
    }
}

# ---- in: top plates on m4 only; one strap in the gap between rows 2 and 3 feeds W, Cinj,
# E and N, a second in the gap between rows 0 and 1 feeds S from below. Every unit's in
# stub crosses its bottom-plate margin once, and none reaches Cinj's margin from the S side.
set YIN [uy 2.5]
set YIN0 [uy 0.5]
set XTRUNK -5.2    ;# in's trunk, left of the array
set XMF -7.8       ;# Mf, upright beside the trunk
set YMF 6.0
R m4 [ux 2 -0.93] [uy 2 1.2] [ux 2 -0.53] [uy 3 -1.2]                     ;# Cinj, N
R m4 [expr {$XTRUNK - 0.2}] [expr {$YIN - 0.2}] [ux 3 -0.53] [expr {$YIN + 0.2}]
R m4 [expr {$XTRUNK - 0.2}] [expr {$YIN0 - 0.2}] [ux 2 -0.53] [expr {$YIN0 + 0.2}]
R m4 [ux 2 -0.93] [expr {$YIN0 - 0.2}] [ux 2 -0.53] [uy 1 -1.2]           ;# S
R m4 [ux 1 -0.93] [uy 2 1.2] [ux 1 -0.53] [expr {$YIN + 0.2}]              ;# W
R m4 [ux 3 -0.93] [uy 2 1.2] [ux 3 -0.53] [expr {$YIN + 0.2}]              ;# E

# ---- vss shields on m4 in every column gap (no top plate faces a bottom-plate strip), cut
# only where an in strap crosses, between two vss bars joined to m5 by via4
set YB0 -3.9
set YB1 -2.3
set YT0 [uy 4 2.3]
set YT1 [uy 4 3.9]
R m4 [ux -1 3.03] $YB0 [ux 4 4.0] $YB1
R m4 [ux -1 3.03] $YT0 [ux 4 4.0] $YT1
for {set c -1} {$c <= 4} {incr c} {
    if {$c <= 1} {
        R m4 [ux $c 3.03] $YB1 [ux $c 4.0] [expr {$YIN0 - 0.6}]
        R m4 [ux $c 3.03] [expr {$YIN0 + 0.6}] [ux $c 4.0] [expr {$YIN - 0.6}]
        R m4 [ux $c 3.03] [expr {$YIN + 0.6}] [ux $c 4.0] $YT0
    } elseif {$c == 2} {
        R m4 [ux $c 3.03] $YB1 [ux $c 4.0] [expr {$YIN - 0.6}]
        R m4 [ux $c 3.03] [expr {$YIN + 0.6}] [ux $c 4.0] $YT0
    } else {
        R m4 [ux $c 3.03] $YB1 [ux $c 4.0] $YT0
    }
}
# vss lines on m4 along every row gap, 0.4 um off the plates, cut 0.4 um round in's stubs;
# with the column shields each unit sits in the same ground cage
proc cuts {cols} {
    set xs [list [ux -1 3.03]]
    foreach c [lsort -integer $cols] { lappend xs [ux $c -1.33] [ux $c -0.13] }
    lappend xs [ux 4 4.0]
    return $xs
}
proc hline {y0 y1 cols} { foreach {x0 x1} [cuts $cols] { R m4 $x0 $y0 $x1 $y1 } }
set ingap [dict create 0 {{} {2}} 1 {{} {}} 2 {{1 2 3} {2}} 3 {{} {}}]
dict for {r cc} $ingap {
    hline [uy $r 2.3] [uy $r 2.7] [lindex $cc 0]
    hline [uy [expr {$r + 1}] -2.7] [uy [expr {$r + 1}] -2.3] [lindex $cc 1]
}
# a vss line down the middle of every active unit, from one row-gap line to the next: it
# stands between the top-plate contact (in) and the bottom-plate strip on m4, which would
# otherwise face each other across 2.7 um (about 0.15 fF of in to inj on Cinj)
foreach {c r} {2 2 1 2 3 2 2 1 2 3} {
    R m4 [ux $c -0.2] [uy $r -2.7] [ux $c 0.2] [uy $r 2.7]
}
for {set c -1} {$c <= 4} {incr c} {
    V via4 [ux $c 3.515] [expr {($YB0 + $YB1) / 2}] 1.18 1.18
    V via4 [ux $c 3.515] [expr {($YT0 + $YT1) / 2}] 1.18 1.18
}
# m5 ground over the array and over in's trunk
R m5 [expr {$XTRUNK - 1.0}] $YB0 [ux 4 4.3] $YT1

# ---- inj: from the centre's bottom plate down the gap between columns 2 and 3 (m3),
# under the vss shield there, out at the bottom; nothing of in runs beside it
set XINJ [ux 2 3.23]
set YINJ -6.5
R m3 [ux 2 1.7] [uy 1.5 -0.2] [ux 2 2.1] [uy 2 -1.6]
R m3 [ux 2 1.7] [uy 1.5 -0.2] [expr {$XINJ + 0.2}] [uy 1.5 0.2]
R m3 [expr {$XINJ - 0.2}] $YINJ [expr {$XINJ + 0.2}] [uy 1.5 0.2]

# ---- out on m3: W and S through the gaps row 1-2 and column 1-2 down to the bus; N and E
# through the gaps row 3-4 and column 3-4, then the row gap 2-3 to the trunk at the right
set XO1 [ux 1 3.23]
set XO3 [ux 3 3.23]
set XTR 33.4       ;# out's trunk (m3)
set YBUS -5.5      ;# out's bus under the array's bottom (m2)
R m3 [ux 1 1.34] [uy 1.5 -0.2] [ux 1 1.74] [uy 2 -1.6]                    ;# W
R m3 [ux 1 1.34] [uy 1.5 -0.2] [expr {$XO1 + 0.2}] [uy 1.5 0.2]
R m3 [expr {$XO1 - 0.2}] [expr {$YBUS - 0.2}] [expr {$XO1 + 0.2}] [uy 1.5 0.2]
R m3 [expr {$XO1 - 0.2}] [uy 1 -0.2] [ux 2 -2.3] [uy 1 0.2]               ;# S
R m3 [ux 2 1.7] [uy 3 1.6] [ux 2 2.1] [uy 3.5 0.2]                        ;# N
R m3 [ux 2 1.7] [uy 3.5 -0.2] [expr {$XO3 + 0.2}] [uy 3.5 0.2]
R m3 [expr {$XO3 - 0.2}] [uy 2 -0.2] [expr {$XO3 + 0.2}] [uy 3.5 0.2]
R m3 [ux 3 2.3] [uy 2 -0.2] $XO3 [uy 2 0.2]                               ;# E
R m3 [expr {$XO3 - 0.2}] [expr {$YIN - 0.2}] [expr {$XTR + 0.2}] [expr {$YIN + 0.2}]
V via2 $XO1 $YBUS 0.4 0.4
R m2 [expr {$XMF - 0.2}] [expr {$YBUS - 0.2}] [expr {$XTR + 0.2}] [expr {$YBUS + 0.2}]
V via2 $XTR $YBUS 0.4 0.4

# ---- M1: 30 fingers of 13.333/0.5 and a dummy at each end (nf 32), n-well on vdd
set XM1 [ux 2]          ;# above the array, centred on it
set YM1 39.5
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
# in's trunk (m4) from the lower strap past Mf's source and the upper strap to the gate straps
R m4 [expr {$XTRUNK - 0.2}] [expr {$YIN0 - 0.2}] [expr {$XTRUNK + 0.2}] [expr {$YM1 - 6.6}]
stack $XTRUNK [expr {$YM1 - 6.985}] 2 4
R m2 [expr {$XTRUNK - 0.2}] [expr {$YM1 - 7.115}] [expr {$XM1 - 14.5}] [expr {$YM1 - 6.855}]

# ---- p-cascode beside M1 in the same n-well (vdd); n-cascode beyond it
set XPC 30.62
set XNC 35.5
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
R m2 $XPC [expr {$YM1 - 0.2}] $XNC [expr {$YM1 + 0.2}]
V via1 $XPC $YM1 0.26 0.26
V via1 $XNC $YM1 0.26 0.26
R m3 [expr {$XTR - 0.2}] $YBUS [expr {$XTR + 0.2}] $YM1
V via2 $XTR $YM1 0.4 0.4
# cascode gates
R m1 [expr {$XPC - 0.625}] [expr {$YM1 + 4.205}] [expr {$XPC + 0.625}] [expr {$YM1 + 4.435}]
R m1 [expr {$XNC - 0.625}] [expr {$YM1 + 2.16}] [expr {$XNC + 0.625}] [expr {$YM1 + 2.39}]

# ---- Mf: pfet_01v8_lvt 1/8 in its own n-well on vref (its tap ring), beside in's trunk;
# turned upright: source (in) at the top, drain (out) at the bottom, gate m1 at x -+0.82
gen sky130_fd_pr__pfet_01v8_lvt XMF $XMF $YMF -ccw 90 w 1 l 8 guard 1 viagl 100 viagr 100
V via1 $XMF [expr {$YMF + 4.145}] 0.26 0.26
R m2 $XMF [expr {$YMF + 4.015}] $XTRUNK [expr {$YMF + 4.275}]
stack $XTRUNK [expr {$YMF + 4.145}] 2 4
V via1 $XMF [expr {$YMF - 4.145}] 0.26 0.26
R m2 [expr {$XMF - 0.2}] [expr {$YBUS - 0.2}] [expr {$XMF + 0.2}] [expr {$YMF - 4.145}]

# ---- substrate taps (vss): rings round both n-wells; the n-cascode's own ring
ptap_ring [expr {$XMF - 2.2}] [expr {$YMF - 5.6}] [expr {$XMF + 2.2}] [expr {$YMF + 5.6}] {s}
ptap_ring [expr {$XM1 - 14.1}] [expr {$YM1 - 8.4}] [expr {$XPC + 2.25}] [expr {$YM1 + 8.4}] {s n e}
R m1 [expr {$XPC + 2.2}] [expr {$YM1 - 0.1}] [expr {$XNC - 1.3}] [expr {$YM1 + 0.1}]  ;# the n-cascode's ring
# vss: the rings to the m4 bars and m5
R m1 [expr {$XMF + 0.8}] [expr {$YB0 + 0.4}] [expr {$XMF + 1.2}] [expr {$YMF - 5.6}]
R m4 [expr {$XMF + 0.4}] $YB0 [ux -1 3.1] $YB1
stack [expr {$XMF + 1.0}] [expr {$YB0 + 0.8}] 1 4
R m1 [expr {$XM1 - 0.2}] [expr {$YT1 - 0.3}] [expr {$XM1 + 0.2}] [expr {$YM1 - 8.4}]
stack $XM1 [expr {$YT1 - 0.3}] 1 4

# ---- ports, each on metal in this cell
lab in m4 $XTRUNK 24.0
lab out m3 $XTR 24.0
lab inj m3 $XINJ [expr {$YINJ + 0.3}]
lab fold m2 [expr {$XNC + 1.75}] [expr {$YM1 - 1.6}] 0.3 0.4
lab pld m2 [expr {$XNC + 1.75}] [expr {$YM1 - 3.2}] 0.3 0.4
lab vdd m2 [expr {$XM1 - 12.0}] [expr {$YM1 + 0.8}] 0.3 0.4
lab vss m4 [expr {$XMF + 2.0}] [expr {($YB0 + $YB1) / 2}]
lab vcn m1 $XNC [expr {$YM1 + 2.275}] 0.3 0.23
lab vcp m1 $XPC [expr {$YM1 + 4.32}] 0.3 0.23
lab vgf m1 [expr {$XMF - 0.82}] $YMF 0.23 0.3
lab vref m1 [expr {$XMF - 0.9}] [expr {$YMF - 4.715}] 0.3 0.17

select top cell
gds write mca_csa_core
} err]} {
    puts stderr "mca_csa_core.tcl: $err"
    exit 1
}
quit -noprompt
