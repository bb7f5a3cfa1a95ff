crashbackups stop
drc off
units microns
cellname create kistack_driver
load kistack_driver

proc getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} {return [dict get $dictionary $key]}
    return $default
}

# shapes

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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
# Every row has a channel above it. Pins leave a row upwards on metal3 and land on
# the channel's metal4 track of their net. The rails of the two stack channels are
# metal4 tracks cut up to topmetal2 straps, which meet the topmetal1 rails at the
# left edge, so OUT joins MN3 and MP3 there. A signal with tracks in two channels
# joins them on a metal5 spine at the right edge.
# Each device: instance, generator, parameters, nets (mos: drain gate source bulk,
# cap: top bottom), and a gap before it. A pair of names draws a second copy above
# the first, whose stripes line up with it, for stacks wider than a row.

set rows {
    {1.2 {
        {mn3 sg13_hv_nmos {w 5 l 0.6 nf 24} {out g3n x2 vss}}
        {mn2 sg13_hv_nmos {w 5 l 0.6 nf 20} {x2 vdd3 x1 vss}}
        {mn1 sg13_hv_nmos {w 2.5 l 0.6 nf 16} {x1 gn vss vss}}
        {mn4 sg13_hv_nmos {w 6 l 0.6 nf 1} {y1 gp vdd3 vss}}
        {mn6 sg13_hv_nmos {w 6 l 0.6 nf 4} {g3p out vdd3 vss}}
        {mp4 sg13_hv_pmos {w 4 l 0.5 nf 1} {x1 gn vdd3 vdd3} 3.0}}}
    {3.0 {
        {{mp3a mp3b} sg13_hv_pmos {w 5 l 0.5 nf 34} {out g3p y2 y2}}
        {{mp2a mp2b} sg13_hv_pmos {w 5 l 0.5 nf 34} {y2 vdd3 y1 vhv}}
        {mp1 sg13_hv_pmos {w 2.5 l 0.5 nf 32} {y1 gp vhv vhv} 1.5}
        {mp6 sg13_hv_pmos {w 8 l 0.5 nf 6} {g3n out vdd3 vhv} 1.5}}}
    {1.5 {
        {xcinb cap_cmim {w 5.16 l 5.16} {inb vss}}
        {xmn_inb sg13_hv_nmos {w 1 l 0.6 nf 1} {inb in vss vss}}
        {xmn_pa sg13_hv_nmos {w 2 l 0.6 nf 1} {pcmd inb vss vss}}
        {xmn_pb sg13_hv_nmos {w 1 l 0.6 nf 1} {pcmd mn1_on vss vss}}
        {xmn_on sg13_hv_nmos {w 3 l 0.6 nf 1} {mn1_on mn1_off vss vss}}
        {xmn_sa sg13_hv_nmos {w 1 l 0.6 nf 1} {mn1_off gn vss vss}}
        {xmp_inb sg13_hv_pmos {w 2 l 0.5 nf 1} {inb in vdd3 vdd3} 3.0}
        {xmp_pa sg13_hv_pmos {w 3 l 0.5 nf 1} {pm inb vdd3 vdd3}}
        {xmp_pb sg13_hv_pmos {w 3 l 0.5 nf 1} {pcmd mn1_on pm vdd3}}
        {xmp_on sg13_hv_pmos {w 0.5 l 1 nf 1} {mn1_on mn1_off vdd3 vdd3}}
        {xmp_sk sg13_hv_pmos {w 1 l 0.5 nf 1} {mn1_off mn1_on vdd3 vdd3}}
        {xmp_sb sg13_hv_pmos {w 3 l 0.5 nf 1} {mn1_off gn sm vdd3}}
        {xmp_sa sg13_hv_pmos {w 0.5 l 1 nf 1} {sm gn vdd3 vdd3}}
        {xmp_sr sg13_hv_pmos {w 1 l 0.5 nf 1} {sm mn1_on vdd3 vdd3}}
        {xmp_sf sg13_hv_pmos {w 4 l 0.5 nf 2} {sm mn1_off vss vdd3}}
        {xcpm cap_cmim {w 3.65 l 3.65} {pm vss} 3.0}
        {xcpcmd cap_cmim {w 3.65 l 3.65} {pcmd vss}}
        {xcon cap_cmim {w 5.77 l 5.77} {mn1_on vss}}
        {xcsm cap_cmim {w 3.65 l 3.65} {sm vss}}}}
    {1.5 {
        {xcd1 cap_cmim {w 13.2 l 13.2} {d1 vss}}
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
        {xcd3 cap_cmim {w 13.2 l 13.2} {d3 vss} 3.0}
        {xcind cap_cmim {w 8.2 l 8.2} {ind vss}}
        {xcncmd cap_cmim {w 3.65 l 3.65} {ncmd vss}}
        {xcnm cap_cmim {w 7.75 l 7.75} {nm vss}}}}
    {2.0 {
        {xcb_p cap_cmim {w 28 l 28} {g3p vdd3}}
        {xca_n cap_cmim {w 24.5 l 24.5} {out g3n}}
        {xcb_n cap_cmim {w 24.5 l 24.5} {g3n vdd3}}
        {xcx1 cap_cmim {w 18 l 18} {x1 vss}}}}
    {2.0 {
        {xca_p cap_cmim {w 18 l 18} {out g3p}}
        {xcy1 cap_cmim {w 18 l 18} {y1 vhv}}
        {xcy12 cap_cmim {w 14.1 l 14.1} {y1 y2}}
        {xr rhigh {w 0.5 l 13.5 m 1 nx 1 bar 0 guard 0} {}}}}
}

# rhigh units of xr, left to right, with the net at each end (top, bottom) or the
# unit it is chained to at that end
set units {
    {out 1} {g3n 0} {g3n 3} {4 2} {3 vdd3}
    {out 6} {g3p 5} {g3p 8} {9 7} {8 vdd3}
}

# tracks of each channel, bottom up, with their widths; a node that is held weakly
# while a neighbour switches sits next to a rail or a quiet track
set channels {
    {vss 5.0 x1 2.0 x2 2.0 out 3.5 gn 0.3 gp 0.3 g3n 0.3 g3p 0.3 y1 0.3 vdd3 2.0}
    {vhv 5.0 y1 2.0 y2 2.0 out 3.5 x1 0.3 gn 0.3 gp 0.3 g3n 0.3 g3p 0.3 vdd3 2.0}
    {vss 1.0 in 0.3 mn1_off 0.3 pcmd 0.3 sm 0.3 inb 0.3 gn 0.3 pm 0.3 vdd3 1.0 mn1_on 0.3}
    {vss 1.0 nm 0.3 d3 0.3 in 0.3 ind 0.3 d1 0.3 ncmd 0.3 d2 0.3 vdd3 1.0}
    {g3p 0.3 g3n 0.3 x1 0.3 vss 1.0 out 1.0 vdd3 1.0}
    {y1 0.3 y2 0.3 g3n 0.3 g3p 0.3 vhv 1.0 out 1.0 vdd3 1.0}
}
set rails {out vss vhv vdd3}

# rails with topmetal2 straps, where the stacks draw their edge current; elsewhere a
# rail is a plain metal4 track tied to its topmetal1 rail at the left edge
set heavy {0 {vss out vdd3} 1 {vhv out vdd3}}

# channel whose strap each rail is labelled on, next to its largest current
set feed {out 0 vss 0 vhv 1 vdd3 1}
set ports {in pcmd ncmd gn gp out vhv vdd3 vss}

# cells

proc cell_box {name} {
    load $name
    select top cell
    set bbox [box values]
    load kistack_driver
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

# extent of an item above and below its centre, tabs included
proc extent {item} {
    global cells
    lassign $item names generator parameters
    lassign [lindex [dict get $cells [lindex $names 0]] 1] x1 y1 x2 y2
    set up $y2
    set down [expr {-$y1}]
    if {$generator eq "cap_cmim"} {set up [expr {$y2 + 2.4}]}
    if {[llength $names] == 2} {set down [expr {$down + ($y2 - $y1) + 0.7}]}
    set width [expr {$x2 - $x1}]
    if {$generator eq "rhigh"} {set width [expr {$width + ([llength $::units] - 1) * 1.25}]}
    return [list $up $down $width]
}

# placement and pins

set pins {}
proc pin {channel net x y {width 0.2}} {
    global pins
    dict lappend pins $channel [list $net $x $y $width]
}

proc mos {names generator parameters nets x y} {
    global cells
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
        pin $::channel $net $xk $top $wide
    }
    set first [expr {$y - ($copy - 1) * $pitch}]
    vline metal3 $xg [expr {$first + $w / 2.0 + 0.22}] $yg
    pin $::channel $gate $xg $yg
    vline metal3 $xr [expr {$first + $w / 2.0 + 0.59}] $yr
    pin $::channel $bulk $xr $yr
}

proc cap {name parameters nets x y} {
    global cells
    lassign $nets top bottom
    set a [expr {[dict get $parameters w] / 2.0}]
    getcell [lindex [dict get $cells $name] 0] child 0 0 parent ${x}um ${y}um
    identify $name

    # bottom plate tab on metal5, top plate tab on topmetal1
    set xb [expr {$x - $a + 0.7}]
    rect metal5 [expr {$xb - 0.4}] [expr {$y + $a + 0.5}] [expr {$xb + 0.4}] [expr {$y + $a + 1.6}]
    via 4 $xb [expr {$y + $a + 1.3}] v v
    via 3 $xb [expr {$y + $a + 1.3}] v v
    rect metal4 [expr {$xb - 0.2}] [expr {$y + $a + 1.1}] [expr {$xb + 0.2}] [expr {$y + $a + 1.5}]
    pin $::channel $bottom $xb [expr {$y + $a + 1.3}]
    set xt [expr {$x + $a - 1.0}]
    rect metal6 [expr {$xt - 0.82}] [expr {$y + $a - 0.6}] [expr {$xt + 0.82}] [expr {$y + $a + 2.85}]
    rect via5 [expr {$xt - 0.31}] [expr {$y + $a + 1.79}] [expr {$xt + 0.31}] [expr {$y + $a + 2.41}]
    via 4 $xt [expr {$y + $a + 2.1}] v v
    via 3 $xt [expr {$y + $a + 2.1}] v v
    rect metal4 [expr {$xt - 0.2}] [expr {$y + $a + 1.9}] [expr {$xt + 0.2}] [expr {$y + $a + 2.3}]
    pin $::channel $top $xt [expr {$y + $a + 2.1}]
}

proc resistors {name x y} {
    global cells units
    set count [llength $units]
    set x0 [expr {$x - ($count - 1) / 2.0 * 1.25}]
    set top [expr {$y + 6.99}]
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x0 + $i * 1.25}]
        getcell [lindex [dict get $cells $name] 0] child 0 0 parent ${xi}um ${y}um
        identify ${name}$i
        foreach end [lindex $units $i] yend [list $top [expr {$y - 6.99}]] {
            rect metal2 [expr {$xi - 0.18}] [expr {$yend - 0.22}] [expr {$xi + 0.18}] [expr {$yend + 0.22}]
            if {[string is integer $end]} {
                if {$end > $i} {
                    set xj [expr {$x0 + $end * 1.25}]
                    rect metal1 [expr {$xi - 0.23}] [expr {$yend - 0.145}] [expr {$xj + 0.23}] [expr {$yend + 0.145}]
                }
            } else {
                via 2 $xi $yend h v
                vline metal3 $xi $yend $top
                pin $::channel $end $xi $top
            }
        }
    }
}

set y 0.0
set channel 0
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
            rhigh {resistors $names $x $ycell}
            default {mos $names $generator $parameters $nets $x $ycell}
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
    if {$channel == 1} {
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

set rail_x {out -4.0 vss -9.5 vhv -13.7 vdd3 -17.9}
set rail_width {out 5.0 vss 2.0 vhv 2.0 vdd3 2.0}
# tracks, spines and rails of the channels, and the tie ring around the stacks
source layout/rows.tcl
puts "kistack_driver: [box values]"
# Capacitance extraction leaves out MP3's own n-wells on Y2, so the netlist that is
# signed off gets them as an estimate: 2 x 251 um2 with 80 um of edge each, which the
# kit's n-well junction values put at 111 fF at 0 V, 52 fF at 2 V and 34 fF at 7 V.
extract path build/gds
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
cd build/gds
ext2spice -o kistack_driver_extracted.spice kistack_driver
cd ../..
set file [open build/gds/kistack_driver_extracted.spice r]
set netlist [read $file]
close $file
set file [open build/gds/kistack_driver_extracted.spice w]
puts -nonewline $file [string map [list "\n.ends" "\ncwell_y2 y2 vss 45f\n.ends"] $netlist]
close $file

# after the extraction, which a GDS written first leaves without its rhigh units
gds write build/gds/kistack_driver.gds

quit -noprompt
