crashbackups stop
drc off
units microns
cellname create kistack10_driver
load kistack10_driver

proc getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} {return [dict get $dictionary $key]}
    return $default
}

# shapes

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# one cut between metal n and n + 1, each pad long in x (h) or in y (v)
proc via {n x y {lower h} {upper v}} {
    set half(h) {0.15 0.105}
    set half(v) {0.1 0.15}
    lassign $half($lower) dx dy
    rect metal$n [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    lassign $half($upper) dx dy
    rect metal[expr {$n + 1}] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a band 10 nm wide along the outline of a box
proc frame {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y1 + 0.005}]
    rect $layer [expr {$x1 - 0.005}] [expr {$y2 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
    rect $layer [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x1 + 0.005}] [expr {$y2 + 0.005}]
    rect $layer [expr {$x2 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.1}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.1}]
}

# a rail track from metal4 up to its topmetal2 strap, cut all along its length
proc rail_strap {x1 x2 y} {
    rect metal5 $x1 [expr {$y - 1.75}] $x2 [expr {$y + 1.75}]
    rect via4 $x1 [expr {$y - 1.65}] $x2 [expr {$y + 1.65}]
    rect via5 $x1 [expr {$y - 0.88}] $x2 [expr {$y + 0.88}]
    rect metal6 [expr {$x1 - 0.4}] [expr {$y - 1.2}] [expr {$x2 + 0.4}] [expr {$y + 1.2}]
    rect via6 $x1 [expr {$y - 0.95}] $x2 [expr {$y + 0.95}]
}

# floorplan
# Rows from the bottom: the NMOS stack with its tap clamps, the PMOS stack with its
# tap clamps, the PMOS tap capacitors and divider, the NMOS middle-node and tap
# capacitors and divider, and two rows of logic. Every row has a channel above it,
# and pins leave a row upwards on metal3 to the channel's metal4 track of their
# net. A channel is never shared by the rows on both its sides, because the metal3
# exits of the two rows would cross. The rails of the two stack channels are metal4
# tracks cut up to topmetal2 straps, which meet the topmetal1 rails at the left
# edge, so OUT joins MN4 and MP4 there. A signal with tracks in several channels
# joins them on a metal5 spine at the right edge.
# Each item: instance, generator, parameters, nets (mos: drain gate source bulk;
# cap: top bottom; rhigh: the divider's tap nets by unit boundary), and a gap
# before it. A pair of names draws a second copy below the first, for stacks wider
# than a row.

set rows {
    {3.0 {
        {xmn1 sg13_hv_nmos {w 3 l 0.6 nf 18} {x1 gn vss vss} 2.0}
        {xmn2 sg13_hv_nmos {w 5 l 0.6 nf 27} {x2 vdd3 x1 vss}}
        {xmn3 sg13_hv_nmos {w 5 l 0.6 nf 32} {x3 g3n x2 vss}}
        {xmn4 sg13_hv_nmos {w 5 l 0.6 nf 32} {out g4n x3 x3}}
        {xmn_cn3 sg13_hv_nmos {w 8 l 0.6 nf 12} {g3n g4n g3p vss}}
        {xmn_cp4 sg13_hv_nmos {w 8 l 0.6 nf 12} {g4p out g3p vss}}
        {xmn_dp4 sg13_hv_nmos {w 8 l 0.6 nf 4} {g4p g4p out vss}}
        {xmn_cp3 sg13_hv_nmos {w 8 l 0.6 nf 6} {g3p y2 vhv vss}}
        {xmn_hy1 sg13_hv_nmos {w 8 l 0.6 nf 3} {y1 gp vhv vss}}}}
    {3.0 {
        {xmp1 sg13_hv_pmos {w 2.5 l 0.5 nf 42} {y1 gp vhv10 vhv10} 2.0}
        {{xmp2a xmp2b} sg13_hv_pmos {w 5 l 0.5 nf 90} {y2 vhv y1 y1}}
        {{xmp3a xmp3b} sg13_hv_pmos {w 5 l 0.5 nf 45} {y3 g3p y2 y2}}
        {{xmp4a xmp4b} sg13_hv_pmos {w 5 l 0.5 nf 45} {out g4p y3 y3}}
        {xmp_cn4 sg13_hv_pmos {w 8 l 0.5 nf 24} {g4n out g3n g4n}}
        {xmp_cn3 sg13_hv_pmos {w 8 l 0.5 nf 24} {g3n g4p vdd3 g3n}}
        {xmp_cp3 sg13_hv_pmos {w 6 l 0.5 nf 4} {g3p g4p vdd3 g3p}}
        {xmp_hx1 sg13_hv_pmos {w 5 l 0.5 nf 4} {x1 gn vdd3 vdd3}}}}
    {2.0 {
        {xrp rhigh {w 0.5 l 33.2 m 1 nx 1 bar 0 guard 0} {0 out 1 g4p 5 g3p 10 vhv}}
        {xcy1a cap_cmim {w 30 l 30} {y1 vhv10} 3.0}
        {xcy1b cap_cmim {w 30 l 30} {y1 vhv10}}
        {xcy12 cap_cmim {w 30 l 30} {y1 y2}}
        {xcp1 cap_cmim {w 25.8 l 25.8} {out g4p}}
        {xcp2a cap_cmim {w 30 l 30} {g4p g3p}}
        {xcp2b cap_cmim {w 30 l 30} {g4p g3p}}
        {xcp3a cap_cmim {w 30 l 30} {g3p vhv}}
        {xcp3b cap_cmim {w 30 l 30} {g3p vhv}}
        {xcp3c cap_cmim {w 30 l 30} {g3p vhv}}}}
    {2.0 {
        {xrn rhigh {w 0.5 l 16.6 m 1 nx 1 bar 0 guard 0} {0 out 3 g4n 10 g3n 20 vdd3}}
        {xcx1 cap_cmim {w 25.8 l 25.8} {x1 vss} 3.0}
        {xcx12 cap_cmim {w 18.3 l 18.3} {x1 x2}}
        {xcx23 cap_cmim {w 18.3 l 18.3} {x2 x3}}
        {xcx3 cap_cmim {w 18.3 l 18.3} {x3 vss}}
        {xcn1 cap_cmim {w 30 l 30} {out g4n}}
        {xcn2a cap_cmim {w 25 l 25} {g4n g3n}}
        {xcn2b cap_cmim {w 25 l 25} {g4n g3n}}
        {xcn3a cap_cmim {w 30 l 30} {g3n vhv}}
        {xcn3b cap_cmim {w 30 l 30} {g3n vhv}}
        {xcn3c cap_cmim {w 30 l 30} {g3n vhv}}}}
    {1.5 {
        {xcinb cap_cmim {w 5.16 l 5.16} {inb vss}}
        {xmn_inb sg13_hv_nmos {w 1 l 0.6 nf 1} {inb in vss vss}}
        {xmn_pa sg13_hv_nmos {w 2 l 0.6 nf 1} {pcmd inb vss vss}}
        {xmn_pb sg13_hv_nmos {w 1 l 0.6 nf 1} {pcmd mn1_on vss vss}}
        {xmn_on sg13_hv_nmos {w 4 l 0.6 nf 1} {mn1_on mn1_off vss vss}}
        {xmn_sa sg13_hv_nmos {w 1 l 0.6 nf 1} {mn1_off gn vss vss}}
        {xcsm cap_cmim {w 3.65 l 3.65} {sm vss} 3.0}
        {xmp_sb sg13_hv_pmos {w 3 l 0.5 nf 1} {mn1_off gn sm vdd3} 3.0}
        {xmp_sa sg13_hv_pmos {w 2 l 1 nf 1} {sm gn vdd3 vdd3}}
        {xmp_sf sg13_hv_pmos {w 4 l 0.5 nf 8} {sm mn1_off vss vdd3}}
        {xmp_sr sg13_hv_pmos {w 1 l 0.5 nf 1} {sm mn1_on vdd3 vdd3}}
        {xmp_sk sg13_hv_pmos {w 1 l 0.5 nf 1} {mn1_off mn1_on vdd3 vdd3}}
        {xmp_on sg13_hv_pmos {w 0.5 l 1 nf 1} {mn1_on mn1_off vdd3 vdd3}}
        {xmp_pb sg13_hv_pmos {w 5 l 0.5 nf 1} {pcmd mn1_on pm vdd3}}
        {xmp_pa sg13_hv_pmos {w 5 l 0.5 nf 1} {pm inb vdd3 vdd3}}
        {xmp_inb sg13_hv_pmos {w 2 l 0.5 nf 1} {inb in vdd3 vdd3}}
        {xcon cap_cmim {w 5.77 l 5.77} {mn1_on vss} 3.0}
        {xcpcmd cap_cmim {w 3.65 l 3.65} {pcmd vss}}
        {xcpm cap_cmim {w 4.5 l 4.5} {pm vss}}}}
    {1.5 {
        {xcd1 cap_cmim {w 12.1 l 12.1} {d1 vss}}
        {xmn_d1 sg13_hv_nmos {w 0.5 l 0.6 nf 1} {d1 in vss vss}}
        {xmn_d2 sg13_hv_nmos {w 0.5 l 0.6 nf 1} {d2 d1 vss vss}}
        {xmn_d3 sg13_hv_nmos {w 0.5 l 0.6 nf 1} {d3 d2 vss vss}}
        {xmn_d4 sg13_hv_nmos {w 2 l 0.6 nf 1} {ind d3 vss vss}}
        {xmn_na sg13_hv_nmos {w 1 l 0.6 nf 1} {ncmd in vss vss}}
        {xmn_nb sg13_hv_nmos {w 1 l 0.6 nf 1} {ncmd ind vss vss}}
        {xmp_d1 sg13_hv_pmos {w 1 l 0.5 nf 1} {d1 in vdd3 vdd3} 3.0}
        {xmp_d2 sg13_hv_pmos {w 1 l 0.5 nf 1} {d2 d1 vdd3 vdd3}}
        {xmp_d3 sg13_hv_pmos {w 1 l 0.5 nf 1} {d3 d2 vdd3 vdd3}}
        {xmp_d4 sg13_hv_pmos {w 4 l 0.5 nf 1} {ind d3 vdd3 vdd3}}
        {xmp_na sg13_hv_pmos {w 2 l 0.5 nf 1} {nm in vdd3 vdd3}}
        {xmp_nb sg13_hv_pmos {w 2 l 0.5 nf 1} {ncmd ind nm vdd3}}
        {xcd3 cap_cmim {w 12.1 l 12.1} {d3 vss} 3.0}
        {xcind cap_cmim {w 8.2 l 8.2} {ind vss}}
        {xcncmd cap_cmim {w 3.65 l 3.65} {ncmd vss}}
        {xcnm cap_cmim {w 7.75 l 7.75} {nm vss}}}}
}

# MN4 sits in an isolbox of this width and length, its p-well on its own tie ring
# and the isolation ring on the net given
set isolated {xmn4 {45.0 12.0 out}}

# tracks of each channel, bottom up, with their widths
set channels {
    {vss 5.0 x1 2.0 x2 2.0 x3 2.0 out 3.5 gn 0.3 gp 0.3 g3n 0.3 g4n 0.3 g3p 0.3 g4p 0.3 y1 0.3 y2 0.3 vhv 2.0 vdd3 2.0}
    {vhv10 5.0 y1 2.0 y2 2.0 y3 2.0 out 3.5 x1 0.3 gn 0.3 gp 0.3 g3n 0.3 g4n 0.3 g3p 0.3 g4p 0.3 vhv 2.0 vdd3 2.0}
    {y1 0.3 y2 0.3 g4p 0.3 g3p 0.3 out 1.0 vhv10 1.0 vhv 1.0}
    {x1 0.3 x2 0.3 x3 0.3 g4n 0.3 g3n 0.3 out 1.0 vss 1.0 vhv 1.0 vdd3 1.0}
    {vss 1.0 sm 0.3 mn1_off 0.3 in 0.3 inb 0.3 pcmd 0.3 pm 0.3 mn1_on 0.3 gn 0.3 vdd3 1.0}
    {vss 1.0 nm 0.3 d3 0.3 in 0.3 ind 0.3 d1 0.3 ncmd 0.3 d2 0.3 vdd3 1.0}
}
set rails {out vss vhv10 vhv vdd3}

# rails with topmetal2 straps, where the stacks draw their edge current; elsewhere a
# rail is a plain metal4 track tied to its topmetal1 rail at the left edge
set heavy {0 {vss out} 1 {vhv10 out}}

# channel whose strap or track each rail is labelled on
set feed {out 0 vss 0 vhv10 1 vhv 1 vdd3 1}
set ports {in pcmd ncmd gn gp out vhv10 vhv vdd3 vss}

# cells

proc cell_box {name} {
    load $name
    select top cell
    set bbox [box values]
    load kistack10_driver
    return $bbox
}

set cells {}
foreach row $rows {
    foreach item [lindex $row 1] {
        lassign $item names generator parameters
        set extra {}
        if {$generator ne "cap_cmim" && $generator ne "rhigh"} {
            set extra {m 1 guard 1 viagate 0}
            if {[dict get $parameters nf] > 1} {lappend extra conn_gates 1}
        }
        set name [magic::gencell_makecell sg13g2::$generator {*}$parameters {*}$extra]
        dict set cells [lindex $names 0] [list $name [cell_box $name]]
    }
}

# extent of an item above and below its centre, tabs and isolbox included
proc extent {item} {
    global cells isolated
    lassign $item names generator parameters nets
    lassign [lindex [dict get $cells [lindex $names 0]] 1] x1 y1 x2 y2
    set up $y2
    set down [expr {-$y1}]
    set width [expr {$x2 - $x1}]
    if {$generator eq "cap_cmim"} {set up [expr {$up + 2.4}]}
    if {[llength $names] == 2} {set down [expr {$down + ($y2 - $y1) + 0.7}]}
    if {$generator eq "rhigh"} {set width [expr {$width + ([lindex $nets end-1] - 1) * 1.25}]}
    if {[dict exists $isolated $names]} {
        lassign [dict get $isolated $names] w l
        set up [expr {max($up, $l / 2.0 + 1.8)}]
        set down [expr {max($down, $l / 2.0 + 1.8)}]
        set width [expr {max($width, $w + 3.6)}]
    }
    return [list $up $down $width]
}

# placement and pins

set pins {}
proc pin {channel net x y {width 0.2}} {
    global pins
    dict lappend pins $channel [list $net $x $y $width]
}

proc mos {names generator parameters nets x y} {
    global cells isolated channel
    lassign $nets drain gate source bulk
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set p [expr {$l + 0.38}]
    lassign [lindex [dict get $cells [lindex $names 0]] 1] x1 y1 x2 y2
    set pitch [expr {$y2 - $y1 + 0.7}]
    set copy 0
    foreach name $names {
        set yc [expr {$y - $copy * $pitch}]
        getcell [lindex [dict get $cells [lindex $names 0]] 0] child 0 0 parent ${x}um ${yc}um
        identify $name
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x + ($k - $nf / 2.0) * $p}]
            via 2 $xk [expr {$yc + $w / 2.0 - 0.18}] v v
            if {$w >= 1.0} {
                rect via2 [expr {$xk - 0.1}] [expr {$yc - $w / 2.0 + 0.1}] [expr {$xk + 0.1}] [expr {$yc + $w / 2.0 - 0.1}]
            }
            if {$w < 0.8} {
                rect metal2 [expr {$xk - 0.1}] [expr {$yc - $w / 2.0 - 0.3}] [expr {$xk + 0.1}] [expr {$yc + $w / 2.0 - 0.03}]
            }
        }
        set xg [expr {$x + (0.5 - $nf / 2.0) * $p}]
        set yg [expr {$yc + $w / 2.0 + 0.22}]
        if {$nf == 1} {
            rect metal1 [expr {$x - 0.23}] [expr {$yg - 0.105}] [expr {$x + 0.23}] [expr {$yg + 0.105}]
            rect metal1 [expr {$x - 0.23}] [expr {2 * $yc - $yg - 0.105}] [expr {$x + 0.23}] [expr {2 * $yc - $yg + 0.105}]
        }
        via 1 $xg $yg h h
        via 2 $xg $yg h v
        rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.38}]
        set xr [expr {$x - ($nf * $p / 2.0 + 0.51)}]
        set yr [expr {$yc + $w / 2.0 + 0.59}]
        via 1 $xr $yr h h
        via 2 $xr $yr h v
        rect metal2 [expr {$xr - 0.15}] [expr {$yr - 0.105}] [expr {$xr + 0.15}] [expr {$yr + 0.38}]
        incr copy
    }
    set top [expr {$y + $w / 2.0 - 0.18}]
    set bottom [expr {$y - ($copy - 1) * $pitch + $w / 2.0 - 0.18}]
    if {$w >= 1.0} {set bottom [expr {$bottom - $w + 0.28}]}
    # stripes away from the gate and ring exits carry the edge current on wider metal3
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set xk [expr {$x + ($k - $nf / 2.0) * $p}]
        set wide [expr {$k > 1 ? $p - 0.36 : 0.2}]
        vline metal3 $xk $bottom $top $wide
        pin $channel $net $xk $top $wide
    }
    set first [expr {$y - ($copy - 1) * $pitch}]
    vline metal3 $xg [expr {$first + $w / 2.0 + 0.22}] $yg
    pin $channel $gate $xg $yg
    vline metal3 $xr [expr {$first + $w / 2.0 + 0.59}] $yr
    pin $channel $bulk $xr $yr

    # isolbox around the device and its tie ring, with its ring taken out on metal3
    # beyond the stripes
    if {[dict exists $isolated $names]} {
        lassign [dict get $isolated $names] wi li ring
        box values [expr {$x - $wi / 2.0}]um [expr {$y - $li / 2.0}]um [expr {$x + $wi / 2.0}]um [expr {$y + $li / 2.0}]um
        sg13g2::hvdeep_nwell_draw

        # The ring's n+ comes out 0.85 um wide in ThickGateOx, under TGO.f's 0.86 um.
        # Its n+ and its N-well are widened by 10 nm on both edges, so the well still
        # encloses the n+ by 0.62 um (NW.e1), and the contacts are left as drawn.
        set x1 [expr {$x - $wi / 2.0}]
        set x2 [expr {$x + $wi / 2.0}]
        set y1 [expr {$y - $li / 2.0}]
        set y2 [expr {$y + $li / 2.0}]
        foreach {layer offset} {hvnsd 0.19 hvnsd -0.13 nwell 0.81 nwell -0.75} {
            frame $layer [expr {$x1 - $offset}] [expr {$y1 - $offset}] [expr {$x2 + $offset}] [expr {$y2 + $offset}]
        }

        set xi [expr {$x + $wi / 2.0 - 2.0}]
        set yi [expr {$y + $li / 2.0 + 0.03}]
        via 1 $xi $yi h h
        via 2 $xi $yi h v
        rect metal2 [expr {$xi - 0.15}] [expr {$yi - 0.105}] [expr {$xi + 0.15}] [expr {$yi + 0.38}]
        pin $channel $ring $xi $yi
    }
}

proc cap {name parameters nets x y} {
    global cells channel
    lassign $nets top bottom
    set a [expr {[dict get $parameters w] / 2.0}]
    getcell [lindex [dict get $cells $name] 0] child 0 0 parent ${x}um ${y}um
    identify $name

    # bottom plate tab on metal5, top plate tab on topmetal1
    set xb [expr {$x - $a + 0.7}]
    set yb [expr {$y + $a + 1.3}]
    rect metal5 [expr {$xb - 0.4}] [expr {$y + $a + 0.5}] [expr {$xb + 0.4}] [expr {$y + $a + 1.6}]
    via 4 $xb $yb v v
    via 3 $xb $yb v v
    rect metal4 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    pin $channel $bottom $xb $yb
    set xt [expr {$x + $a - 1.0}]
    set yt [expr {$y + $a + 2.1}]
    rect metal6 [expr {$xt - 0.82}] [expr {$y + $a - 0.6}] [expr {$xt + 0.82}] [expr {$y + $a + 2.85}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via 4 $xt $yt v v
    via 3 $xt $yt v v
    rect metal4 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
    pin $channel $top $xt $yt
}

# A divider is one row of equal units, chained end to end by metal1 links that
# alternate between the bottom and the top. Each tap net is taken out from one unit
# only, one whose other end is a plain link, so no unit carries two metal3 exits.
proc resistors {name taps x y} {
    global cells channel
    set count [lindex $taps end-1]
    lassign [lindex [dict get $cells $name] 1] x1 y1 x2 y2
    set reach [expr {$y2 - 0.19}]
    set x0 [expr {$x - ($count - 1) / 2.0 * 1.25}]
    set used {}
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x0 + $i * 1.25}]
        getcell [lindex [dict get $cells $name] 0] child 0 0 parent ${xi}um ${y}um
        identify ${name}$i
        foreach yend [list [expr {$y + $reach}] [expr {$y - $reach}]] {
            rect metal2 [expr {$xi - 0.18}] [expr {$yend - 0.22}] [expr {$xi + 0.18}] [expr {$yend + 0.22}]
        }
    }
    for {set k 0} {$k <= $count} {incr k} {
        # boundary k is the bottom of unit k - 1 and of unit k when k is odd
        set yend [expr {$k % 2 ? $y - $reach : $y + $reach}]
        if {$k > 0 && $k < $count} {
            set xa [expr {$x0 + ($k - 1) * 1.25}]
            set xb [expr {$x0 + $k * 1.25}]
            rect metal1 [expr {$xa - 0.23}] [expr {$yend - 0.145}] [expr {$xb + 0.23}] [expr {$yend + 0.145}]
        }
        if {![dict exists $taps $k]} continue
        set unit ""
        foreach candidate [list [expr {$k - 1}] $k] {
            if {$candidate >= 0 && $candidate < $count && [lsearch $used $candidate] < 0} {
                set unit $candidate
                break
            }
        }
        if {$unit eq ""} {error "$name: no free unit for the tap at $k"}
        lappend used $unit
        set xi [expr {$x0 + $unit * 1.25}]
        via 2 $xi $yend h v
        pin $channel [dict get $taps $k] $xi $yend
    }
}

set y 0.0
set channel 0
set wells {}
foreach row $rows {
    lassign $row gap items
    set up 0
    set down 0
    foreach item $items {
        lassign [extent $item] u d
        set up [expr {max($up, $u)}]
        set down [expr {max($down, $d)}]
    }
    set yc [expr {$y + $down}]
    set x 0.0
    foreach item $items {
        lassign $item names generator parameters nets before
        if {$before eq ""} {set before $gap}
        lassign [extent $item] u d width
        set x [expr {$x + $before + $width / 2.0}]
        set ycell [expr {$yc + $up - $u}]
        switch $generator {
            cap_cmim {cap $names $parameters $nets $x $ycell}
            rhigh {resistors $names $nets $x $ycell}
            default {mos $names $generator $parameters $nets $x $ycell}
        }
        if {$generator eq "sg13_hv_pmos"} {
            lassign [lindex [dict get $cells [lindex $names 0]] 1] x1 y1 x2 y2
            set bulk [lindex $nets 3]
            lassign [getdef $wells $bulk {0 0}] area edge
            set copies [llength $names]
            dict set wells $bulk [list [expr {$area + $copies * ($x2 - $x1) * ($y2 - $y1)}] [expr {$edge + $copies * 2 * ($x2 - $x1 + $y2 - $y1)}]]
        }
        set x [expr {$x + $width / 2.0}]
    }
    set y [expr {$yc + $up + 0.8}]

    # channel tracks
    foreach {net width} [lindex $channels $channel] {
        if {[lsearch [getdef $heavy $channel {}] $net] >= 0} {
            dict set tracks $channel $net [list [expr {$y + 2.5}] $width]
            set y [expr {$y + 5.0}]
        } else {
            dict set tracks $channel $net [list [expr {$y + 0.6 + $width / 2.0}] $width]
            set y [expr {$y + $width + 1.2}]
        }
    }
    set y [expr {$y + 1.0}]
    if {$channel == 3} {
        # room for the p+ ring between the stacks and the logic
        set ring_top $y
        set y [expr {$y + 2.4}]
    }
    incr channel
}

# channels

set xright 0.0
dict for {channel list} $pins {
    foreach p $list {set xright [expr {max($xright, [lindex $p 1])}]}
}
set xright [expr {$xright + 2.0}]

set spread {}
dict for {channel list} $pins {
    foreach p $list {
        set net [lindex $p 0]
        if {[lsearch $rails $net] < 0 && [lsearch [getdef $spread $net {}] $channel] < 0} {
            dict lappend spread $net $channel
        }
    }
}
set spines {}
dict for {net list} $spread {
    if {[llength $list] > 1} {dict set spines $net [expr {$xright + 0.5 + 2.0 * [dict size $spines]}]}
}

set rail_x {out -4.0 vss -9.5 vhv10 -13.7 vhv -17.9 vdd3 -22.1}
set rail_width {out 5.0 vss 2.0 vhv10 2.0 vhv 2.0 vdd3 2.0}
# tracks, spines and rails of the channels, and the tie ring around the stacks
source layout/rows.tcl
puts "kistack10_driver: [box values]"

# extraction
extract path build/gds
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
cd build/gds
ext2spice -o kistack10_driver_extracted.spice kistack10_driver
cd ../..

# Magic extracts neither the isolbox nor the well capacitance, so both are added to
# the netlist that is signed off. The isolbox takes its drawn size. Each PMOS well
# off a rail gets the kit's n-well junction values (70 aF/um2 and 471 aF/um at 0 V,
# grading 0.387 from 0.336 V) at the middle of its node's swing.
set bias {y1 8.3 y2 6.5 y3 5.0 g4n 5.0 g3n 4.5 g3p 5.0}
set added {}
dict for {name spec} $isolated {
    lassign $spec w l ring
    append added "xiso4 x3 $ring vss isolbox w=${w}u l=${l}u\n"
}
dict for {net size} $wells {
    if {[lsearch $rails $net] >= 0} continue
    lassign $size area edge
    set zero [expr {70e-18 * $area + 471e-18 * $edge}]
    set farads [expr {$zero * pow(1.0 + [dict get $bias $net] / 0.336, -0.387)}]
    append added [format "cwell_%s %s vss %.1ff\n" $net $net [expr {$farads * 1e15}]]
    puts [format "well %s: %.0f um2, %.0f um edge, %.1f fF" $net $area $edge [expr {$farads * 1e15}]]
}

# The flat netlist names MN4's p-well, X3, as the substrate, so every net's
# capacitance to the substrate lands on X3 (about 1.1 pF in all). Each capacitor to
# X3 keeps only the coupling that the top cell's extraction gives between the two
# nets, and the rest goes to VSS. X3's own wiring to the substrate is added to VSS.
set file [open build/gds/kistack10_driver.ext r]
set coupling {}
foreach line [split [read $file] "\n"] {
    if {[regexp {^cap "([^"]+)" "([^"]+)" ([-0-9.e+]+)} $line -> first second attofarads]} {
        if {$first eq "x3"} {set other $second} elseif {$second eq "x3"} {set other $first} else continue
        dict set coupling $other [expr {[getdef $coupling $other 0.0] + $attofarads * 1e-18}]
    } elseif {[regexp {^node "x3" [-0-9.e+]+ ([-0-9.e+]+)} $line -> attofarads]} {
        set x3_substrate [expr {$attofarads * 1e-18}]
    }
}
close $file
set scale {f 1e-15 p 1e-12 n 1e-9 "" 1.0}
set file [open build/gds/kistack10_driver_extracted.spice r]
set lines {}
set index 0
foreach line [split [read $file] "\n"] {
    if {[regexp {^C\S+ (\S+) (\S+) ([0-9.e+-]+)([fpn]?)$} $line -> first second value unit] && "x3" in [list $first $second]} {
        set other [expr {$first eq "x3" ? $second : $first}]
        set total [expr {$value * [dict get $scale $unit]}]
        set kept [expr {min($total, max([getdef $coupling $other 0.0], 0.0))}]
        if {$kept > 0} {lappend lines [format "Cx3_%d x3 %s %.5gf" $index $other [expr {$kept * 1e15}]]}
        if {$total - $kept > 0} {lappend lines [format "Csub_%d %s vss %.5gf" $index $other [expr {($total - $kept) * 1e15}]]}
        incr index
    } elseif {$line eq ".ends"} {
        lappend lines [format "Csub_x3 x3 vss %.5gf" [expr {$x3_substrate * 1e15}]]
        lappend lines {*}[split [string trimright $added "\n"] "\n"] .ends
    } else {
        lappend lines $line
    }
}
close $file
set file [open build/gds/kistack10_driver_extracted.spice w]
puts $file [join $lines "\n"]
close $file

# after the extraction, which a GDS written first leaves without its rhigh units
gds write build/gds/kistack10_driver.gds

quit -noprompt
