# Painting helpers for the leaves' layout scripts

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

# a logic-row device on the rows ::YP (pfets) and ::YN (nfets) that the script sets: the pfet's
# gate contact at its bottom and its ring joined along its top, the nfet's the other way up
proc pdev {name dev w l x} { gen $dev $name $x $::YP w $w l $l topc 0 viagt 100 }
proc ndev {name dev w l x} { gen $dev $name $x $::YN w $w l $l botc 0 viagb 100 }
