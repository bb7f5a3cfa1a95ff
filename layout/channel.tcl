proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a via cut with vertical pads of the metals it joins, or of the given ones
# where a track is the other metal
proc via {cut x y {metals ""} {height 0.2}} {
    array set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}}
    if {$metals eq ""} {
        set metals $pads($cut)
    }
    foreach metal $metals {
        set half [expr {$height / 2}]
        if {$metal eq "metal1"} {
            rect $metal [expr {$x - 0.15}] [expr {$y - $half - 0.15}] [expr {$x + 0.15}] [expr {$y + $half + 0.15}]
        } else {
            rect $metal [expr {$x - 0.1}] [expr {$y - $half - 0.3}] [expr {$x + 0.1}] [expr {$y + $half + 0.3}]
        }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - $height / 2}] [expr {$x + 0.1}] [expr {$y + $height / 2}]
}

# as many cuts as a track's width holds
proc track_cut {net} {
    global track_w
    if {![info exists track_w($net)]} {
        return 0.2
    }
    return [expr {max(0.2, $track_w($net) - 0.2)}]
}

# the y of the track or of the row's own strap that a net lands on, and the
# name its span is kept under
proc target {net row} {
    global track_y strap_y
    if {[info exists strap_y($net,$row)]} {
        return [list $strap_y($net,$row) $net,$row]
    }
    return [list $track_y($net) $net]
}

proc label_point {inst name} {
    box values 0 0 0 0
    findlabel $inst/$name
    set found [box values]
    if {$found eq "0 0 0 0"} {
        error "no label $name in $inst"
    }
    return [lrange $found 0 1]
}

# every vertical that lands on a track widens that track's span
proc land {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# lower row: Metal3 up from the device's own Metal2 to the net's track or
# strap; a strip of a heavy device gets a column of cuts as long as the strip
proc up {net x y {height 0.2}} {
    lassign [target $net a] ty key
    via via2 $x $y metal3 $height
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$ty + 0.4}]
    via via3 $x $ty metal3 [track_cut $net]
    land $key $x
}

# guard ring of a placed cell: its centre line runs the label B's depth
# inside the outline
proc ring {inst} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    lassign [label_point $inst B] bx by
    set margin [expr {$by - $y1}]
    return [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
        [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
}

# a guard ring tapped on its left side, brought out to the left on Metal2
proc tap {row net x y} {
    via via1 $x $y metal1
    rect metal2 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    if {$row eq "a"} { up $net [expr {$x - 0.35}] $y } else { down $net [expr {$x - 0.35}] $y }
}
