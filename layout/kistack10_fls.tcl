units microns
drc off
load kistack10_fls
box values 0 0 0 0

set gap 1.8
set pitch 0.65

# One channel of Metal4 tracks between the two rows. The lower row rises to
# it on Metal3 and the upper row comes down on Metal5, so the two never
# cross. A q-side net and its qb twin, which keep to their own halves,
# share one track height. A VSS shield runs between the kick and pull
# nodes, around the bias pair and between the buffer stages.
set tracks {vss lvl_q/lvl_qb - in - pull_q - pull_qb - kick_q - kick_qb - bias_q/bias_qb -
    vdd3 - buf1 - buf2 - gp vhv vhv10}
set shield_space 0.6
set y -0.2
set shields {}
set previous ""
foreach entry $tracks {
    if {$previous ne ""} {
        set space [expr {"-" in [list $entry $previous] ? $shield_space : $pitch - 0.4}]
        set y [expr {$y + $space}]
    }
    set width [expr {$entry in {vss vdd3 vhv vhv10} ? 2.0 : $entry eq "gp" ? 1.0 : 0.4}]
    set y [expr {$y + $width / 2}]
    if {$entry eq "-"} {
        lappend shields $y
    } else {
        foreach net [split $entry /] {
            set track_y($net) $y
            set track_w($net) $width
        }
    }
    set y [expr {$y + $width / 2}]
    set previous $entry
}
set y [expr {$y + $pitch - 0.4}]
set tracks [split [join [lsearch -all -inline -not -exact $tracks -]] " /"]
set channel_top [expr {$y + 0.5}]
set channel_bottom -0.2

# kick gates on short straps over the channel, as any load on them divides
# the kick
foreach net {kgate_q kgate_qb} {
    set track_y($net) [expr {$channel_top + 0.75}]
    set track_w($net) 0.4
}

# The latch nodes keep off the channel. Each joins its lower-row terminals
# on a strap under the channel and its upper-row terminals on a strap over
# it, and crosses once.
set strap_pitch 1.5
array set strap_y [list \
    q,a [expr {$channel_bottom - 0.75 - $strap_pitch}] \
    qb,a [expr {$channel_bottom - 0.75}] \
    q,b [expr {$channel_top + 0.75 + $strap_pitch}] \
    qb,b [expr {$channel_top + 0.75 + 2 * $strap_pitch}]]

# The nodes inside each level branch join neighbouring devices on two
# levels of short straps between the lower row and the q strap, clear of
# the cut stack over a lower-row capacitor.
set row_a_top [expr {$strap_y(q,a) - 2.25}]
set row_b_bottom [expr {$strap_y(qb,b) + 0.75}]
foreach suffix {q qb} {
    set strap_y(foot_$suffix,a) [expr {$row_a_top + 0.75}]
    set strap_y(upper_$suffix,a) [expr {$row_a_top + 0.75}]
    set strap_y(mid_$suffix,a) [expr {$row_a_top + 1.5}]
    foreach net {foot mid upper} {
        set track_w(${net}_$suffix) 0.4
    }
}

# The delay line and the inner nodes of the nand and nor keep to the logic
# at the qb end, on straps at three levels over it, because wiring on
# dly2 to dly4 lengthens the kick, and inb runs on its own level between
# the two latch-node straps. The lowest level stays free over the
# capacitors' cut stacks.
foreach {net lift} {inb 3.0 dly1 3.75 dly2 1.5 dly3 2.25 dly4 1.5 dly5 2.25 dly6 1.5
        kick_q_s 2.25 pull_q_s 2.25} {
    set strap_y($net,a) [expr {$row_a_top + $lift}]
    set track_w($net) 0.4
}

# shapes, vias, tracks and tie rings of the two-row floorplan
source layout/channel.tcl

# upper row: Metal5 down from the device's own Metal2 to the net's track or strap
proc down {net x y {height 0.2}} {
    via via2 $x $y metal3 $height
    via via3 $x $y "" $height
    via via4 $x $y "" $height
    lassign [target $net b] ty key
    rect metal5 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$ty - 0.4}]
    via via4 $x $ty metal5 [track_cut $net]
    land $key $x
}

# Place a generator cell with its outline against the channel, starting at
# x and growing left (side -1) or right (side 1). Cells are never flipped,
# so that each q-side device and its qb twin share one orientation.
proc place {inst row x side gen args} {
    global row_a_top row_b_bottom gap
    box values 0 0 0 0
    magic::gencell $gen $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set left [expr {$side > 0 ? $x : $x - $width}]
    set bottom [expr {$row eq "a" ? $row_a_top - ($y2 - $y1) : $row_b_bottom}]
    move to $left $bottom
    select clear
    return [expr {$side > 0 ? $x + $width + $gap : $x - $width - $gap}]
}

# terminals of a one-finger transistor: {label net ...}; gates get a Metal2
# landing above their contact, and the spare gate contact below gets a
# Metal2 tail for its minimum area
proc wire_mos {inst row w terminals body} {
    set heavy [string match *buf* $inst]
    set centre [lindex [label_point $inst D] 1]
    set gate [lindex [label_point $inst G] 0]
    foreach {name net} $terminals {
        lassign [label_point $inst $name] x y
        # a short source or drain strip is widened outwards to the minimum area
        if {$name in {D S} && $w < 0.72} {
            set out [expr {$x < $gate ? -1 : 1}]
            rect metal2 [expr {$x + $out * 0.2}] [expr {$y - 0.25}] [expr {$x - $out * 0.1}] [expr {$y + 0.25}]
        }
        if {$name eq "G"} {
            set spare [expr {2 * $centre - $y}]
            rect metal2 [expr {$x - 0.14}] [expr {$spare - 0.5}] [expr {$x + 0.14}] [expr {$spare + 0.1}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.7}]
            set y [expr {$y + 0.3}]
        }
        set height [expr {$heavy && $name in {D S} ? max(0.2, $w - 0.4) : 0.2}]
        if {$row eq "a"} { up $net $x $y $height } else { down $net $x $y $height }
    }
    lassign [ring $inst] x1 y1 x2 y2
    tap $row $body $x1 $centre
}

# The last buffer stage carries GP's edge current, so its gates are bridged
# above the fingers and leave beside the ring, which frees the sources and
# drains for 0.62 um verticals with two columns of cuts. The generator
# labels D0 and S1 of every device but not each later strip, so those are
# found from the finger pitch. The source x is kept for the rail's label.
proc wire_fingers {inst row w nf drain gate source body} {
    global track_y track_w rail_x
    lassign [label_point $inst D0] xd0 yc
    lassign [label_point $inst S1] xs1 yc
    lassign [label_point $inst G0] xg0 yg
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set finger [expr {$xs1 - $xd0}]

    set spare [expr {2 * $yc - $yg}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$xg0 + $i * $finger}]
        rect metal2 [expr {$xg - 0.14}] [expr {$spare - 0.5}] [expr {$xg + 0.14}] [expr {$spare + 0.1}]
    }
    set xgv [expr {$rx2 + 0.35}]
    rect metal2 [expr {$xg0 - 0.14}] [expr {$yg + 0.1}] [expr {$xgv + 0.1}] [expr {$yg + 0.45}]
    if {$row eq "a"} { up $gate $xgv [expr {$yg + 0.3}] } else { down $gate $xgv [expr {$yg + 0.3}] }

    set half [expr {($w - 0.4) / 2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xd0 + $i * $finger}]
        set net [expr {$i % 2 ? $source : $drain}]
        set ty $track_y($net)
        set th [expr {($track_w($net) - 0.2) / 2}]
        rect via2 [expr {$x - 0.1}] [expr {$yc - $half}] [expr {$x + 0.1}] [expr {$yc + $half}]
        if {$row eq "a"} {
            rect metal3 [expr {$x - 0.31}] [expr {$yc - $half - 0.1}] [expr {$x + 0.31}] [expr {$ty + $th + 0.1}]
            rect via3 [expr {$x - 0.31}] [expr {$ty - $th}] [expr {$x + 0.31}] [expr {$ty + $th}]
        } else {
            rect metal3 [expr {$x - 0.31}] [expr {$yc - $half - 0.1}] [expr {$x + 0.31}] [expr {$yc + $half + 0.1}]
            rect metal4 [expr {$x - 0.31}] [expr {$yc - $half - 0.1}] [expr {$x + 0.31}] [expr {$yc + $half + 0.1}]
            rect via3 [expr {$x - 0.1}] [expr {$yc - $half}] [expr {$x + 0.1}] [expr {$yc + $half}]
            rect via4 [expr {$x - 0.1}] [expr {$yc - $half}] [expr {$x + 0.1}] [expr {$yc + $half}]
            rect metal5 [expr {$x - 0.31}] [expr {$ty - $th - 0.1}] [expr {$x + 0.31}] [expr {$yc + $half + 0.1}]
            rect via4 [expr {$x - 0.31}] [expr {$ty - $th}] [expr {$x + 0.31}] [expr {$ty + $th}]
        }
        land $net $x
    }
    set rail_x($source) $xs1
    set rail_x($drain) $xs1
    tap $row $body $rx1 $yc
}

proc nmos {inst x side w l terminals {nf 1} {row a}} {
    set next [place $inst $row $x $side sg13g2::sg13_hv_nmos w $w l $l nf $nf m 1 \
        guard 1 topc 1 botc 1 doports 1]
    if {$nf > 1} {
        array set nets $terminals
        wire_fingers $inst $row $w $nf $nets(D) $nets(G) $nets(S) vss
    } else {
        wire_mos $inst $row $w $terminals vss
    }
    return $next
}

proc pmos {inst x side w l terminals well {nf 1} {row b}} {
    set next [place $inst $row $x $side sg13g2::sg13_hv_pmos w $w l $l nf $nf m 1 \
        guard 1 topc 1 botc 1 doports 1]
    if {$nf > 1} {
        array set nets $terminals
        wire_fingers $inst $row $w $nf $nets(D) $nets(G) $nets(S) $well
    } else {
        wire_mos $inst $row $w $terminals $well
    }
    return $next
}

# Rhigh chain of equal 33.2 um unit segments in one orientation, joined in
# series by Metal2 at alternate ends. taps gives {node net ...}, node k
# being the joint after k segments; an even node comes out at the bottom
# and an odd one at the top, from where it comes down on Metal5 across the
# segments. The segments stand 1.4 um apart, so the EXTBlock that each one
# gets keeps its spacing to the next.
proc rhigh {inst x side segments taps} {
    global gap
    for {set i 0} {$i < $segments} {incr i} {
        place ${inst}_$i b $x $side sg13g2::rhigh w 0.5 l 33.2 nx 1 m 1 bar 0 guard 0 doports 1
        set x [expr {$x + $side * 1.4}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "R2" : "R1"}]
        lassign [label_point ${inst}_$i $end] xa ya
        lassign [label_point ${inst}_[expr {$i + 1}] $end] xb yb
        rect metal2 $xa [expr {$ya - 0.14}] $xb [expr {$ya + 0.14}]
    }
    foreach {node net} $taps {
        if {$node == 0} {
            lassign [label_point ${inst}_0 R2] x y
        } else {
            set end [expr {$node % 2 ? "R1" : "R2"}]
            lassign [label_point ${inst}_[expr {$node - 1}] $end] x y
        }
        if {$y < [lindex [label_point ${inst}_0 R1] 1]} {
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.6}] [expr {$x + 0.18}] [expr {$y + 0.14}]
        }
        down $net $x $y
    }
    return [expr {$x + $side * $gap}]
}

# MIM capacitor: the bottom plate runs down on Metal5 under its centre, the
# top plate leaves upwards on TopMetal1 and comes down to a TopVia1 in a lane
# beside the capacitor, on the side of the previous cell
proc mim {inst x side size top bottom} {
    set x [expr {$x + $side * 1.8}]
    set next [place $inst b $x $side sg13g2::cap_cmim w $size l $size doports 1]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set xc [expr {($x1 + $x2) / 2}]
    lassign [target $bottom b] ty key
    rect metal5 [expr {$xc - 0.5}] $y1 [expr {$xc + 0.5}] [expr {$ty - 0.4}]
    via via4 $xc $ty metal5
    land $key $xc

    set xv [expr {$side > 0 ? $x1 - 1.2 : $x2 + 1.2}]
    set yv [expr {$y2 + 2.0}]
    rect metal6 [expr {$xc - 0.9}] [expr {($y1 + $y2) / 2}] [expr {$xc + 0.9}] [expr {$yv + 0.9}]
    rect metal6 $xv [expr {$yv - 0.9}] $xc [expr {$yv + 0.9}]
    rect metal6 [expr {$xv - 0.9}] [expr {$yv - 0.9}] [expr {$xv + 0.9}] [expr {$yv + 0.9}]
    rect metal5 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$xv + 0.6}] [expr {$yv + 0.6}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    lassign [target $top b] ty key
    rect metal5 [expr {$xv - 0.1}] $yv [expr {$xv + 0.1}] [expr {$ty - 0.4}]
    via via4 $xv $ty metal5
    land $key $xv
    return $next
}

# MIM capacitor in the lower row, the mirror image of the above: both plates
# rise to their tracks on Metal3, through Via4 and Via3
proc mim_low {inst x side size top bottom} {
    set x [expr {$x + $side * 1.8}]
    set next [place $inst a $x $side sg13g2::cap_cmim w $size l $size doports 1]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set xc [expr {($x1 + $x2) / 2}]
    rect metal5 [expr {$xc - 0.5}] [expr {$y2 - 0.1}] [expr {$xc + 0.5}] [expr {$y2 + 1.0}]
    rise $bottom $xc [expr {$y2 + 0.5}]

    set xv [expr {$side > 0 ? $x1 - 1.2 : $x2 + 1.2}]
    set yv [expr {$y1 - 2.0}]
    rect metal6 [expr {$xc - 0.9}] [expr {$yv - 0.9}] [expr {$xc + 0.9}] [expr {($y1 + $y2) / 2}]
    rect metal6 $xv [expr {$yv - 0.9}] $xc [expr {$yv + 0.9}]
    rect metal6 [expr {$xv - 0.9}] [expr {$yv - 0.9}] [expr {$xv + 0.9}] [expr {$yv + 0.9}]
    rect metal5 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$xv + 0.6}] [expr {$yv + 1.6}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    rise $top $xv [expr {$yv + 1.1}]
    return $next
}

# from Metal5 down to Metal3, then up to the track or strap
proc rise {net x y} {
    lassign [target $net a] ty key
    via via4 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$ty + 0.4}]
    via via3 $x $ty metal3
    land $key $x
}

# lower row: the latch clamps on the centre line, each level branch
# outwards from its clamp, q to the left and qb to the right, and the
# low-domain logic with its capacitors beyond the qb branch
set half [expr {$gap / 2}]
set xq [expr {-$half}]
set xqb $half
foreach {name w l q qb} {
    clamp 3 0.6 {D q G qb S vhv} {D qb G q S vhv}
    top 2 0.6 {D q G bias_q S upper_q} {D qb G bias_qb S upper_qb}
    cas2 2 0.6 {D upper_q G vhv S mid_q} {D upper_qb G vhv S mid_qb}
    cas1 2 0.6 {D mid_q G vdd3 S foot_q} {D mid_qb G vdd3 S foot_qb}
    lvl 0.5 0.6 {D foot_q G inb S lvl_q} {D foot_qb G in S lvl_qb}
    pul 0.5 2.4 {D foot_q G pull_q S vss} {D foot_qb G pull_qb S vss}
    rst 0.5 0.6 {D lvl_q G in S vss} {D lvl_qb G inb S vss}
} {
    set xq [nmos xmn_${name}_q $xq -1 $w $l $q]
    set xqb [nmos xmn_${name}_qb $xqb 1 $w $l $qb]
}
set xq [mim_low xc_foot_q $xq -1 3.16 foot_q vss]
set x [mim_low xc_foot_qb $xqb 1 3.16 foot_qb vss]

set x [nmos xmn_inb $x 1 1 0.6 {D inb G in S vss}]
set x [pmos xmp_inb $x 1 2 0.5 {D inb G in S vdd3} vdd3 1 a]
set x [mim_low xc_in $x 1 4.5 in vss]
foreach {stage input wn ln wp lp size} {
    dly1 inb 1.5 0.6 3 0.5 4.1
    dly2 dly1 0.5 0.6 0.5 1 5.4
    dly3 dly2 0.5 2 1 1 4
    dly4 dly3 1 0.6 1 0.5 3.7
} {
    set x [nmos xmn_$stage $x 1 $wn $ln [list D $stage G $input S vss]]
    set x [pmos xmp_$stage $x 1 $wp $lp [list D $stage G $input S vdd3] vdd3 1 a]
    set x [mim_low xc_$stage $x 1 $size $stage vss]
}

# kick nand and its complement after dly4, which ends the kick, the last
# two stages, and the pull nor and its complement after dly6, which ends
# the pull
set x [nmos xmn_kq1 $x 1 3 0.6 {D kick_q G dly1 S kick_q_s}]
set x [nmos xmn_kq2 $x 1 3 0.6 {D kick_q_s G dly4 S vss}]
set x [pmos xmp_kq1 $x 1 2 0.5 {D kick_q G dly4 S vdd3} vdd3 1 a]
set x [pmos xmp_kq2 $x 1 2 0.5 {D kick_q G dly1 S vdd3} vdd3 1 a]
set x [mim_low xc_kq_s $x 1 3.65 kick_q_s vss]
set x [mim_low xc_kq $x 1 8.2 kick_q vss]
set x [nmos xmn_pqb $x 1 0.5 0.6 {D pull_qb G kick_q S vss}]
set x [pmos xmp_pqb $x 1 2 0.5 {D pull_qb G kick_q S vdd3} vdd3 1 a]
foreach {stage input wn ln wp lp size} {
    dly5 dly4 0.5 1.2 1 0.5 3.7
    dly6 dly5 1 0.6 0.5 1 3.7
} {
    set x [nmos xmn_$stage $x 1 $wn $ln [list D $stage G $input S vss]]
    set x [pmos xmp_$stage $x 1 $wp $lp [list D $stage G $input S vdd3] vdd3 1 a]
    set x [mim_low xc_$stage $x 1 $size $stage vss]
}
set x [pmos xmp_pq1 $x 1 3 0.5 {D pull_q_s G dly6 S vdd3} vdd3 1 a]
set x [pmos xmp_pq2 $x 1 3 0.5 {D pull_q G dly1 S pull_q_s} vdd3 1 a]
set x [nmos xmn_pq1 $x 1 1 0.6 {D pull_q G dly6 S vss}]
set x [nmos xmn_pq2 $x 1 1 0.6 {D pull_q G dly1 S vss}]
set x [mim_low xc_pq_s $x 1 3.65 pull_q_s vss]
set x [mim_low xc_pq $x 1 2.6 pull_q vss]
set x [nmos xmn_kqb $x 1 1.5 0.6 {D kick_qb G pull_q S vss}]
set x [pmos xmp_kqb $x 1 2 0.5 {D kick_qb G pull_q S vdd3} vdd3 1 a]
set x [mim_low xc_kqb $x 1 8.2 kick_qb vss]

# upper row: the latch and kick PMOS on the centre line, then each half's
# kick capacitor and resistor, wake capacitor, divider capacitor and
# divider (arms of 5 and 15 segments, bias at the joint), the buffer on the
# q side with as much room left free on the qb side, and the level resistor
set xq [expr {-$half}]
set xqb $half
set xq [pmos xmp_q $xq -1 0.5 1 {D q G qb S vhv10} vhv10]
set xqb [pmos xmp_qb $xqb 1 0.5 1 {D qb G q S vhv10} vhv10]
set xq [pmos xmp_kick_q $xq -1 4 0.5 {D q G kgate_q S vhv10} vhv10]
set xqb [pmos xmp_kick_qb $xqb 1 6 0.5 {D qb G kgate_qb S vhv10} vhv10]
foreach {side suffix} {-1 q 1 qb} {
    set x [expr {$side < 0 ? $xq : $xqb}]
    set x [mim xc_kick_$suffix $x $side 5.77 kgate_$suffix kick_$suffix]
    set x [rhigh xr_kick_$suffix $x $side 10 [list 0 kgate_$suffix 10 vhv10]]
    if {$side < 0} { set xq $x } else { set xqb $x }
}
set xq [mim xc_wake_q $xq -1 3.65 q vhv]
set xqb [mim xc_wake_qb $xqb 1 3.65 qb vhv10]
foreach {side suffix} {-1 q 1 qb} {
    set x [expr {$side < 0 ? $xq : $xqb}]
    set x [mim xc_up_$suffix $x $side 8.2 bias_$suffix $suffix]
    set x [rhigh xr_div_$suffix $x $side 20 [list 0 $suffix 5 bias_$suffix 20 vhv]]
    if {$side < 0} { set xq $x } else { set xqb $x }
}

set x $xq
set x [pmos xmp_buf1 $x -1 0.5 0.5 {D buf1 G q S vhv10} vhv10]
set x [nmos xmn_buf1 $x -1 0.5 0.6 {D buf1 G q S vhv} 1 b]
set x [pmos xmp_buf2 $x -1 8 0.5 {D buf2 G buf1 S vhv10} vhv10]
set x [nmos xmn_buf2 $x -1 5 0.6 {D buf2 G buf1 S vhv} 1 b]
set x [pmos xmp_buf3 $x -1 7 0.5 {D gp G buf2 S vhv10} vhv10 2]
set xq [nmos xmn_buf3 $x -1 3.5 0.6 {D gp G buf2 S vhv} 4 b]
set xqb [expr {-$xq}]

foreach {side suffix} {-1 q 1 qb} {
    set x [expr {$side < 0 ? $xq : $xqb}]
    rhigh xr_lvl_$suffix $x $side 40 [list 0 lvl_$suffix 40 vss]
}

# shields across the whole channel, tied to VSS by a Metal3 riser at each end
set ends {}
foreach net [array names span] {
    lappend ends {*}$span($net)
}
set west [expr {[tcl::mathfunc::min {*}$ends] - 0.8}]
set east [expr {[tcl::mathfunc::max {*}$ends] + 0.8}]
foreach x [list $west $east] {
    rect metal3 [expr {$x - 0.1}] [expr {$track_y(vss) - 0.4}] [expr {$x + 0.1}] [expr {[lindex $shields end] + 0.4}]
    via via3 $x $track_y(vss) metal3 [track_cut vss]
    land vss $x
    foreach y $shields {
        via via3 $x $y metal3
        rect metal4 [expr {$west - 0.3}] [expr {$y - 0.2}] [expr {$east + 0.3}] [expr {$y + 0.2}]
    }
}

# tracks, each as long as the verticals that land on it
foreach net [concat $tracks kgate_q kgate_qb] {
    lassign $span($net) x1 x2
    set width [expr {$track_w($net) / 2}]
    rect metal4 [expr {$x1 - 0.3}] [expr {$track_y($net) - $width}] \
        [expr {$x2 + 0.3}] [expr {$track_y($net) + $width}]
    lappend level($track_y($net)) $net
}

# each latch node crosses the channel once, on Metal3 above its clamp drain
foreach {net clamp} {q xmn_clamp_q qb xmn_clamp_qb} {
    set x [lindex [label_point $clamp D] 0]
    rect metal3 [expr {$x - 0.1}] [expr {$strap_y($net,a) - 0.4}] [expr {$x + 0.1}] [expr {$strap_y($net,b) + 0.4}]
    via via3 $x $strap_y($net,b) metal3
    land $net,b $x
}
foreach key [array names strap_y] {
    lassign $span($key) x1 x2
    rect metal4 [expr {$x1 - 0.3}] [expr {$strap_y($key) - 0.2}] \
        [expr {$x2 + 0.3}] [expr {$strap_y($key) + 0.2}]
    lappend level($strap_y($key)) $key
}

# tracks and straps that share a height must keep apart
foreach height [array names level] {
    foreach one $level($height) {
        foreach other $level($height) {
            lassign $span($one) a1 a2
            lassign $span($other) b1 b2
            if {$one ne $other && $a2 + 1.0 > $b1 && $b2 + 1.0 > $a1} {
                error "tracks $one and $other overlap at y $height"
            }
        }
    }
}

# ports on their tracks, the rails over the last buffer stage that draws
# their peak current
set order 1
foreach net {in gp vhv10 vhv vdd3 vss} {
    lassign $span($net) x1 x2
    set x [expr {[info exists rail_x($net)] ? $rail_x($net) : min(max(0.0, $x1), $x2)}]
    box values [expr {$x - 0.3}] [expr {$track_y($net) - 0.2}] [expr {$x + 0.3}] [expr {$track_y($net) + 0.2}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "kistack10_fls: [box values]"
gds write build/gds/kistack10_fls.gds
quit -noprompt
