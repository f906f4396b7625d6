# mca_disc layout

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_disc -silent
units internal

# Rows from the kit's generators, bottom to top: E and D (the loads, ten units in a
# checkerboard, gates down and up; row D goes on to the second stage's nfets M7 and M8), C
# (the input pair between dummies, gates down), B and A (the pfet 4/2 units of the bias,
# tail and I_h stack). The second stage and the inverter sit right of rows C and D around
# one straight m2 column for o2: the switches below it, M8 and M10 on it, XMP above it. Every
# pin of rows C, D and E reaches the gap between C and D on m2 (row E's over row D), where each
# net has one m3 track; rows A and B use the gap between them. m4 columns join the gaps.
# Places are in um; the script writes mca_disc.gds into the working folder.
set YE 0.0
set YD 2.76        ;# D's bottom tap stripe is E's top one (vss)
set YC 14.1
set YB 23.3
set YA 33.1
set YM 11.1        ;# M9 and M10, right of row C, gates down
set YP 15.9        ;# XMP above M10

set PU 3.43        ;# pfet 4/2 pitch, abutted
set PC 4.52        ;# input-pair pitch, abutted
set PL 4.43        ;# load pitch, abutted

# m3 tracks of each gap. a and b are kept a track apart, and o2 has no track at all.
set trackY [dict create \
    AB {pb 26.4 tail 27.2 h1 28.8 h2 28.8 h3 29.6 h4 30.4 h 30.4} \
    CD {b 4.4 p2 5.2 a 6.0 tail 6.8 inn 7.6 inp 8.4} \
    BOT {h -0.9}]
set colX [dict create tail 24.1 h 27.4]

# a pin: via1 at (x, y), m2 to its net's track in the gap, via2 there
proc pin {gap net x y} {
    set yt [dict get $::trackY $gap $net]
    V via1 $x $y 0.26 0.26
    R m2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
    V via2 $x $yt 0.4 0.4
    lappend ::span($gap,$net) $x
}

# m1 and m2 runs between two points on one line
proc tie {x y yr} { R m1 [expr {$x - 0.115}] [expr {min($y, $yr)}] [expr {$x + 0.115}] [expr {max($y, $yr)}] }
proc jog {x0 x1 y} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$y + 0.115}] }
proc m2v {x y0 y1} { R m2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.13}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.13}] }
proc m2h {y x0 x1} { R m2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}] }

# pfet 4/2 unit: row A gates down, row B gates up; nets g s d, s on vdd ties to the rail
proc unitA {name x g s d} {
    set y $::YA
    gen sky130_fd_pr__pfet_01v8 $name $x $y w 4 l 2 topc 0 viagt 100
    pin AB $g $x [expr {$y - 2.14}]
    if {$s eq "vdd"} { tie [expr {$x - 1.145}] [expr {$y + 1.9}] [expr {$y + 2.65}] } else { pin AB $s [expr {$x - 1.145}] [expr {$y - 1.6}] }
    pin AB $d [expr {$x + 1.145}] [expr {$y - 1.6}]
}
proc unitB {name x g s d} {
    set y $::YB
    gen sky130_fd_pr__pfet_01v8 $name $x $y w 4 l 2 botc 0 viagb 100
    pin AB $g $x [expr {$y + 2.14}]
    if {$s eq "vdd"} { tie [expr {$x - 1.145}] [expr {$y - 1.9}] [expr {$y - 2.65}] } else { pin AB $s [expr {$x - 1.145}] [expr {$y + 1.6}] }
    pin AB $d [expr {$x + 1.145}] [expr {$y + 1.6}]
}

# input-pair half: pfet_01v8_lvt two fingers of 10/1.4, gates down; the middle strip is the
# drain, the outer two the tail. A dummy has every terminal on vdd.
proc pair {name x g d gx} {
    set y $::YC
    gen sky130_fd_pr__pfet_01v8_lvt $name $x $y w 10 l 1.4 nf 2 topc 0 viagt 100
    R m1 [expr {$x - 1.525}] [expr {$y - 5.255}] [expr {$x + 1.525}] [expr {$y - 5.025}]
    pin CD $g [expr {$x + $gx}] [expr {$y - 5.14}]
    pin CD $d $x [expr {$y - 4.6}]
    pin CD tail [expr {$x - 1.69}] [expr {$y - 4.6}]
    pin CD tail [expr {$x + 1.69}] [expr {$y - 4.6}]
}
proc dummy {name x} {
    set y $::YC
    gen sky130_fd_pr__pfet_01v8_lvt $name $x $y w 10 l 1.4 nf 2 topc 0 viagt 100
    R m1 [expr {$x - 1.805}] [expr {$y - 5.255}] [expr {$x + 1.805}] [expr {$y - 4.72}]
    foreach dx {-1.69 0 1.69} { tie [expr {$x + $dx}] [expr {$y + 5.0}] [expr {$y + 5.6}] }
}

# nfet 1.5/3, source on vss. Row D: gate up, drain the right strip; row E: gate down, drain
# the left strip, its pins carried up over row D. A diode joins its drain strip to the gate
# contact in m1 and has one pin; an empty d leaves the drain to its caller.
proc loadD {name x g d {gx 0.7}} {
    set y $::YD
    gen sky130_fd_pr__nfet_01v8 $name $x $y w 1.5 l 3 botc 0 viagb 100
    tie [expr {$x - 1.645}] [expr {$y - 0.8}] [expr {$y - 1.4}]
    if {$g eq $d} {
        R m1 [expr {$x + 1.4}] [expr {$y + 0.5}] [expr {$x + 1.76}] [expr {$y + 0.985}]
    } elseif {$d ne ""} {
        pin CD $d [expr {$x + 1.645}] [expr {$y + 0.44}]
    }
    pin CD $g [expr {$x + $gx}] [expr {$y + 0.87}]
}
proc loadE {name x g d} {
    set y $::YE
    gen sky130_fd_pr__nfet_01v8 $name $x $y w 1.5 l 3 topc 0 viagt 100
    tie [expr {$x + 1.645}] [expr {$y + 0.8}] [expr {$y + 1.4}]
    if {$g eq $d} {
        R m1 [expr {$x - 1.76}] [expr {$y - 0.985}] [expr {$x - 1.4}] [expr {$y - 0.5}]
    } else {
        pin CD $d [expr {$x - 1.645}] [expr {$y + 0.3}]
    }
    pin CD $g [expr {$x - 0.9}] [expr {$y - 0.87}]
}

# ---- rows A and B: the pb units interdigitated (tail T, I_h stack H, diode), common
# centroid in x; row B sits half a pitch left of row A
set XA0 3.355
proc xa {k} { return [expr {$::XA0 + $::PU * $k}] }
proc xb {k} { return [expr {$::XA0 + $::PU * ($k - 0.5)}] }
unitA XMT1 [xa 0] pb vdd tail
unitA XMH1 [xa 1] pb vdd h1
unitA XMT2 [xa 2] pb vdd tail
unitA XMH2 [xa 3] pb h1 h2
unitA XMT3 [xa 4] pb vdd tail
unitA XMH3 [xa 5] pb h2 h3
unitA XMT4 [xa 6] pb vdd tail
unitB XMT5 [xb 1] pb vdd tail
unitB XMH4 [xb 2] pb h3 h4
unitB XMT6 [xb 3] pb vdd tail
unitB XMB2 [xb 4] pb vdd pb
unitB XMH5 [xb 5] pb h4 h
unitB XMT7 [xb 6] pb vdd tail

# ---- row C: dummy, A, B, B, A, dummy
set XC0 2.345
proc xc {k} { return [expr {$::XC0 + $::PC * $k}] }
dummy XMDL [xc 0]
pair XM1A [xc 1] inp a -0.845
pair XM2A [xc 2] inn b 0.845
pair XM2B [xc 3] inn b 0.845
pair XM1B [xc 4] inp a -0.845
dummy XMDR [xc 5]

# ---- rows D and E: diodes (3, 4), cross-coupled (5, 6); each side's centroid in x falls
# on the other's
set XL0 2.57
proc xl {k} { return [expr {$::XL0 + $::PL * $k}] }
loadD XM3A [xl 0] a a
loadD XM4A [xl 1] b b
loadD XM6A [xl 2] b a
loadD XM5A [xl 3] a b
loadD XM3B [xl 4] a a
loadE XM4B [xl 0] b b
loadE XM3C [xl 1] a a
loadE XM5B [xl 2] a b
loadE XM6B [xl 3] b a
loadE XM4C [xl 4] b b

# ---- second stage: M7 and M8 go on row D; M10 stands over M8 so that their drains share
# the o2 column, with M9 beside it
set X7 [xl 5]
set X8 [xl 6]
set XO [expr {$X8 + 1.645}]
loadD XM7 $X7 a p2
loadD XM8 $X8 b {} -0.9
set X10 [expr {$XO - 1.145}]
set X9 [expr {$X10 + $PU}]
foreach {name x} [list XM10 $X10 XM9 $X9] {
    gen sky130_fd_pr__pfet_01v8 $name $x $YM w 4 l 2 topc 0 viagt 100
    tie [expr {$x - 1.145}] [expr {$YM + 1.9}] [expr {$YM + 2.65}]
}
# M9's diode, and p2 in m1 along both gate contacts
R m1 [expr {$X9 + 0.9}] [expr {$YM - 2.255}] [expr {$X9 + 1.26}] [expr {$YM - 1.75}]
jog [expr {$X10 - 0.865}] [expr {$X9 + 0.865}] [expr {$YM - 2.14}]
pin CD p2 [expr {$X10 - 0.65}] [expr {$YM - 2.14}]
# their rings' top stripes joined, and tied to the rail over row C
R m1 [expr {$X10 - 1.69}] [expr {$YM + 2.54}] [expr {$X9 + 1.69}] [expr {$YM + 2.77}]
R m1 [expr {$X10 - 1.45}] [expr {$YM + 2.54}] [expr {$X10 - 1.05}] [expr {$YC + 5.6}]

# output pfet 2/0.15 over M10, gate down on the o2 column; drain jogged out to the hit column
set XH [expr {$X9 - 0.08}]
gen sky130_fd_pr__pfet_01v8 XMP $XO $YP w 2 l 0.15 topc 0 viagt 100
tie [expr {$XO - 0.22}] [expr {$YP + 1.0}] [expr {$YP + 1.655}]
R m1 [expr {$XO - 0.3}] [expr {$YP + 1.54}] [expr {$XO + 0.3}] [expr {$YC + 5.6}]
jog [expr {$XO + 0.22}] $XH [expr {$YP + 0.2}]
V via1 $XH [expr {$YP + 0.2}] 0.26 0.26

# output nfet 1/0.15 right of M8 on the rail, its ring clear of M8's; gate reached from
# M8's drain
set XN [expr {$X8 + 2.215 + 1.23}]
set YN [expr {$YD - 0.25}]
gen sky130_fd_pr__nfet_01v8 XMN $XN $YN w 1 l 0.15 botc 0 viagb 100
tie [expr {$XN - 0.22}] [expr {$YN - 0.6}] [expr {$YN - 1.13}]
R m1 [expr {$XO - 0.115}] [expr {$YN + 0.505}] [expr {$XN + 0.145}] [expr {$YN + 0.735}]
jog [expr {$XN + 0.22}] $XH [expr {$YN - 0.3}]
V via1 $XH [expr {$YN - 0.3}] 0.26 0.26

# steering switches 0.42/0.5 under M8, gates down, their rings clear of the rail's stripe
# (rings of unlike devices never share a stripe: their contacts fall out of step) and
# strapped to it in m1. XMSA's gate is on the o2 column, XMSB's below the hit column; their
# h strips are joined across the stripe they share.
set YS 0.08
set XSA $XO
set XSB [expr {$XO + 1.93}]
foreach {name x} [list XMSA $XSA XMSB $XSB] {
    gen sky130_fd_pr__nfet_01v8 $name $x $YS w 0.42 l 0.5 topc 0 viagt 100
}
R m1 [expr {$XSA - 0.94}] [expr {$YS + 0.725}] [expr {$XSB + 0.94}] [expr {$YE + 1.3}]
set YJ [expr {$YS + 0.155}]
set YG [expr {$YS - 0.33}]
jog [expr {$XSA + 0.395}] [expr {$XSB - 0.395}] $YJ
jog [expr {$XSA - 0.395}] [expr {$XSA - 1.2}] $YJ
pin CD a [expr {$XSA - 1.2}] $YJ
jog [expr {$XSB + 0.395}] [expr {$XSB + 1.08}] $YJ
pin CD b [expr {$XSB + 1.08}] $YJ
V via1 $XSB $YG 0.26 0.26
R m2 [expr {$XSB - 0.13}] [expr {$YG - 0.18}] [expr {$XH + 0.13}] [expr {$YG + 0.18}]
set XHL [expr {($XSA + $XSB) / 2.0}]
V via1 $XHL $YJ 0.26 0.26
m2v $XHL $YJ [dict get $trackY BOT h]
V via2 $XHL [dict get $trackY BOT h] 0.4 0.4
lappend span(BOT,h) $XHL

# o2: one m2 column from XMSA's gate up through M8's and M10's drains to XMP's gate
foreach y [list $YG [expr {$YD + 0.44}] [expr {$YM - 1.6}] [expr {$YP - 1.14}]] {
    V via1 $XO $y 0.26 0.26
}
m2v $XO $YG [expr {$YP - 1.14}]

# hit: one m2 column from XMP's drain down past XMN's to XMSB's gate
m2v $XH $YG [expr {$YP + 0.2}]

# vbn's nfet 1/2 under M7, its ring clear of the rail's stripe and strapped to it; pb
# stacked up to its m4 column
set XB1 $X7
set YB1 -0.2
gen sky130_fd_pr__nfet_01v8 XMB1 $XB1 $YB1 w 1 l 2 topc 0 viagt 100
tie [expr {$XB1 - 1.145}] [expr {$YB1 + 0.55}] [expr {$YB1 + 1.15}]
R m1 [expr {$XB1 - 1.69}] [expr {$YB1 + 1.015}] [expr {$XB1 + 1.69}] [expr {$YE + 1.3}]
V via1 $XB1 [expr {$YB1 - 0.62}] 0.26 0.26
m2v $XB1 [expr {$YB1 - 0.62}] -1.4
set XPB [expr {$XB1 + 1.145}]
stack $XPB $YB1
R m4 [expr {$XPB - 0.165}] $YB1 [expr {$XPB + 0.165}] [dict get $trackY AB pb]
V via3 $XPB [dict get $trackY AB pb] 0.32 0.32
lappend span(AB,pb) $XPB

# ---- the ports' ends of their tracks
lappend span(CD,inp) 0.3
lappend span(CD,inn) 0.3

# ---- m4 columns for the nets that span gaps, and every track
foreach net [dict keys $colX] {
    set x [dict get $colX $net]
    set ys {}
    foreach gap {AB CD BOT} {
        if {[info exists span($gap,$net)]} {
            lappend span($gap,$net) $x
            set y [dict get $trackY $gap $net]
            lappend ys $y
            V via3 $x $y 0.32 0.32
        }
    }
    R m4 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$ys]
}
# tracks as tall as the via2 pads, so two pins side by side leave no notch
foreach key [array names span] {
    lassign [split $key ,] gap net
    set y [dict get $trackY $gap $net]
    R m3 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {$y - 0.225}] \
        [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}] [expr {$y + 0.225}]
}

# ---- rails: vdd above row A and between rows B and C (joined at the left), vss between
# rows D and E; n-well over rows A and B, and over row C and the pfets right of it
set XL -1.0
set XR [expr {$X9 + 2.1}]
R m1 $XL [expr {$YA + 2.54}] [expr {[xa 6] + 1.69}] [expr {$YA + 2.77}]
R m1 $XL [expr {$YC + 5.54}] $XR [expr {$YB - 2.54}]
R m1 $XL [expr {$YC + 5.54}] [expr {$XL + 0.4}] [expr {$YA + 2.77}]
R m1 $XL [expr {$YE + 1.265}] $XR [expr {$YE + 1.495}]
R nwell [expr {[xc 0] - 2.525}] [expr {$YC - 5.92}] [expr {$X9 + 1.98}] [expr {$YB - 2.5}]
R nwell [expr {[xa 0] - 1.98}] [expr {$YC + 5.5}] [expr {[xa 6] + 1.98}] [expr {$YA + 2.92}]

# ---- ports
lab inp m3 0.5 [dict get $trackY CD inp] 0.3 0.3
lab inn m3 0.5 [dict get $trackY CD inn] 0.3 0.3
lab vbn m2 $XB1 -1.25 0.3 0.3
lab hit m2 $XH [dict get $trackY CD a] 0.3 0.3
lab vdd m1 0 [expr {$YA + 2.655}] 0.3 0.23
lab vss m1 0 [expr {$YE + 1.38}] 0.3 0.23

select top cell
gds write mca_disc
} err]} {
    puts stderr "mca_disc.tcl: $err"
    exit 1
}
quit -noprompt
