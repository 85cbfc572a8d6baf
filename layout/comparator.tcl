# Comparator slice (circuits/comparator.sp) from the kit's device generators.
# Run from the folder that receives the GDS:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc comparator.tcl

# Devices sit in rows with their guard rings shared. Sources and drains drop on metal1
# to metal2 tracks below their row, gates rise to tracks above it, and metal3 trunks
# at both sides join the tracks of one net.

# trim bank as in circuits/latch.sp: node, line, units
set trim_bank {
    dp trimb0 1   dn trim0 1
    dp trimb1 2   dn trim1 2
    dp trimb2 4   dn trim2 4
    dp trimb3 8   dn trim3 8
    dp trim4 16   dn trimb4 16
    dn calb 1     dn vss 1
    dp vdd 2
}
set trim_unit {sky130_fd_pr__nfet_01v8 0.84 0.15}
set trim_per_row 17

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set phvt sky130_fd_pr__pfet_01v8_hvt

proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# input pair, common-centroid ABBA ABBA, a dummy finger at each end with every terminal on tail
# Two fingers of one side share a drain. A is xinp (gate inp, drain outn).
set pair_cols {tail}
set pair_gates {tail}
foreach side {A B B A A B B A} {
    lappend pair_cols tail [expr {$side eq "A" ? "outn" : "outp"}]
    set gate [expr {$side eq "A" ? "inp" : "inn"}]
    lappend pair_gates $gate $gate
}
lappend pair_cols tail tail
lappend pair_gates tail

# rows from the bottom: type w l nf {columns, left to right} {gates}
set rows [list \
    [list \
        [list $nlvt 8 0.15 1 {vin inp} {selb}] \
        [list $nlvt 8 0.15 1 {inp tap} {sel}] \
        [list $nlvt 8 0.15 1 {tap inn} {vdd}]] \
    [list \
        [list $pfet 2 0.15 1 {vin inp} {sel}] \
        [list $pfet 2 0.15 1 {inp tap} {selb}] \
        [list $pfet 2 0.15 1 {tap inn} {vss}]] \
    [list \
        [list $pfet 4.5 0.5 5 [alternate vdd tail 6] [alternate vbp vbp 5]] \
        [list $plvt 4 0.5 18 $pair_cols $pair_gates] \
        [list $pfet 4.5 0.5 5 [alternate tail vdd 6] [alternate vbp vbp 5]]] \
    [list \
        [list $nfet 1 0.5 1 {outn vss} {outn}] \
        [list res 0.69 21 1 {vss} {outn}] \
        [list res 0.69 21 1 {vss} {outp}] \
        [list $nfet 1 0.5 1 {vss outp} {outp}]] \
    [list \
        [list $nfet 0.42 0.15 1 {dout vss} {qb}] \
        [list $nfet 0.42 0.15 1 {vss dout} {ln}] \
        [list $nfet 0.7 0.15 1 {ln vss} {clkb}] \
        [list $nfet 2 0.15 1 {ln vss} {lp}] \
        [list $nfet 0.7 0.15 1 {dn vss} {clkb}] \
        [list $nfet 1 0.15 1 {clkb vss} {clk}] \
        [list $nfet 0.7 0.15 1 {vss dp} {clkb}] \
        [list $nfet 2 0.15 1 {vss lp} {ln}] \
        [list $nfet 0.7 0.15 1 {vss lp} {clkb}] \
        [list $nfet 0.42 0.15 1 {qb vss} {lp}] \
        [list $nfet 0.42 0.15 1 {vss qb} {dout}]] \
]
set trim_row {}
set inverter_row {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend trim_row [list $nfet 0.42 0.15 1 [list trim$bit vss] {iso}]
    lappend trim_row [list $nfet 3 0.15 1 [list trimb$bit vss] [list trim$bit]]
    lappend inverter_row [list $pfet 2 0.15 1 [list trimb$bit vdd] [list trim$bit]]
}
lappend trim_row [list $nfet 0.42 0.15 1 {calb vss} {cal}]
lappend inverter_row [list $pfet 2 0.15 1 {clkb vdd} {clk}]
lappend inverter_row [list $pfet 0.84 0.15 1 {calb vdd} {cal}]
lappend rows $trim_row
lappend rows [list \
    [list $phvt 2 1 1 {vdd vdd} {dn}] \
    [list $plvt 2 0.35 1 {clkb clkb} {outp}] \
    [list $pfet 0.84 0.15 1 {dout sd} {qb}] \
    [list $pfet 0.84 0.15 1 {sd vdd} {ln}] \
    [list $pfet 2 0.15 1 {ln dn} {lp}] \
    [list $plvt 6 0.35 1 {dn head} {outp}] \
    [list $phvt 10 0.15 1 {head vdd} {clkb}] \
    [list $plvt 6 0.35 1 {head dp} {outn}] \
    [list $pfet 2 0.15 1 {dp lp} {ln}] \
    [list $pfet 0.84 0.15 1 {vdd sb} {lp}] \
    [list $pfet 0.84 0.15 1 {sb qb} {dout}] \
    [list $plvt 2 0.35 1 {clkb clkb} {outn}] \
    [list $phvt 2 1 1 {vdd vdd} {dp}]]
lappend rows $inverter_row

# trim units, one dn unit then one dp unit
set units(dn) {}
set units(dp) {}
foreach {node line count} $trim_bank {
    for {set i 0} {$i < $count} {incr i} { lappend units($node) $line }
}
set sequence {}
for {set i 0} {$i < max([llength $units(dn)], [llength $units(dp)])} {incr i} {
    foreach node {dn dp} {
        if {$i < [llength $units($node)]} {
            lappend sequence [list $node [lindex $units($node) $i]]
        }
    }
}
lassign $trim_unit unit_type unit_w unit_l
for {set start 0} {$start < [llength $sequence]} {incr start $trim_per_row} {
    set row {}
    foreach unit [lrange $sequence $start [expr {$start + $trim_per_row - 1}]] {
        lassign $unit node line
        lappend row [list $unit_type $unit_w $unit_l 1 [list $line $line] [list $node]]
    }
    lappend rows $row
}

# trunks from the core outwards; vdd and vss run on both sides
set trunks(left)  {dn ln outp inp vin sel clk iso trim0 trim1 trim2 trim3 trim4 cal vss vdd}
set trunks(right) {dp lp outn inn tail tap selb clkb dout qb vbp trimb0 trimb1 trimb2 trimb3 trimb4 calb vss vdd}
set ports {vin tap sel selb clk trim4 trim3 trim2 trim1 trim0 cal iso vbp dout vdd vss}

# drawing helpers, in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

set made [dict create]
proc device {type args} {
    global made
    set key [list $type {*}$args]
    if {![dict exists $made $key]} {
        set params [dict merge [sky130::${type}_defaults] $args]
        dict set made $key [magic::gencell_makecell sky130::$type {*}$params]
    }
    return [dict get $made $key]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ring outer half-width and half-height, and finger pitch
proc footprint {spec} {
    lassign $spec type w l nf
    if {$type eq "res"} {
        return {0.995 13.23 0}
    }
    set pitch [expr {$l + 0.29}]
    set shift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    return [list [expr {$nf * $pitch / 2 + 0.655}] [expr {$w / 2.0 + $shift + 0.56}] $pitch]
}

drc off
load slice
set track_pitch 0.5
set clearance 0.4
set trunk_pitch 0.7
set trunk_offset 0.8
set axis 0.0

# rows across the axis, neighbours sharing a ring side
set channels {}
set stubs_up {}
set row_heights {}
set row_bottoms {}
foreach row $rows {
    set width 0.0
    set height 0.0
    foreach spec $row {
        lassign [footprint $spec] half_x half_y
        set width [expr {$width + 2 * $half_x - 0.17}]
        set height [expr {max($height, 2 * $half_y)}]
    }
    set down {}
    set x [expr {$axis - ($width + 0.17) / 2}]
    foreach spec $row {
        lassign $spec type w l nf columns gates
        lassign [footprint $spec] half_x half_y pitch
        set cx [expr {$x + $half_x}]
        set x [expr {$x + 2 * $half_x - 0.17}]
        lappend down [list $cx $half_y $w $l $nf $type $columns $gates]
    }
    lappend channels [list $stubs_up $down]
    set stubs_up $down
    lappend row_heights $height
}
lappend channels [list $stubs_up {}]

# Channel by channel, bottom up: tracks for the gates of the row below, then for the sources,
# drains and bulk of the row above, which is placed once its channel is known.
set tracks [dict create]
set extent [dict create]
set y 0.0
set level 0
foreach channel $channels {
    lassign $channel below above
    set y [expr {$y + $clearance}]
    set stubs {}
    foreach {list direction} [list $below up $above down] {
        foreach placed $list {
            lassign $placed cx half_y w l nf type columns gates
            if {$direction eq "up"} {
                set base [lindex $row_bottoms end]
                set cy [expr {$base + $half_y}]
                if {$type eq "res"} {
                    lappend stubs [list $cx [expr {$cy + 11.5}] [lindex $gates 0] up]
                } else {
                    set pitch [expr {$l + 0.29}]
                    for {set j 0} {$j < $nf} {incr j} {
                        lappend stubs [list [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}] \
                            [expr {$cy + $w / 2.0 + 0.13}] [lindex $gates $j] up]
                    }
                }
            } else {
                lappend stubs [list $cx $half_y $w $l $nf $type $columns down]
            }
        }
    }
    set up_nets {}
    set down_nets {}
    foreach stub $stubs {
        if {[lindex $stub end] eq "up"} {
            if {[lindex $stub 2] ni $up_nets} { lappend up_nets [lindex $stub 2] }
        } else {
            lassign $stub cx half_y w l nf type columns
            set bulk [expr {[string match *pfet* $type] ? "vdd" : "vss"}]
            foreach net [concat $columns $bulk] {
                if {$net ni $down_nets} { lappend down_nets $net }
            }
        }
    }
    foreach net $up_nets {
        dict lappend tracks $net [list $y up $level]
        set track_y(up,$level,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    foreach net $down_nets {
        dict lappend tracks $net [list $y down $level]
        set track_y(down,$level,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y - $track_pitch + $clearance}]

    # stubs, then the row above
    foreach stub $stubs {
        if {[lindex $stub end] eq "up"} {
            lassign $stub sx sy net
            set ty $track_y(up,$level,$net)
            rect metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$ty + 0.16}]
            via via1 $sx $ty 0.13 0.16
            dict lappend extent up,$level,$net $sx
        }
    }
    if {$level < [llength $rows]} {
        lappend row_bottoms $y
        foreach stub $stubs {
            if {[lindex $stub end] ne "down"} continue
            lassign $stub cx half_y w l nf type columns
            set cy [expr {$y + $half_y}]
            set bulk [expr {[string match *pfet* $type] ? "vdd" : "vss"}]
            if {$type eq "res"} {
                place [device sky130_fd_pr__res_high_po_0p69 w $w l $l viagl 100] $cx $cy
                set drops [list [list $cx [expr {$cy - 11.5}] [lindex $columns 0]] \
                               [list [expr {$cx - 0.91}] $cy $bulk]]
            } else {
                place [device $type w $w l $l nf $nf botc 0 viagl 100] $cx $cy
                set pitch [expr {$l + 0.29}]
                set drops [list [list [expr {$cx - $nf * $pitch / 2 - 0.57}] $cy $bulk]]
                for {set i 0} {$i <= $nf} {incr i} {
                    lappend drops [list [expr {$cx + ($i - $nf / 2.0) * $pitch}] \
                        [expr {$cy - $w / 2.0}] [lindex $columns $i]]
                }
            }
            foreach drop $drops {
                lassign $drop sx sy net
                set ty $track_y(down,$level,$net)
                rect metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$ty - 0.16}]
                via via1 $sx $ty 0.13 0.16
                dict lappend extent down,$level,$net $sx
            }
        }
        set y [expr {$y + [lindex $row_heights $level]}]
    }
    incr level
}

# core extent
set core_left 1e9
set core_right -1e9
dict for {key xs} $extent {
    set core_left [expr {min($core_left, [tcl::mathfunc::min {*}$xs])}]
    set core_right [expr {max($core_right, [tcl::mathfunc::max {*}$xs])}]
}

# trunk positions
set trunk_x [dict create]
foreach side {left right} sign {-1 1} edge [list $core_left $core_right] {
    set k 0
    foreach net $trunks($side) {
        dict lappend trunk_x $net [expr {$edge + $sign * ($trunk_offset + $k * $trunk_pitch)}]
        incr k
    }
}
dict for {net list} $tracks {
    if {![dict exists $trunk_x $net] && ([llength $list] > 1 || $net in $ports)} {
        error "net $net needs a trunk"
    }
}

# tracks and trunks
foreach side {left right} index {0 1} {
    foreach net $trunks($side) {
        set x [lindex [dict get $trunk_x $net] [expr {[llength [dict get $trunk_x $net]] > 1 ? $index : 0}]]
        set ys {}
        if {[dict exists $tracks $net]} {
            foreach track [dict get $tracks $net] {
                lassign $track ty group level
                lappend ys $ty
                via via2 $x $ty 0.2 0.2
            }
        }
        set bottom [tcl::mathfunc::min {*}$ys]
        set top [expr {max([tcl::mathfunc::max {*}$ys], $bottom + 0.8)}]
        set trunk_end($net,$side) [list $bottom $top $x]
        rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    }
}
dict for {net list} $tracks {
    foreach track $list {
        lassign $track ty group level
        set xs [dict get $extent $group,$level,$net]
        if {[dict exists $trunk_x $net]} { lappend xs {*}[dict get $trunk_x $net] }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.16}]
    }
}

# Flatten before the ports go on: the guard rings of neighbours overlap, and their
# contacts only merge into one clean array once they are in one cell.
flatten comparator
load comparator

# ports on the trunks, in the order of the subcircuit
set index 1
foreach net $ports {
    set side [expr {$net in $trunks(left) ? "left" : "right"}]
    lassign $trunk_end($net,$side) bottom top x
    box [um [expr {$x - 0.2}]] [um [expr {$top - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$top + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
set bbox [box values]
puts "comparator: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"

gds write comparator.gds
quit -noprompt
