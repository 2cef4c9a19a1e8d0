# Pump core layout

# Start from an empty run folder, so that no cell of an earlier run is read back
set out [file join [pwd] build layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag]

# Wire widths
# BL, BR, PHL, PHR, VOUT, VDD and VSS carry 20 mA peaks at 1 mA load. Their wires keep that peak within
# the kit's RMS current density at 90 C, which the sky130_fd_sc_hd technology LEF gives as 6.1 mA/um
# on met1 and met2 and 14.9 mA/um on met3 and met4. Their straps are therefore at least 3.3 um wide on
# met2, and their drops, spines and tracks 1.6 um on met3 and met4.
set power {BL BR VOUT PHL PHR VDD VSS}
set wide 1.6
set narrow 0.5
set space 0.5

# Latch-up margin
# Every well and tap stays 5 um inside the boundary, so that the booster's deep n-well ring may be drawn
# right at the boundary. The distance is set by nwell.7, 4.5 um from an n-well to a deep n-well on
# another net. The grounded p+ rings need less and keep the same margin.
set margin 5.0

# Rings
# Each ring's diffusion keeps 1 um from the devices it holds.
set clearance 1.0
set ring_width 0.6

# Mirror of the left half
set mirror_nets {BL BR BR BL BLX BRX BRX BLX PHL PHR PHR PHL DL DR DR DL MAINF MAINBF MAINBF MAINF}
set mirror_names {ml mr dl dr cl cr}

# Table helpers
set rows {}
proc row {name face well} {
    global rows row current section
    lappend rows $name
    set current $name
    set section centre
    array set row [list $name,face $face $name,well $well $name,mirrored {} $name,centre {}]
}
proc mirrored {} {set ::section mirrored}
proc centre {} {set ::section centre}
proc new_well {} {lappend ::row($::current,centre) |}
proc mos {name gen w l nf d g s} {
    lappend ::row($::current,$::section) $name
    set ::dev($name) [list mos sky130_fd_pr__$gen [list w [expr {double($w)/$nf}] l $l nf $nf] [list d $d g $g s $s]]
}
# Right-hand device with its own total width
# It keeps the fingers and length of its left-hand device, and so its contact columns and the
# mirrored wiring.
proc twin {name w} {
    set rname [string map $::mirror_names $name]
    lassign $::dev($name) kind gen params
    dict set params w [expr {double($w) / [dict get $params nf]}]
    set ::dev($rname) [list $kind $gen $params {}]
    set ::twin_of($rname) $name
}
proc mim {name w l top bottom} {
    lappend ::row($::current,$::section) $name
    set ::dev($name) [list mim sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [list top $top bottom $bottom]]
}

# Devices of ip/pump_core.spice, rows from top to bottom
# Sizes are the schematic's, and mos takes the total width and the number of fingers. In the middle
# of a row, new_well closes the current well and ring and opens another, as thick-oxide devices among
# thin ones need.
row vbulk down VBULK
mirrored
mos ml2  pfet_g5v0d10v5 100 0.5 10  VOUT  BR    BL
mos ml4  pfet_g5v0d10v5 10  0.5 2   BLX   BSC   BL
mos ml3  pfet_g5v0d10v5 10  0.5 2   VBULK BR    BLX
mim clx  7 7 BLX VBULK
centre
mos sbp1 pfet_g5v0d10v5 0.5 1   1   BSCB  BSBL  VBULK
mos sbp2 pfet_g5v0d10v5 0.5 1   1   BSBL  BSCB  VBULK
mos sbp3 pfet_g5v0d10v5 2   0.5 1   BSC   BSCB  VBULK
mos shp3 pfet_g5v0d10v5 2   0.5 1   HOLDH HOLDB VBULK
mos shp2 pfet_g5v0d10v5 0.5 1   1   HSHL  HOLDB VBULK
mos shp1 pfet_g5v0d10v5 0.5 1   1   HOLDB HSHL  VBULK

row native up {}
mirrored
mos ml1  nfet_05v0_nvt  12  0.9 4   VDD   BR    BL
mos mlr  nfet_05v0_nvt  4   0.9 1   VDD   HOLDH BL
centre
mim sbc1 3.2 3.2 BSCB VSS
mim sbc2 3.2 3.2 BSBL VSS
mos sbn1 nfet_g5v0d10v5 2   0.5 1   BSCB  BLOCK VSS
mos sbn2 nfet_g5v0d10v5 2   0.5 1   BSBL  BSBI  VSS
mos sbn3 nfet_g5v0d10v5 1   0.5 1   BSC   BSCB  VSS
mos mt   nfet_05v0_nvt  40  0.9 4   VDD   VDD   VBULK
mos mh   nfet_05v0_nvt  20  0.9 2   VDD   HOLDH VOUT
mos shn3 nfet_g5v0d10v5 1   0.5 1   HOLDH HOLDB VSS
mos shn2 nfet_g5v0d10v5 2   0.5 1   HSHL  HSHI  VSS
mos shn1 nfet_g5v0d10v5 2   0.5 1   HOLDB HOLD  VSS
mim shc2 3.2 3.2 HSHL VSS
mim shc1 3.2 3.2 HOLDB VSS

row logic down {}
mirrored
mos dl1n nfet_01v8      6   0.15 1  DL    MAINF VSS
twin dl1n 3
mos dl2n nfet_01v8      24  0.15 3  PHL   DL    VSS
centre
new_well
mim sbc3 3.2 3.2 BSBI VSS
mos sbin nfet_g5v0d10v5 2   0.5  1  BSBI  BLOCK VSS
mos da1n nfet_g5v0d10v5 3   0.5  1  DA    AUXF  VSS
mos da2n nfet_g5v0d10v5 12  0.5  3  PHA   DA    VSS
mos db1n nfet_g5v0d10v5 3   0.5  1  DB    AUXBF VSS
mos db2n nfet_g5v0d10v5 12  0.5  3  PHAB  DB    VSS
mos dd1n nfet_g5v0d10v5 3   0.5  1  DD    AUXDF VSS
mos dd2n nfet_g5v0d10v5 12  0.5  3  PHD   DD    VSS
mos shin nfet_g5v0d10v5 2   0.5  1  HSHI  HOLD  VSS
mim shc3 5 2 HSHI VSS
new_well

row drivers up VDD
mirrored
mos dl1p pfet_01v8      18  0.15 2  DL    MAINF VDD
twin dl1p 4
mos dl2p pfet_01v8      72  0.15 9  PHL   DL    VDD
centre
new_well
mos sbip pfet_g5v0d10v5 4   0.5  1  BSBI  BLOCK VDD
mos da1p pfet_g5v0d10v5 9   0.5  2  DA    AUXF  VDD
mos da2p pfet_g5v0d10v5 36  0.5  6  PHA   DA    VDD
mos db1p pfet_g5v0d10v5 9   0.5  2  DB    AUXBF VDD
mos db2p pfet_g5v0d10v5 36  0.5  6  PHAB  DB    VDD
mos dd1p pfet_g5v0d10v5 9   0.5  2  DD    AUXDF VDD
mos dd2p pfet_g5v0d10v5 36  0.5  6  PHD   DD    VDD
mos ship pfet_g5v0d10v5 4   0.5  1  HSHI  HOLD  VDD
new_well

# Port order of the schematic
set ports {VDD VSS VOUT VBULK BL BR PHL PHR PHA PHAB PHD MAINF MAINBF AUXF AUXBF AUXDF BLOCK HOLD}

# Geometry helpers
proc on_grid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [on_grid $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc thick {gen} {regexp {g5v0d10v5|05v0_nvt} $gen}

# Read contact shapes of a generated cell
proc mag_rects {cell layers} {
    set f [open $cell.mag]
    set layer ""
    set found {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $found
}
proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r layer a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Generate a device cell once for each parameter set
proc generate {gen params} {
    global cells
    set key "$gen $params"
    if {[info exists cells($key)]} {return $cells($key)}
    set params [magic::gencell_defaults $gen sky130 $params]
    set params [sky130::${gen}_check $params]
    set cell [magic::gencell_makecell sky130::$gen {*}$params]

    # Magic names a generated cell by a short hash of its parameters, and two parameter sets can
    # share a name, the second then drawn over the first. Stop rather than draw a wrong device.
    if {[info exists ::cell_key($cell)]} {error "pump_core: $key and $::cell_key($cell) share the cell $cell"}
    set ::cell_key($cell) $key
    writeall force $cell
    load $cell
    select top cell
    set cells($key) [list $cell [lmap v [box values] {expr {$v * 0.005}}]]
    load pump_core
    return $cells($key)
}

# Measure the contact columns and gate rows of a transistor
proc mos_shape {cell} {
    set columns {}
    foreach r [lsort -real -index 1 [mag_rects $cell {ndiffc pdiffc mvndiffc mvpdiffc}]] {
        lassign $r layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {[llength $columns] && abs([lindex $columns end 0] - $x) < 0.01} {
            lassign [lindex $columns end] cx cy1 cy2
            lset columns end [list $cx [expr {min($cy1, $y1)}] [expr {max($cy2, $y2)}]]
        } else {
            lappend columns [list $x $y1 $y2]
        }
    }
    set gates {}
    foreach r [lsort -real -index 2 [mag_rects $cell polycont]] {
        lassign $r layer x1 y1 x2 y2
        set i [lsearch -real -index 0 $gates $y1]
        if {$i < 0} {
            lappend gates [list $y1 $y2 $x1 $x2]
        } else {
            lassign [lindex $gates $i] gy1 gy2 gx1 gx2
            lset gates $i [list $gy1 $gy2 [expr {min($gx1, $x1)}] [expr {max($gx2, $x2)}]]
        }
    }
    list $columns $gates
}

# Generate and measure every device
puts "pump_core: generating devices"
load pump_core -silent
foreach name [array names dev] {
    lassign $dev($name) kind gen params nets
    if {$kind eq "mos"} {lappend params topc 1 botc 0 guard 0}
    lassign [generate $gen $params] cell bbox
    set geo($name,cell) $cell
    set geo($name,bbox) $bbox
    if {$kind eq "mos"} {
        lassign [mos_shape $cell] geo($name,columns) geo($name,gates)
    } else {
        set geo($name,plate) [bounds [mag_rects $cell metal3]]
        set geo($name,contact) [bounds [mag_rects $cell mimcapcontact]]
    }
}

# Width of a drop from a device terminal
proc drop_width {name net} {
    if {[info exists ::twin_of($name)]} {set name $::twin_of($name)}
    lassign $::dev($name) kind gen params
    if {$kind eq "mos" && $net in $::power && [dict get $params w] * [dict get $params nf] >= 16} {
        return $::wide
    }
    return $::narrow
}

# Column of the gate stack, left of the first contact column
proc gate_x {name} {
    if {[lindex $::dev($name) 0] ne "mos"} {return {}}
    expr {[lindex $::geo($name,columns) 0 0] - 0.68}
}

# Slot of a device in cell units, with its gate stack on the left
# A mirrored device has the same slot flipped, since every generated device is symmetric about its origin.
proc slot {name} {
    global dev geo narrow space
    lassign $geo($name,bbox) x1 y1 x2 y2
    lassign $dev($name) kind gen params nets
    if {$kind eq "mim"} {return [list [expr {$x1 - 0.8}] [expr {$x2 + 0.8}]]}
    set columns $geo($name,columns)
    set gate [gate_x $name]
    set room [expr {$gate + 0.3}]
    foreach t {d s} {
        set room [expr {$room + max(2 * $::lane, [drop_width $name [dict get $nets $t]] + $space)}]
    }
    list [expr {min($x1, $gate - 0.25)}] [expr {max($x2, [lindex $columns end 0] + 0.13, $room)}]
}

# Drop lanes
# Narrow drops of the row above a channel use the even lanes and those of the row below the odd ones,
# so that they never meet. Wide drops find their own room.
set lane 0.95
proc lane_near {x parity dir} {
    set k [expr {$dir > 0 ? int(ceil($x / $::lane - 1e-6)) : int(floor($x / $::lane + 1e-6))}]
    if {(($k % 2) + 2) % 2 != $parity} {incr k $dir}
    expr {$k * $::lane}
}

# Place rows across x
# The left half is listed from the edge inwards and placed from the middle outwards, and the right half
# is its mirror. Each gate stack sits on a lane of its row.
set gap 1.0

# A new well keeps 2.5 um between n-wells, more than the 2 um from a thick-oxide well to a thin one (nwell.8)
set split_gap 7.5
foreach r $rows {
    set parity [expr {$row($r,face) eq "down" ? 0 : 1}]
    set cursor 0.0
    set row($r,devices) {}
    set segments {}
    set breaks {}
    foreach name $row($r,centre) {
        if {$name eq "|"} {
            lappend breaks $cursor [expr {$cursor + $split_gap - $gap}]
            set cursor [expr {$cursor + $split_gap}]
            continue
        }
        lassign [slot $name] s1 s2
        set x [expr {$cursor - $s1}]
        set g [gate_x $name]
        if {$g ne ""} {set x [expr {[lane_near [expr {$x + $g}] $parity 1] - $g}]}
        lappend row($r,devices) $name
        set place($name) [list $x 1]
        set cursor [expr {$x + $s2 + $gap}]
    }

    # Centre the middle group by whole lane pairs
    set shift [expr {round(-($cursor - $gap) / 2.0 / (2 * $lane)) * 2 * $lane}]
    foreach name $row($r,devices) {lset place($name) 0 [expr {[lindex $place($name) 0] + $shift}]}
    set breaks [lmap b $breaks {expr {$b + $shift}}]
    set width [expr {2 * max(-$shift, $cursor - $gap + $shift)}]
    set cursor [expr {-$width / 2.0 - $gap}]
    foreach name [lreverse $row($r,mirrored)] {
        lassign [slot $name] s1 s2
        set x [expr {$cursor - $s2}]
        set g [gate_x $name]
        if {$g ne ""} {set x [expr {[lane_near [expr {$x + $g}] $parity -1] - $g}]}
        set place($name) [list $x 1]
        set cursor [expr {$x + $s1 - $gap}]
        set rname [string map $mirror_names $name]
        lassign $dev($name) kind gen params nets
        if {[info exists twin_of($rname)]} {
            set params [lindex $dev($rname) 2]
        } else {
            foreach key [array names geo $name,*] {set geo($rname,[lindex [split $key ,] 1]) $geo($key)}
        }
        set dev($rname) [list $kind $gen $params [dict map {t n} $nets {string map $mirror_nets $n}]]
        set place($rname) [list [expr {-$x}] -1]
        set row($r,devices) [concat [list $name $rname] $row($r,devices)]
    }
    set edge [expr {min($cursor + $gap, -$width / 2.0)}]
    set row($r,x) [list [expr {$edge - $gap}] [expr {-$edge + $gap}]]
    set row($r,segments) {}
    foreach {x1 x2} [concat [lindex $row($r,x) 0] $breaks [lindex $row($r,x) 1]] {
        lappend row($r,segments) [list $x1 $x2]
    }
}

# Nets of each row
proc row_nets {r} {
    set nets {}
    foreach name $::row($r,devices) {
        foreach {t n} [lindex $::dev($name) 3] {if {$n ni $nets} {lappend nets $n}}
    }
    if {$::row($r,well) ne ""} {lappend nets $::row($r,well)} else {lappend nets VSS}
    return [lsort -unique $nets]
}

# Pair rows into channels
# A row facing down and the row facing up below it share the channel between them.
set channels {}
for {set i 0} {$i < [llength $rows] - 1} {incr i} {
    set above [lindex $rows $i]
    set below [lindex $rows [expr {$i + 1}]]
    if {$row($above,face) eq "down" && $row($below,face) eq "up"} {
        lappend channels [list $above $below]
        set row($above,channel) [expr {[llength $channels] - 1}]
        set row($below,channel) [expr {[llength $channels] - 1}]
    }
}

# Nets that must cross between channels run on spines at the sides
proc track_width {net} {expr {$net in $::power ? $::wide : $::narrow}}
set spines {}
foreach c $channels {
    set channel_nets($c) [lsort -unique [concat [row_nets [lindex $c 0]] [row_nets [lindex $c 1]]]]
}
foreach n [lindex [array get channel_nets] 1] {
    set count 0
    foreach c $channels {if {$n in $channel_nets($c)} {incr count}}
    if {$count > 1} {lappend spines $n}
}

# Place spines at the sides
# VDD and VSS run on both sides, and a signal net on the side of its devices. Spines keep 2 um
# apart, because at the least spacing the BLOCK spine coupled 9 fF into BSBI over the core's height
# and kicked it beyond the rails.
set spine_space 2.0
set side_left 1e9
set side_right -1e9
foreach r $rows {
    lassign $row($r,x) x1 x2
    set side_left [expr {min($side_left, $x1 - $clearance - $ring_width - 1.0)}]
    set side_right [expr {max($side_right, $x2 + $clearance + $ring_width + 1.0)}]
}
set offset(left) 0.0
set offset(right) 0.0
foreach n $spines {
    set sum 0.0
    set count 0
    foreach r $rows {
        foreach name $row($r,devices) {
            if {$n in [dict values [lindex $dev($name) 3]]} {
                set sum [expr {$sum + [lindex $place($name) 0]}]
                incr count
            }
        }
    }
    set spine_x($n) {}
    foreach side [expr {$n in $power ? {left right} : ($sum / $count < 0 ? "left" : "right")}] {
        set w [track_width $n]
        if {$side eq "left"} {
            lappend spine_x($n) [expr {$side_left - $offset(left) - $w / 2}]
        } else {
            lappend spine_x($n) [expr {$side_right + $offset(right) + $w / 2}]
        }
        set offset($side) [expr {$offset($side) + $w + $spine_space}]
    }
}

# Order tracks
# Nets of the upper row only go on top and those of the lower row at the bottom, so that their drops
# never meet. Nets of both rows sit between, ordered so that where an upper device stands over a lower
# one, the upper device's nets lie above the lower one's as far as the overlaps allow.
proc span {name} {
    lassign [slot $name] s1 s2
    lassign $::place($name) x flip
    expr {$flip > 0 ? [list [expr {$x + $s1}] [expr {$x + $s2}]] : [list [expr {$x - $s2}] [expr {$x - $s1}]]}
}
foreach c $channels {
    lassign $c above below
    set upper [row_nets $above]
    set lower [concat [row_nets $below] $spines]
    set middle {}
    set order {}
    foreach n $channel_nets($c) {
        if {$n ni $lower} {lappend order $n}
        if {$n in $upper && $n in $lower} {lappend middle $n}
    }
    unset -nocomplain weight
    foreach a $row($above,devices) {
        lassign [span $a] a1 a2
        foreach b $row($below,devices) {
            lassign [span $b] b1 b2
            if {$a1 > $b2 + 0.5 || $b1 > $a2 + 0.5} continue
            foreach {t m} [lindex $dev($a) 3] {
                foreach {u n} [lindex $dev($b) 3] {
                    if {$m ne $n && $m in $middle && $n in $middle} {incr weight($m,$n)}
                }
            }
        }
    }
    while {[llength $middle]} {
        set best {}
        foreach n $middle {
            set cost 0
            foreach m $middle {
                if {[info exists weight($m,$n)]} {incr cost $weight($m,$n)}
            }
            if {$best eq "" || $cost < $best_cost} {set best $n; set best_cost $cost}
        }
        lappend order $best
        set middle [lsearch -all -inline -not -exact $middle $best]
    }
    foreach n $channel_nets($c) {
        if {$n ni $upper} {lappend order $n}
    }

    # Share a level between nets that do not overlap, keeping the three groups apart
    set levels {}
    set floor 0
    set group top
    foreach n $order {
        set now [expr {$n ni $lower ? "top" : ($n ni $upper ? "bottom" : "middle")}]
        if {$now ne $group} {
            set floor [llength $levels]
            set group $now
        }
        set x1 1e9
        set x2 -1e9
        foreach r $c {
            foreach name $row($r,devices) {
                if {$n in [dict values [lindex $dev($name) 3]]} {
                    lassign [span $name] a b
                    set x1 [expr {min($x1, $a)}]
                    set x2 [expr {max($x2, $b)}]
                }
            }
            if {$n eq [expr {$row($r,well) ne "" ? $row($r,well) : "VSS"}]} {
                lassign $row($r,x) a b
                set x1 [expr {min($x1, $a)}]
                set x2 [expr {max($x2, $b)}]
            }
        }
        if {$n in $spines} {
            foreach x $spine_x($n) {
                set x1 [expr {min($x1, $x - 1.0)}]
                set x2 [expr {max($x2, $x + 1.0)}]
            }
        }
        set found -1
        for {set i $floor} {$i < [llength $levels]} {incr i} {
            set free 1
            foreach interval [lindex $levels $i] {
                lassign $interval m a b
                if {$x1 < $b + 2.0 && $x2 > $a - 2.0} {set free 0}
            }
            if {$free} {set found $i; break}
        }
        if {$found < 0} {
            lappend levels {}
            set found [expr {[llength $levels] - 1}]
        }
        lset levels $found [concat [lindex $levels $found] [list [list $n $x1 $x2]]]
    }
    set tracks($c) $order
    set level_of($c) $levels
    set height $space
    foreach level $levels {
        set w 0.0
        foreach interval $level {set w [expr {max($w, [track_width [lindex $interval 0]])}]}
        set height [expr {$height + $w + $space}]
    }
    set channel_height($c) $height
}

# Row heights
# Devices narrower than 1.5 um carry their straps below the diffusion.
foreach r $rows {
    set top 0.0
    set below 0.3
    foreach name $row($r,devices) {
        lassign $geo($name,bbox) x1 y1 x2 y2
        set top [expr {max($top, $y2 - $y1)}]
        if {[lindex $dev($name) 0] eq "mos"} {
            lassign [lindex $geo($name,columns) 0] cx cy1 cy2
            if {$cy2 - $cy1 < 1.5} {set below 2.3}
        }
    }
    set row($r,inner) [list $below [expr {$top + 0.4}]]
}

# Stack rows and channels from the bottom
set y 0.0
foreach r [lreverse $rows] {
    lassign $row($r,inner) below above
    set ring [expr {$clearance + $ring_width}]
    set row($r,base) [expr {$y + $ring + $below}]
    set row($r,y) [list [expr {$y + $ring}] [expr {$y + $ring + $below + $above}]]
    set y [expr {$y + 2 * $ring + $below + $above}]
    if {$row($r,face) eq "up" && [info exists row($r,channel)]} {
        set c [lindex $channels $row($r,channel)]
        set channel_y($c) [list [expr {$y + 0.3}] [expr {$y + 0.3 + $channel_height($c)}]]
        set y [expr {$y + 0.6 + $channel_height($c)}]
    } else {
        set y [expr {$y + 2.0}]
    }
}

# Place device instances
puts "pump_core: placing [array size place] devices"
foreach r $rows {
    foreach name $row($r,devices) {
        lassign $place($name) x flip
        lassign $geo($name,bbox) x1 y1 x2 y2
        set origin_y [expr {$row($r,base) - $y1}]
        set place($name) [list $x $origin_y $flip]
        box values [um $x] [um $origin_y] [um $x] [um $origin_y]
        set orient [expr {$flip < 0 && [lindex $dev($name) 0] eq "mim" ? "h" : "0"}]
        getcell $geo($name,cell) $orient child 0 0 parent [um $x] [um $origin_y]
        identify $name
    }
}

# Via stacks
proc via1 {x1 y1 x2 y2} {rect via1 $x1 $y1 $x2 $y2}
proc gate_stack {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Draw the local wiring of a transistor and list its pins
# A pin is {net x_low x_high y_from y_strap_low y_strap_high width kind x_preferred}. Its drop leaves
# y_from towards the channel anywhere between x_low and x_high.
proc wire_mos {name dir} {
    global dev geo place pins
    lassign $place($name) ox oy flip
    lassign $dev($name) kind gen params nets
    set columns {}
    foreach c $geo($name,columns) {
        lassign $c x y1 y2
        lappend columns [list [expr {$ox + $x}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
    }
    set first [lindex $columns 0 0]
    set last [lindex $columns end 0]
    lassign [lindex $columns 0] cx cy1 cy2
    if {$flip > 0} {
        set gate [expr {$first - 0.68}]
        set strap_x [list [expr {$first - 0.13}] [expr {max($last + 0.13, $ox + [lindex [slot $name] 1])}]]
    } else {
        set gate [expr {$last + 0.68}]
        set strap_x [list [expr {min($first - 0.13, $ox - [lindex [slot $name] 1])}] [expr {$last + 0.13}]]
    }

    # Straps over the diffusion, or below it for narrow devices
    set mid [expr {($cy1 + $cy2) / 2}]
    if {$cy2 - $cy1 >= 1.5} {
        set strap(d) [list [expr {$mid + 0.2}] [expr {$cy2 - 0.1}]]
        set strap(s) [list [expr {$cy1 + 0.1}] [expr {$mid - 0.2}]]
    } else {
        set strap(d) [list [expr {$cy1 - 0.06 - 0.45 - 0.5}] [expr {$cy1 - 0.06 - 0.45}]]
        set strap(s) [list [expr {$cy1 - 0.06 - 1.4 - 0.5}] [expr {$cy1 - 0.06 - 1.4}]]
    }
    set i 0
    foreach c $columns {
        lassign $c x y1 y2
        set t [expr {$i % 2 ? "s" : "d"}]
        lassign $strap($t) s1 s2
        rect m1 [expr {$x - 0.13}] [expr {min($s1, $y1)}] [expr {$x + 0.13}] [expr {max($s2, $y2)}]
        via1 [expr {$x - 0.13}] [expr {$s1 + 0.05}] [expr {$x + 0.13}] [expr {$s2 - 0.05}]
        incr i
    }
    lassign $strap_x x1 x2
    set prefer(d) [expr {$flip > 0 ? $x2 : $x1}]
    set prefer(s) [expr {$flip > 0 ? $x1 : $x2}]
    foreach t {d s} {
        lassign $strap($t) s1 s2
        rect m2 $x1 $s1 $x2 $s2
        set net [dict get $nets $t]
        set from [expr {$dir eq "down" ? $s2 : $s1}]
        set range [expr {$flip > 0 ? [list [expr {max($x1, $gate + 0.7)}] $x2] : [list $x1 [expr {min($x2, $gate - 0.7)}]]}]
        lappend pins [list $net {*}$range $from $s1 $s2 [drop_width $name $net] strap $prefer($t)]
    }

    # Gate bars from the gate stack's lane across every finger
    set far {}
    set stacks {}
    set reach {}
    foreach g $geo($name,gates) {
        lassign $g y1 y2 x1 x2
        set y1 [expr {$oy + $y1 - 0.03}]
        set y2 [expr {$oy + $y2 + 0.03}]
        set end [expr {$ox + ($flip > 0 ? $x2 + 0.06 : $x1 - 0.06)}]
        set reach [expr {$reach eq "" ? $end : ($flip > 0 ? min($reach, $end) : max($reach, $end))}]
        rect m1 [expr {$gate - $flip * 0.25}] $y1 $end $y2
        set y [expr {$y1 + $y2 > 2 * $mid ? $y1 + 0.2 : $y2 - 0.2}]
        lappend stacks $y
        if {$far eq "" || ($dir eq "down" ? $y > $far : $y < $far)} {set far $y}
    }
    set from [expr {$dir eq "down" ? $far + 0.25 : $far - 0.25}]
    set range [lsort -real [list [expr {$gate - $flip * 0.25}] $reach]]
    lappend pins [list [dict get $nets g] {*}$range $from $stacks {} $::narrow gate $gate]
}

# List the pins of a capacitor
# The bottom plate drops on its own metal 3. The top plate rises on metal 4 until it is clear of the
# bottom plate by the 1.34 um of capm.11, and drops from there once its column is chosen.
proc wire_mim {name dir} {
    global dev geo place pins narrow
    lassign $place($name) ox oy flip
    lassign $dev($name) kind gen params nets
    lassign $geo($name,plate) px1 py1 px2 py2
    lassign $geo($name,contact) cx1 cy1 cx2 cy2
    if {$flip < 0} {
        lassign [list [expr {-$px2}] [expr {-$px1}] [expr {-$cx2}] [expr {-$cx1}]] px1 px2 cx1 cx2
    }
    set sign [expr {$dir eq "down" ? -1 : 1}]
    set edge [expr {$oy + ($dir eq "down" ? $py1 : $py2)}]
    set via [expr {$edge + $sign * 1.65}]
    lappend pins [list [dict get $nets top] [expr {$ox + $cx1}] [expr {$ox + $cx2}] \
        [expr {$via - $sign * 0.25}] [expr {$oy + ($cy1 + $cy2) / 2}] $via $narrow top \
        [expr {$ox + ($flip > 0 ? $cx1 : $cx2)}]]
    lappend pins [list [dict get $nets bottom] [expr {$ox + $px1}] [expr {$ox + $px2}] \
        [expr {$edge - $sign * 0.2}] {} {} $narrow bottom [expr {$ox + ($flip > 0 ? $px2 : $px1)}]]
}

# Draw a tap ring around a box, with li, mcon and metal 1 all round
proc ring {x1 y1 x2 y2 tap contact} {
    set w $::ring_width
    set h [expr {$w / 2}]
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        set horizontal [expr {$c - $a > $d - $b}]
        if {$horizontal} {
            set b [expr {$b + $h}]; set d $b
            set a [expr {$a + $h}]; set c [expr {$c - $h}]
        } else {
            set a [expr {$a + $h}]; set c $a
            set b [expr {$b + $h}]; set d [expr {$d - $h}]
        }
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

# Draw device wiring
puts "pump_core: wiring devices"
foreach r $rows {
    set pins {}
    set owners {}
    foreach name $row($r,devices) {
        set before [llength $pins]
        if {[lindex $dev($name) 0] eq "mos"} {
            wire_mos $name $row($r,face)
        } else {
            wire_mim $name $row($r,face)
        }
        lappend owners $name [expr {[llength $pins] - $before}]
    }
    set row($r,pins) {}
    foreach {name count} $owners {
        for {set k 0} {$k < $count} {incr k} {
            lappend row($r,pins) [list $name $k [lindex $pins [llength $row($r,pins)]]]
        }
    }
}

# Draw wells and rings
# The g5v0d10v5 pFETs share one n-well on VBULK and the 1.8 V pFETs one on VDD, each with an n+ ring.
# The nFET rows sit in grounded p+ rings.
puts "pump_core: drawing wells and rings"
set extent {}
foreach r $rows {
    lassign $row($r,y) ry1 ry2
    set y1 [expr {$ry1 - $clearance - $ring_width}]
    set y2 [expr {$ry2 + $clearance + $ring_width}]
    foreach segment $row($r,segments) {
        lassign $segment sx1 sx2
        set x1 [expr {$sx1 - $clearance - $ring_width}]
        set x2 [expr {$sx2 + $clearance + $ring_width}]
        set mv 0
        foreach name $row($r,devices) {
            set x [lindex $place($name) 0]
            if {$x > $sx1 && $x < $sx2 && [thick [lindex $dev($name) 1]]} {set mv 1}
        }
        if {$row($r,well) ne ""} {
            set tap [expr {$mv ? "mvnsd" : "nsd"}]
            set net $row($r,well)
            rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
            lappend extent [list [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]]
        } else {
            set tap [expr {$mv ? "mvpsd" : "psd"}]
            set net VSS
            lappend extent [list $x1 $y1 $x2 $y2]
        }
        ring $x1 $y1 $x2 $y2 $tap [string map {sd sc} $tap]

        # Pin on the side that faces the channel
        set y [expr {$row($r,face) eq "down" ? $y1 + $ring_width / 2 : $y2 - $ring_width / 2}]
        lappend row($r,pins) [list {} 0 [list $net [expr {$x1 + 2.0}] [expr {$x2 - 2.0}] $y \
            [expr {$y - 0.25}] [expr {$y + 0.25}] $narrow ring]]
    }
}

# Metal 3 occupied by drops and spines
set used {}
proc clash {net x1 y1 x2 y2} {
    foreach u $::used {
        lassign $u n a b c d
        if {$n eq $net} continue
        if {$x1 < $c + 0.449 && $x2 > $a - 0.449 && $y1 < $d + 0.449 && $y2 > $b - 0.449} {return 1}
    }
    return 0
}

# Track positions
foreach c $channels {
    lassign $channel_y($c) cy1 cy2
    set y [expr {$cy2 - $space}]
    foreach level $level_of($c) {
        set w 0.0
        foreach interval $level {set w [expr {max($w, [track_width [lindex $interval 0]])}]}
        foreach interval $level {
            set n [lindex $interval 0]
            set track_y($c,$n) [expr {$y - $w / 2}]
            set track_x($c,$n) {}
        }
        set y [expr {$y - $w - $space}]
    }
}

# Draw spines
puts "pump_core: spines for [join $spines {, }]"
foreach n $spines {
    set w [track_width $n]
    foreach x $spine_x($n) {
        set ys {}
        foreach c $channels {
            if {[info exists track_y($c,$n)]} {
                lappend ys $track_y($c,$n)
                lappend track_x($c,$n) [list $x $w]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $w / 2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $w / 2}]
        rect m3 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
        lappend used [list $n [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2]
        foreach y $ys {
            rect via3 [expr {$x - $w / 2 + 0.05}] [expr {$y - $w / 2 + 0.05}] [expr {$x + $w / 2 - 0.05}] [expr {$y + $w / 2 - 0.05}]
        }
    }
}

# Reserve the capacitor plates
# Other metal 3 keeps 1.34 um from a bottom plate (capm.11), so each plate is reserved with a margin.
foreach r $rows {
    foreach name $row($r,devices) {
        if {[lindex $dev($name) 0] eq "mim"} {
            lassign $place($name) ox oy flip
            lassign $geo($name,plate) x1 y1 x2 y2
            if {$flip < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
            lappend used [list [dict get [lindex $dev($name) 3] bottom] [expr {$ox + $x1 - 0.9}] [expr {$oy + $y1 - 0.9}] \
                [expr {$ox + $x2 + 0.9}] [expr {$oy + $y2 + 0.9}]]
        }
    }
}

# Drop a pin to its track
proc drop_pin {c dir pin x} {
    global track_y track_x used
    lassign $pin net lo hi from s1 s2 w kind
    set tw [track_width $net]
    set ty $track_y($c,$net)
    set end [expr {$dir eq "down" ? $ty - $tw / 2 : $ty + $tw / 2}]
    set x1 [expr {$x - $w / 2}]
    if {$kind eq "top"} {
        set sign [expr {$dir eq "down" ? -1 : 1}]
        rect m4 [expr {$x - 0.25}] $s1 [expr {$x + 0.25}] [expr {$s2 + $sign * 0.25}]
        rect via3 [expr {$x - 0.2}] [expr {$s2 - 0.2}] [expr {$x + 0.2}] [expr {$s2 + 0.2}]
        set s1 {}
    }
    if {$kind eq "gate"} {
        foreach y $s1 {gate_stack $x $y}
        set s1 {}
    }
    if {$kind eq "ring"} {
        rect m1 [expr {$x - 0.25}] $s1 [expr {$x + 0.25}] $s2
        rect via1 [expr {$x - 0.13}] [expr {$s1 + 0.07}] [expr {$x + 0.13}] [expr {$s2 - 0.07}]
        rect m2 [expr {$x - 0.25}] $s1 [expr {$x + 0.25}] $s2
    }
    set x2 [expr {$x + $w / 2}]
    rect m3 $x1 $from $x2 $end
    lappend used [list $net $x1 [expr {min($from, $end)}] $x2 [expr {max($from, $end)}]]
    if {$s1 ne ""} {rect via2 [expr {$x1 + 0.05}] [expr {$s1 + 0.05}] [expr {$x2 - 0.05}] [expr {$s2 - 0.05}]}
    rect via3 [expr {$x1 + 0.05}] [expr {$ty - $tw / 2 + 0.05}] [expr {$x2 - 0.05}] [expr {$ty + $tw / 2 - 0.05}]
    lappend track_x($c,$net) [list $x $w]
}

# Choose a free column for a pin
# A drain drops nearest the far end of its strap and a source nearest the gate, leaving the gate's own
# lane free, so that all three fit.
proc place_drop {c dir pin} {
    global track_y
    lassign $pin net lo hi from s1 s2 w kind preferred
    set tw [track_width $net]
    set ty $track_y($c,$net)
    set end [expr {$dir eq "down" ? $ty - $tw / 2 : $ty + $tw / 2}]
    set y1 [expr {min($from, $end)}]
    set y2 [expr {max($from, $end)}]
    set lo [expr {$lo + $w / 2}]
    set hi [expr {$hi - $w / 2}]
    set middle [expr {$preferred ne "" ? $preferred : ($lo + $hi) / 2}]
    set candidates {}
    if {$w > $::narrow} {
        for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.05}]} {
            lappend candidates [list [on_grid $x] [expr {abs($x - $middle)}]]
        }
    } else {
        set parity [expr {$dir eq "down" ? 0 : 1}]
        for {set x [lane_near $lo $parity 1]} {$x <= $hi + 1e-6} {set x [expr {$x + 2 * $::lane}]} {
            lappend candidates [list [on_grid $x] [expr {abs($x - $middle)}]]
        }
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {![clash $net [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2]} {return $x}
    }
    error "pump_core: no room for a drop of $net between $lo and $hi"
}

# Drop every pin
# Wide drops go first, then narrow drops on their lanes, then the rings. The right half takes the
# mirrored columns of the left, so that BL and BR get the same wiring.
puts "pump_core: dropping pins to [llength $channels] channels"
proc pass_of {name pin} {
    if {$name eq ""} {return ring}
    expr {[lindex $pin 6] > $::narrow ? "wide" : "narrow"}
}
proc side_of {r name} {
    if {$name in $::row($r,mirrored)} {return left}
    if {$name ne "" && [lindex $::place($name) 2] < 0} {return right}
    return centre
}
foreach c $channels {
    foreach pass {wide narrow ring} {
        foreach side {left right centre} {
            foreach r $c {
                set dir $row($r,face)
                foreach entry $row($r,pins) {
                    lassign $entry name k pin
                    if {[pass_of $name $pin] ne $pass || [side_of $r $name] ne $side} continue
                    if {$side eq "right"} {
                        set x [expr {-$mirror_of([string map {mr ml dr dl cr cl} $name],$k)}]
                    } else {
                        set x [place_drop $c $dir $pin]
                        set mirror_of($name,$k) $x
                    }
                    drop_pin $c $dir $pin $x
                }
            }
        }
    }
}

# Draw tracks and label the ports
puts "pump_core: drawing tracks"
set labelled {}
foreach c $channels {
    foreach n $tracks($c) {
        set w [track_width $n]
        set y $track_y($c,$n)
        set xs [lmap t $track_x($c,$n) {lindex $t 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $w / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $w / 2}]
        rect m4 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
        if {$n in $ports && $n ni $labelled} {

            # Label the port on bare metal 4, clear of the vias, lengthening the track if need be
            for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.05}]} {
                set clear 1
                foreach t $track_x($c,$n) {
                    if {abs($x - [lindex $t 0]) < [lindex $t 1] / 2 + 0.25} {set clear 0}
                }
                if {$clear} break
            }
            if {!$clear} {
                rect m4 $x2 [expr {$y - $w / 2}] [expr {$x2 + 0.7}] [expr {$y + $w / 2}]
                set x [expr {$x2 + 0.4}]
            }
            box values [um $x] [um $y] [um $x] [um $y]
            label $n c metal4
            port make [expr {[lsearch $ports $n] + 1}]
            lappend labelled $n
        }
    }
}
foreach n $ports {
    if {$n ni $labelled} {error "pump_core: port $n has no track"}
}

# Boundary
select top cell
set bbox [lmap v [box values] {expr {$v * 0.005}}]
lassign [bounds [lmap e $extent {concat x $e}]] wx1 wy1 wx2 wy2
set bx1 [on_grid [expr {min($wx1 - $margin, [lindex $bbox 0] - 0.5)}]]
set by1 [on_grid [expr {min($wy1 - $margin, [lindex $bbox 1] - 0.5)}]]
set bx2 [on_grid [expr {max($wx2 + $margin, [lindex $bbox 2] + 0.5)}]]
set by2 [on_grid [expr {max($wy2 + $margin, [lindex $bbox 3] + 0.5)}]]
property FIXED_BBOX "[expr {round($bx1 * 200)}] [expr {round($by1 * 200)}] [expr {round($bx2 * 200)}] [expr {round($by2 * 200)}]"
puts [format "pump_core: %.1f x %.1f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]

# Save
save pump_core
puts "pump_core: written to $out"
quit -noprompt
