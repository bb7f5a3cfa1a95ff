set rail_span {}
set spine_span {}
set named {}
set reach_all {}

dict for {channel list} $pins {
    set reach {}
    foreach p $list {
        lassign $p net x y wide
        if {![dict exists $tracks $channel $net]} {error "channel $channel has no track for $net"}
        lassign [dict get $tracks $channel $net] yt width
        if {$width >= 1.0} {
            set half [expr {$width / 2.0 - 0.1}]
            set cut [expr {max($wide / 2.0 - 0.005, 0.1)}]
            vline metal3 $x $y [expr {$yt + ($yt > $y ? $half : -$half)}] $wide
            rect via3 [expr {$x - $cut}] [expr {$yt - $half}] [expr {$x + $cut}] [expr {$yt + $half}]
        } else {
            vline metal3 $x $y $yt
            via 3 $x $yt v h
        }
        lassign [getdef $reach $net [list $x $x]] lo hi
        dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    dict set reach_all $channel $reach
    dict for {net span} $reach {
        lassign [dict get $tracks $channel $net] yt width
        lassign $span lo hi
        set half [expr {max($width, 0.3) / 2.0}]
        if {[dict exists $spines $net]} {
            set xs [dict get $spines $net]
            set hi $xs
            via 4 $xs $yt h v
        }
        rect metal4 [expr {$lo - 0.4}] [expr {$yt - $half}] [expr {$hi + 0.4}] [expr {$yt + $half}]
        if {[lsearch $ports $net] < 0 && [lsearch $named $net] < 0} {
            box values ${lo}um ${yt}um ${lo}um ${yt}um
            label $net c metal4
            lappend named $net
        }
        if {[lsearch $rails $net] >= 0 && [lsearch [getdef $heavy $channel {}] $net] < 0} {
            set xr [dict get $rail_x $net]
            rect metal4 $xr [expr {$yt - $half}] [expr {$lo - 0.4}] [expr {$yt + $half}]
            rect metal5 [expr {$xr - 0.9}] [expr {$yt - 0.9}] [expr {$xr + 0.9}] [expr {$yt + 0.9}]
            rect via4 [expr {$xr - 0.8}] [expr {$yt - $half + 0.1}] [expr {$xr + 0.8}] [expr {$yt + $half - 0.1}]
            rect via5 [expr {$xr - 0.55}] [expr {$yt - 0.55}] [expr {$xr + 0.55}] [expr {$yt + 0.55}]
            lassign [getdef $rail_span $net [list $yt $yt]] lo hi
            dict set rail_span $net [list [expr {min($lo, $yt)}] [expr {max($hi, $yt)}]]
        } elseif {[lsearch $rails $net] >= 0} {
            set x1 [expr {max($lo - 0.4, 0.6)}]
            set x2 [expr {max($hi + 0.4, $x1 + 2.0)}]
            rail_strap $x1 $x2 $yt
            set xr [dict get $rail_x $net]
            set half [expr {[dict get $rail_width $net] / 2.0}]
            rect metal7 [expr {$xr - $half}] [expr {$yt - 1.5}] [expr {$x2 + 0.5}] [expr {$yt + 1.5}]
            set pad [expr {max($half, 1.3)}]
            rect metal6 [expr {$xr - $pad}] [expr {$yt - 1.6}] [expr {$xr + $pad}] [expr {$yt + 1.6}]
            rect via6 [expr {$xr - $pad + 0.3}] [expr {$yt - 1.4}] [expr {$xr + $pad - 0.3}] [expr {$yt + 1.4}]
            lassign [getdef $rail_span $net [list $yt $yt]] lo hi
            dict set rail_span $net [list [expr {min($lo, $yt)}] [expr {max($hi, $yt)}]]
        }
        if {[dict exists $spines $net]} {
            lassign [getdef $spine_span $net [list $yt $yt]] lo hi
            dict set spine_span $net [list [expr {min($lo, $yt)}] [expr {max($hi, $yt)}]]
        }
    }
}

# p+ ring to VSS around the stacks, apart from the logic
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set ring_right [expr {$xright - 1.0}]
tie -1.0 -1.4 $ring_right -0.8
tie -1.0 [expr {$ring_top + 0.3}] $ring_right [expr {$ring_top + 0.9}]
tie -1.0 -1.4 -0.4 [expr {$ring_top + 0.9}]
tie [expr {$ring_right - 0.6}] -1.4 $ring_right [expr {$ring_top + 0.9}]
lassign [dict get $tracks 0 vss] yt width
via 1 -0.7 $yt h h
via 2 -0.7 $yt h v
via 3 -0.7 $yt v h
rect metal2 -0.9 [expr {$yt - 0.25}] -0.5 [expr {$yt + 0.25}]
rect metal3 -0.9 [expr {$yt - 0.25}] -0.5 [expr {$yt + 0.25}]
rect metal4 -0.9 [expr {$yt - 0.5}] [expr {[lindex [dict get $reach_all 0 vss] 0] - 0.3}] [expr {$yt + 0.5}]

# spines and rails
dict for {net span} $spine_span {
    lassign $span lo hi
    vline metal5 [dict get $spines $net] $lo $hi 0.4
}
dict for {net span} $rail_span {
    lassign $span lo hi
    set half [expr {[dict get $rail_width $net] / 2.0}]
    set xr [dict get $rail_x $net]
    rect metal6 [expr {$xr - $half}] [expr {$lo - 1.1}] [expr {$xr + $half}] [expr {$hi + 1.1}]
}

# ports, labelled on metal of the top cell
set index 1
foreach net $ports {
    if {[dict exists $rail_span $net]} {
        set x [dict get $rail_x $net]
        set y [lindex [dict get $tracks [dict get $feed $net] $net] 0]
        set layer [expr {[lsearch [getdef $heavy [dict get $feed $net] {}] $net] >= 0 ? "metal7" : "metal6"}]
    } else {
        foreach channel [dict keys $tracks] {
            if {[dict exists $tracks $channel $net]} break
        }
        set y [lindex [dict get $tracks $channel $net] 0]
        set x [lindex [dict get $reach_all $channel $net] 0]
        set layer metal4
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make $index
    incr index
}

select top cell
