# mca_disc layout

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_disc -silent
units internal

# Five rows of devices from the kit's generators, bottom to top: E (nfet loads and the bias
# and output nfets, gates down), D (nfet loads and the steering switches, gates up), C (the
# input pair, gates down), B and A (the pfet 4/2 units, gates up and down). Units of one
# kind abut, so neighbours share a tap stripe. Each row reaches the gap its gates face: m2
# down or up from every pin, an m3 track a net in each gap, and m4 columns at the right
# between gaps. Places are in um; the script writes mca_disc.gds into the working folder.
set YE 0.0
set YD 2.76        ;# D's bottom tap stripe is E's top one (vss)
set YC 14.1
set YB 23.3
set YA 33.1

set PU 3.43        ;# pfet 4/2 pitch, abutted
set PC 4.52        ;# input-pair pitch, abutted
set PL 4.43        ;# load pitch, abutted

# tracks of each gap (m3), and the column (m4) of every net that spans gaps. a and b are
# kept a track apart everywhere: side by side they took 8.5 fF from each other.
set trackY [dict create \
    AB {pb 26.4 tail 27.2 p2 28.0 h1 28.8 h2 28.8 hit 28.8 h3 29.6 o2 29.6 h4 30.4 h 30.4} \
    CD {b 4.4 hit 5.2 a 6.0 tail 6.8 inn 7.6 o2 7.6 inp 8.4 h 8.4} \
    EF {a -1.7 pb -1.7 p2 -2.5 b -3.3 o2 -4.1 hit -4.9 vbn -4.9}]
set colX [dict create tail 27.8 a 28.6 o2 29.4 b 30.2 h 31.0 hit 31.8 p2 32.6 pb 33.4]

# a pin: via1 at (x, y), m2 to its net's track in the gap, via2 there
proc pin {gap net x y} {
    set yt [dict get $::trackY $gap $net]
    V via1 $x $y 0.26 0.26
    R m2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
    V via2 $x $yt 0.4 0.4
    lappend ::span($gap,$net) $x
}

# a strip tied to a rail at yr, and a short m1 jog from a strip to x1
proc tie {x y yr} { R m1 [expr {$x - 0.115}] [expr {min($y, $yr)}] [expr {$x + 0.115}] [expr {max($y, $yr)}] }
proc jog {x0 x1 y} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$y + 0.115}] }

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

# nfet load 1.5/3, source on vss: row D gates up, row E gates down
proc loadD {name x g d gx} {
    set y $::YD
    gen sky130_fd_pr__nfet_01v8 $name $x $y w 1.5 l 3 botc 0 viagb 100
    tie [expr {$x - 1.645}] [expr {$y - 0.8}] [expr {$y - 1.4}]
    pin CD $g [expr {$x + $gx}] [expr {$y + 0.87}]
    pin CD $d [expr {$x + 1.645}] [expr {$y + 0.44}]
}
proc loadE {name x g d} {
    set y $::YE
    gen sky130_fd_pr__nfet_01v8 $name $x $y w 1.5 l 3 topc 0 viagt 100
    tie [expr {$x - 1.645}] [expr {$y + 0.8}] [expr {$y + 1.4}]
    pin EF $g $x [expr {$y - 0.87}]
    pin EF $d [expr {$x + 1.645}] [expr {$y - 0.44}]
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
unitB XM9 [xb 0] p2 vdd p2
unitB XMT5 [xb 1] pb vdd tail
unitB XMH4 [xb 2] pb h3 h4
unitB XMT6 [xb 3] pb vdd tail
unitB XMB2 [xb 4] pb vdd pb
unitB XMH5 [xb 5] pb h4 h
unitB XMT7 [xb 6] pb vdd tail
unitB XM10 [xb 7] p2 vdd o2

# output pfet 2/0.15 beside row B, ring on the same rail; drain jogged clear of the gate
set XP [expr {[xb 7] + 3.6}]
set YPX [expr {$YB - 1.0}]
gen sky130_fd_pr__pfet_01v8 XMP $XP $YPX w 2 l 0.15 botc 0 viagb 100
tie [expr {$XP - 0.22}] [expr {$YPX - 0.9}] [expr {$YPX - 1.65}]
pin AB o2 $XP [expr {$YPX + 1.14}]
jog [expr {$XP + 0.22}] [expr {$XP + 0.85}] [expr {$YPX - 0.18}]
pin AB hit [expr {$XP + 0.85}] [expr {$YPX - 0.18}]

# ---- row C: dummy, A, B, B, A, dummy
set XC0 2.345
proc xc {k} { return [expr {$::XC0 + $::PC * $k}] }
dummy XMDL [xc 0]
pair XM1A [xc 1] inp a -0.845
pair XM2A [xc 2] inn b 0.845
pair XM2B [xc 3] inn b 0.845
pair XM1B [xc 4] inp a -0.845
dummy XMDR [xc 5]

# ---- rows D and E: a-side and b-side loads in a checkerboard, same columns in both rows;
# row D's gate pins sit clear of row C's drain pins
set XL0 2.57
proc xl {k} { return [expr {$::XL0 + $::PL * $k}] }
loadD XM3A [xl 0] a a 0
loadD XM4A [xl 1] b b 1.0
loadD XM6A [xl 2] b a -0.9
loadD XM5A [xl 3] a b -0.9
loadD XM3B [xl 4] a a -0.9
loadD XM4B [xl 5] b b 0
loadE XM4C [xl 0] b b
loadE XM3C [xl 1] a a
loadE XM5B [xl 2] a b
loadE XM6B [xl 3] b a
loadE XM8 [xl 4] b o2
loadE XM7 [xl 5] a p2

# steering switches 0.42/0.5 right of row D, raised off row E's tap stripe; their strips
# jogged out to the pins
set YS [expr {$YD - 0.04}]
foreach {name x g s d} {XMSA 28.9 o2 h a XMSB 32.1 hit h b} {
    gen sky130_fd_pr__nfet_01v8 $name $x $YS w 0.42 l 0.5 botc 0 viagb 100
    R m1 [expr {$x - 0.94}] 1.4 [expr {$x + 0.94}] [expr {$YS - 0.8}]
    pin CD $g $x [expr {$YS + 0.33}]
    jog [expr {$x - 0.395}] [expr {$x - 1.3}] [expr {$YS - 0.155}]
    pin CD $s [expr {$x - 1.3}] [expr {$YS - 0.155}]
    jog [expr {$x + 0.395}] [expr {$x + 1.3}] [expr {$YS - 0.155}]
    pin CD $d [expr {$x + 1.3}] [expr {$YS - 0.155}]
}

# vbn's nfet 1/2 and the output nfet 1/0.15 right of row E, rings on row E's rail
set YN [expr {$YE + 0.25}]
gen sky130_fd_pr__nfet_01v8 XMB1 29.5 $YN w 1 l 2 topc 0 viagt 100
tie 28.355 [expr {$YN + 0.55}] [expr {$YN + 1.15}]
pin EF vbn 29.0 [expr {$YN - 0.62}]
pin EF pb 30.645 [expr {$YN - 0.2}]
gen sky130_fd_pr__nfet_01v8 XMN 33.0 $YN w 1 l 0.15 topc 0 viagt 100
tie 32.78 [expr {$YN + 0.55}] [expr {$YN + 1.15}]
pin EF o2 33.0 [expr {$YN - 0.62}]
jog 33.22 33.9 [expr {$YN + 0.155}]
pin EF hit 33.9 [expr {$YN + 0.155}]

# ---- the ports' ends of their tracks
lappend span(CD,inp) 0.3
lappend span(CD,inn) 0.3
lappend span(EF,vbn) 28.4

# ---- m4 columns for the nets that span gaps, and every track
foreach net [dict keys $colX] {
    set x [dict get $colX $net]
    set ys {}
    foreach gap {AB CD EF} {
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
# rows D and E; one n-well over rows A, B and C
set XL -1.0
set XR 34.4
R m1 $XL [expr {$YA + 2.54}] $XR [expr {$YA + 2.77}]
R m1 $XL [expr {$YC + 5.54}] $XR [expr {$YB - 2.54}]
R m1 $XL [expr {$YC + 5.54}] [expr {$XL + 0.4}] [expr {$YA + 2.77}]
R m1 $XL [expr {$YE + 1.265}] $XR [expr {$YE + 1.495}]
R nwell [expr {[xb 0] - 1.98}] [expr {$YC - 5.92}] [expr {$XP + 1.055}] [expr {$YA + 2.92}]

# ---- ports
lab inp m3 0.5 [dict get $trackY CD inp] 0.3 0.3
lab inn m3 0.5 [dict get $trackY CD inn] 0.3 0.3
lab vbn m3 28.5 [dict get $trackY EF vbn] 0.3 0.3
lab hit m3 33.6 [dict get $trackY EF hit] 0.3 0.3
lab vdd m1 0 [expr {$YA + 2.655}] 0.3 0.23
lab vss m1 0 [expr {$YE + 1.38}] 0.3 0.23

select top cell
gds write mca_disc
} err]} {
    puts stderr "mca_disc.tcl: $err"
    exit 1
}
quit -noprompt
