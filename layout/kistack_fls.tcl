units microns
drc off
load kistack_fls
box values 0 0 0 0

set gap 1.8
set pitch 0.65

# One channel of Metal4 tracks, one a net, between the two rows. The lower
# row rises to it on Metal3 and the upper row comes down on Metal5, so the
# two never cross. Each q-side net and its qb twin stand at the same
# distance from VDD3, with mirrored neighbours. A VSS shield runs between
# successive stages of the delay line and buffer, whose opposite edges
# would otherwise kick each other through the long tracks.
set tracks {vss in - inb - dly1 - dly2 - dly3 - dly4 - kick_q_s kick_qb_s - buf1 -
    buf2 - gp kick_q foot_q casc_q bias_q vdd3 bias_qb casc_qb foot_qb kick_qb vhv}
# The rails and GP, which carry the buffer's edge current, are wider. A
# shield stands 0.6 um clear of its neighbours, because at the normal
# spacing the shields more than doubled the load of the delay line.
set shield_space 0.6
set y -0.2
set shields {}
set previous ""
foreach net $tracks {
    if {$previous ne ""} {
        set space [expr {"-" in [list $net $previous] ? $shield_space : $pitch - 0.4}]
        set y [expr {$y + $space}]
    }
    set width [expr {$net in {vss vdd3 vhv} ? 2.0 : $net eq "gp" ? 1.0 : 0.4}]
    set y [expr {$y + $width / 2}]
    if {$net eq "-"} {
        lappend shields $y
    } else {
        set track_y($net) $y
        set track_w($net) $width
    }
    set y [expr {$y + $width / 2}]
    set previous $net
}
set y [expr {$y + $pitch - 0.4}]
set tracks [lsearch -all -inline -not -exact $tracks -]
set channel_top [expr {$y + 0.5}]
set channel_bottom -0.2

# The kick gates join only upper-row cells, and any capacitance on them
# divides the kick, so each runs on a short Metal4 strap between the channel
# and the upper row instead of a channel track.
foreach net {kgate_q kgate_qb} {
    set track_y($net) [expr {$channel_top + 0.75}]
    set track_w($net) 0.4
}

# The latch nodes keep off the channel, where their tracks and risers
# carried three times the device load. Each joins its lower-row terminals
# on a strap under the channel and its upper-row terminals on a strap over
# it, and crosses once. The q and qb straps take opposite levels on the two
# sides, so both nodes cross the same height.
set strap_pitch 1.5
array set strap_y [list \
    q,a [expr {$channel_bottom - 0.75 - $strap_pitch}] \
    qb,a [expr {$channel_bottom - 0.75}] \
    q,b [expr {$channel_top + 0.75 + $strap_pitch}] \
    qb,b [expr {$channel_top + 0.75 + 2 * $strap_pitch}]]
set row_a_top [expr {$strap_y(q,a) - 0.75}]
set row_b_bottom [expr {$strap_y(qb,b) + 0.75}]

# shapes, vias, tracks and tie rings of the two-row floorplan
source layout/channel.tcl

# upper row: Metal5 down from the device's own Metal2 to the net's track
# or strap
proc down {net x y {height 0.2}} {
    global track_y
    via via2 $x $y metal3 $height
    via via3 $x $y "" $height
    via via4 $x $y "" $height
    lassign [target $net b] ty key
    rect metal5 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$ty - 0.4}]
    via via4 $x $ty metal5 [track_cut $net]
    land $key $x
}

# place a generator cell with its outline against the channel, starting at x
# and growing left (side -1) or right (side 1); the qb side is mirrored
proc place {inst row x side gen args} {
    global row_a_top row_b_bottom gap
    box values 0 0 0 0
    magic::gencell $gen $inst {*}$args
    select cell $inst
    if {$side < 0} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set left [expr {$side > 0 ? $x : $x - $width}]
    set bottom [expr {$row eq "a" ? $row_a_top - ($y2 - $y1) : $row_b_bottom}]
    move to $left $bottom
    select clear
    return [expr {$side > 0 ? $x + $width + $gap : $x - $width - $gap}]
}

# terminals of a transistor: {label net ...}; gates get a Metal2 landing
# above their contact, clear of the source and drain strips, and the spare
# gate contacts below get a Metal2 tail for its minimum area. The generator
# labels only the first drain of two fingers, so D2 is found from D0 and S1.
proc wire_mos {inst row w terminals body} {
    if {[string match *buf3 $inst]} {
        wire_buffer $inst $row $w $terminals $body
        return
    }
    set heavy [string match *buf* $inst]
    set centre [lindex [label_point $inst [expr {[string match *D0* $terminals] ? "D0" : "D"}]] 1]
    set gate [lindex [label_point $inst [expr {[string match *G0* $terminals] ? "G0" : "G"}]] 0]
    foreach {name net} $terminals {
        if {$name eq "D2"} {
            lassign [label_point $inst D0] x0 y
            lassign [label_point $inst S1] x1 y
            set x [expr {2 * $x1 - $x0}]
        } else {
            lassign [label_point $inst $name] x y
        }
        # a short source or drain strip is widened outwards to the minimum area
        if {[string index $name 0] in {D S} && $w < 0.72} {
            set out [expr {$x < $gate ? -1 : 1}]
            rect metal2 [expr {$x + $out * 0.2}] [expr {$y - 0.25}] [expr {$x - $out * 0.1}] [expr {$y + 0.25}]
        }
        if {[string index $name 0] eq "G"} {
            set spare [expr {2 * $centre - $y}]
            rect metal2 [expr {$x - 0.14}] [expr {$spare - 0.5}] [expr {$x + 0.14}] [expr {$spare + 0.1}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.7}]
            set y [expr {$y + 0.3}]
        }
        set height [expr {$heavy && [string index $name 0] in {D S} ? $w - 0.4 : 0.2}]
        if {$row eq "a"} { up $net $x $y $height } else { down $net $x $y $height }
    }
    lassign [ring $inst] x1 y1 x2 y2
    tap $row $body $x1 $centre
}

# The last buffer stage carries GP's edge current, so its two gates are
# bridged above the fingers and leave beside the ring, which frees the
# source and drains for 0.62 um verticals with two columns of cuts. Its
# source x is kept for the rail's port label.
proc wire_buffer {inst row w terminals body} {
    global track_y track_w rail_x
    array set nets $terminals
    lassign [label_point $inst G0] xg0 yg
    lassign [label_point $inst G1] xg1 yg
    lassign [label_point $inst D0] xd0 yc
    lassign [label_point $inst S1] xs1 yc
    lassign [ring $inst] rx1 ry1 rx2 ry2

    set spare [expr {2 * $yc - $yg}]
    foreach xg [list $xg0 $xg1] {
        rect metal2 [expr {$xg - 0.14}] [expr {$spare - 0.5}] [expr {$xg + 0.14}] [expr {$spare + 0.1}]
    }
    set xgv [expr {$rx2 + 0.35}]
    rect metal2 [expr {min($xg0, $xg1) - 0.14}] [expr {$yg + 0.1}] [expr {$xgv + 0.1}] [expr {$yg + 0.45}]
    if {$row eq "a"} { up $nets(G0) $xgv [expr {$yg + 0.3}] } else { down $nets(G0) $xgv [expr {$yg + 0.3}] }

    set half [expr {($w - 0.4) / 2}]
    foreach {x net} [list $xd0 $nets(D0) $xs1 $nets(S1) [expr {2 * $xs1 - $xd0}] $nets(D0)] {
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
    set rail_x($nets(S1)) $xs1
    set rail_x($nets(D0)) $xs1
    tap $row $body $rx1 $yc
}

proc nmos {inst x side w l terminals {nf 1} {wire 1}} {
    set next [place $inst a $x $side sg13g2::sg13_hv_nmos w $w l $l nf $nf m 1 \
        guard 1 topc 1 botc 1 doports 1]
    if {$wire} { wire_mos $inst a $w $terminals vss }
    return $next
}

proc pmos {inst x side w l terminals well {nf 1} {row b} {wire 1}} {
    set next [place $inst $row $x $side sg13g2::sg13_hv_pmos w $w l $l nf $nf m 1 \
        guard 1 topc 1 botc 1 doports 1]
    if {$wire} { wire_mos $inst $row $w $terminals $well }
    return $next
}

# a row's shared gates, centred on x = 0 before they are wired; returns the
# x of the group's two edges
proc centre {row devices} {
    global gap
    set x 0
    foreach device $devices {
        lassign $device inst w l terminals body nf
        if {$row eq "a"} {
            set x [nmos $inst $x 1 $w $l $terminals $nf 0]
        } else {
            set x [pmos $inst $x 1 $w $l $terminals $body $nf b 0]
        }
    }
    set half [expr {($x - $gap) / 2}]
    foreach device $devices {
        lassign $device inst w l terminals body nf
        select cell $inst
        lassign [box values] x1 y1
        move to [expr {$x1 - $half}] $y1
        select clear
        wire_mos $inst $row $w $terminals $body
    }
    return [list [expr {-$half}] $half]
}

# rhigh arm of equal 33.2 um unit segments in one orientation, joined in
# series by Metal2 at alternate ends, so both ends come out at the bottom.
# The segments stand 1.4 um apart, so the EXTBlock that each one gets
# keeps its spacing to the next.
proc rhigh {inst x side segments end1 end2} {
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
    foreach {end net} [list 0 $end1 [expr {$segments - 1}] $end2] {
        lassign [label_point ${inst}_$end R2] x y
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.6}] [expr {$x + 0.18}] [expr {$y + 0.14}]
        down $net $x $y
    }
    return [expr {$x + $side * $gap}]
}

# MIM capacitor: the bottom plate runs down on Metal5 under its centre, the
# top plate leaves upwards on TopMetal1 and comes down to a TopVia1 in a lane
# beside the capacitor, on the side of the previous cell
proc mim {inst x side size top bottom} {
    global track_y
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
    rect metal5 [expr {$xv - 0.1}] $yv [expr {$xv + 0.1}] [expr {$track_y($top) - 0.4}]
    via via4 $xv $track_y($top) metal5
    land $top $xv
    return $next
}

# MIM capacitor in the lower row, the mirror image of the above: both plates
# rise to their tracks on Metal3, through Via4 and Via3
proc mim_low {inst x side size top bottom} {
    global track_y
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

# from Metal5 down to Metal3, then up to the track
proc rise {net x y} {
    global track_y
    via via4 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$track_y($net) + 0.4}]
    via via3 $x $track_y($net) metal3
    land $net $x
}

# lower row: the buffer on the centre line, each latch half mirrored about
# it from the latch core outwards. The low domain keeps its PMOS in this
# row too, so its nets rise only to the bottom of the channel. The input
# inverter stands at the qb end and the delay line at the q end, beside
# the kick NAND that takes most of its taps.
lassign [centre a {
    {xmn_buf1 0.6 0.6 {D buf1 G q S vdd3} vss 1}
    {xmn_buf2 3 0.6 {D buf2 G buf1 S vdd3} vss 1}
    {xmn_buf3 3.5 0.6 {D0 gp G0 buf2 S1 vdd3 G1 buf2 D2 gp} vss 2}
}] left right

set x [expr {$right + $gap}]
set x [nmos xmn_clamp_qb $x 1 3 0.6 {D qb G q S vdd3}]
set x [nmos xmn_top_qb $x 1 2 0.6 {D qb G bias_qb S casc_qb}]
set x [nmos xmn_cas_qb $x 1 1 0.6 {D casc_qb G vdd3 S foot_qb}]
set x [nmos xmn_in_qb $x 1 0.5 1.8 {D foot_qb G in S vss}]
set x [nmos xmn_kqb1 $x 1 2 0.6 {D kick_qb G inb S kick_qb_s}]
set x [nmos xmn_kqb2 $x 1 2 0.6 {D kick_qb_s G dly3 S vss}]
set x [pmos xmp_kqb2 $x 1 0.5 0.5 {D kick_qb G inb S vdd3} vdd3 1 a]
set x [pmos xmp_kqb1 $x 1 0.5 1 {D kick_qb G dly3 S vdd3} vdd3 1 a]
set x [mim_low xc_foot_qb $x 1 2.3 foot_qb vss]
set x [mim_low xc_kqb $x 1 4.1 kick_qb vss]
set x [expr {$x + $gap}]
set x [nmos xmn_inb $x 1 1 0.6 {D inb G in S vss}]
set x [pmos xmp_inb $x 1 2 0.5 {D inb G in S vdd3} vdd3 1 a]
set x [mim_low xc_in $x 1 4.5 in vss]

set x [expr {$left - $gap}]
set x [nmos xmn_clamp_q $x -1 3 0.6 {D q G qb S vdd3}]
set x [nmos xmn_top_q $x -1 2 0.6 {D q G bias_q S casc_q}]
set x [nmos xmn_cas_q $x -1 1 0.6 {D casc_q G vdd3 S foot_q}]
set x [nmos xmn_in_q $x -1 0.5 1.8 {D foot_q G inb S vss}]
set x [nmos xmn_kq1 $x -1 2 0.6 {D kick_q G dly1 S kick_q_s}]
set x [nmos xmn_kq2 $x -1 2 0.6 {D kick_q_s G dly4 S vss}]
set x [pmos xmp_kq2 $x -1 0.5 0.5 {D kick_q G dly1 S vdd3} vdd3 1 a]
set x [pmos xmp_kq1 $x -1 0.5 1 {D kick_q G dly4 S vdd3} vdd3 1 a]
set x [mim_low xc_foot_q $x -1 2.3 foot_q vss]
set x [mim_low xc_kq $x -1 4.1 kick_q vss]
set x [expr {$x - $gap}]
set x [nmos xmn_dly1 $x -1 0.5 0.6 {D dly1 G inb S vss}]
set x [pmos xmp_dly1 $x -1 1 0.5 {D dly1 G inb S vdd3} vdd3 1 a]
set x [nmos xmn_dly2 $x -1 0.5 0.6 {D dly2 G dly1 S vss}]
set x [pmos xmp_dly2 $x -1 1 0.5 {D dly2 G dly1 S vdd3} vdd3 1 a]
set x [nmos xmn_dly3 $x -1 0.5 1 {D dly3 G dly2 S vss}]
set x [pmos xmp_dly3 $x -1 1 1 {D dly3 G dly2 S vdd3} vdd3 1 a]
set x [nmos xmn_dly4 $x -1 0.5 0.6 {D dly4 G dly3 S vss}]
set x [pmos xmp_dly4 $x -1 1 0.5 {D dly4 G dly3 S vdd3} vdd3 1 a]

# upper row: the same, with each half's latch and kick PMOS, divider top,
# kick path and divider foot, and the delay line's capacitors, which the
# lower row has no room for
lassign [centre b {
    {xmp_buf1 1 0.5 {D buf1 G q S vhv} vhv 1}
    {xmp_buf2 2 0.5 {D buf2 G buf1 S vhv} vhv 1}
    {xmp_buf3 5 0.5 {D0 gp G0 buf2 S1 vhv G1 buf2 D2 gp} vhv 2}
}] left right

set x [expr {$right + $gap}]
set x [pmos xmp_qb $x 1 0.5 1 {D qb G q S vhv} vhv]
set x [pmos xmp_kick_qb $x 1 4 0.5 {D qb G kgate_qb S vhv} vhv]
set x [mim xc_up_qb $x 1 5.48 bias_qb qb]
set x [rhigh xr_up_qb $x 1 8 qb bias_qb]
set x [mim xc_kick_qb $x 1 5.77 kgate_qb kick_qb]
set x [rhigh xr_kick_qb $x 1 6 kgate_qb vhv]
set x [rhigh xr_dn_qb $x 1 12 bias_qb vdd3]

set x [expr {$left - $gap}]
set x [pmos xmp_q $x -1 0.5 1 {D q G qb S vhv} vhv]
set x [pmos xmp_kick_q $x -1 4 0.5 {D q G kgate_q S vhv} vhv]
set x [mim xc_up_q $x -1 5.48 bias_q q]
set x [rhigh xr_up_q $x -1 8 q bias_q]
set x [mim xc_kick_q $x -1 5.77 kgate_q kick_q]
set x [rhigh xr_kick_q $x -1 6 kgate_q vhv]
set x [rhigh xr_dn_q $x -1 12 bias_q vdd3]
set x [mim xc_dly1 $x -1 2.3 dly1 vss]
set x [mim xc_dly2 $x -1 5.4 dly2 vss]
set x [mim xc_dly3 $x -1 4 dly3 vss]
set x [mim xc_dly4 $x -1 3.7 dly4 vss]

# tracks, each as long as the verticals that land on it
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

foreach net [concat $tracks kgate_q kgate_qb] {
    lassign $span($net) x1 x2
    set half [expr {$track_w($net) / 2}]
    rect metal4 [expr {$x1 - 0.3}] [expr {$track_y($net) - $half}] \
        [expr {$x2 + 0.3}] [expr {$track_y($net) + $half}]
}

# each latch node crosses the channel once, on Metal3 above its clamp drain
foreach {net clamp} {q xmn_clamp_q qb xmn_clamp_qb} {
    set x [lindex [label_point $clamp D] 0]
    rect metal3 [expr {$x - 0.1}] [expr {$strap_y($net,a) - 0.4}] [expr {$x + 0.1}] [expr {$strap_y($net,b) + 0.4}]
    via via3 $x $strap_y($net,b) metal3
    land $net,b $x
    foreach row {a b} {
        lassign $span($net,$row) x1 x2
        rect metal4 [expr {$x1 - 0.3}] [expr {$strap_y($net,$row) - 0.2}] \
            [expr {$x2 + 0.3}] [expr {$strap_y($net,$row) + 0.2}]
    }
}

# ports, labelled on their tracks over the buffer that draws the rails'
# peak current, VSS on the centre line and IN at the inner end of its track
set order 1
foreach net {in gp vhv vdd3 vss} {
    lassign $span($net) x1 x2
    set x [expr {[info exists rail_x($net)] ? $rail_x($net) : min(max(0.0, $x1), $x2)}]
    box values [expr {$x - 0.3}] [expr {$track_y($net) - 0.2}] [expr {$x + 0.3}] [expr {$track_y($net) + 0.2}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "kistack_fls: [box values]"
gds write build/gds/kistack_fls.gds
quit -noprompt
