# Comparator slice (circuits/comparator.sp) from the kit's device generators.
# Run from the folder that receives the GDS:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc comparator.tcl

# Devices sit in rows with their guard rings shared. Sources and drains drop on metal1
# to metal2 tracks below their row, gates rise to tracks above it, and metal3 trunks at
# the sides, or over the core for the clocks, dout and qb, join the tracks of one net.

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
set trim_rows 4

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
        [list $pfet 4.75 0.5 4 [alternate vdd tail 5] [alternate vbp vbp 4]] \
        [list $plvt 4 0.5 18 $pair_cols $pair_gates] \
        [list $pfet 4.75 0.5 4 [alternate tail vdd 5] [alternate vbp vbp 4]]] \
    [list \
        [list $nfet 1 0.5 1 {outp vss} {outp}] \
        [list res 0.69 25 1 {vss} {outp}] \
        [list res 0.69 25 1 {vss} {outn}] \
        [list $nfet 1 0.5 1 {vss outn} {outn}]] \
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

# Trim units: dn units on the left half of each row and their dp twins mirrored on the right,
# so the dn and dp gate tracks of a row share one height and never run side by side.
set units(dn) {}
set units(dp) {}
foreach {node line count} $trim_bank {
    for {set i 0} {$i < $count} {incr i} { lappend units($node) $line }
}
if {[llength $units(dn)] != [llength $units(dp)]} {
    error "trim bank needs as many units on dn as on dp"
}
lassign $trim_unit unit_type unit_w unit_l
set per_node [llength $units(dn)]
set start 0
for {set r 0} {$r < $trim_rows} {incr r} {
    set count [expr {$per_node / $trim_rows + ($r < $per_node % $trim_rows)}]
    set row {}
    foreach line [lreverse [lrange $units(dn) $start [expr {$start + $count - 1}]]] {
        lappend row [list $unit_type $unit_w $unit_l 1 [list $line $line] {dn}]
    }
    foreach line [lrange $units(dp) $start [expr {$start + $count - 1}]] {
        lappend row [list $unit_type $unit_w $unit_l 1 [list $line $line] {dp}]
    }
    lappend rows $row
    incr start $count
}

# Trunks from the core outwards, mirrored for the differential nets. A vss trunk shields the
# preamp outputs from the latch nodes, and a dash leaves a position empty, which keeps the
# long dn and dp trunks further from their neighbours.
set trunks(left)  {dn - ln vss outp inp vss vin sel iso trim0 trim1 trim2 trim3 trim4 cal vss vdd}
set trunks(right) {dp - lp vss outn inn vss tap selb tail vbp trimb0 trimb1 trimb2 trimb3 trimb4 calb vss vdd}

# Some nets join their tracks on metal3 over the core instead, at the offsets from the axis
# given here or, where none is given, midway between their outermost drains. Each clock has a
# trunk on either side of the axis, so the two halves of the core see it alike. A clock trunk
# at the side was crossed by the tracks of one twin only. dout and qb are far shorter this way.
set local_trunks {dout {} qb {} clkb {-0.35 0.35} clk {-1.05 1.05}}

# track classes for the channel order: mirror pairs (left net first), other nodes of the
# latch, and nets that switch every cycle
set pairs {outp outn preamp inp inn preamp dn dp latch ln lp latch}
set singles {head latch}
set switching {clk clkb dout qb sd sb}
set input_sides {{vin inp} {tap inn}}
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
        return [list 0.995 [expr {$l / 2.0 + 2.73}] 0]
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

# Track order in a channel. A slot is one track height and holds one net, a mirror pair whose
# two halves do not overlap, or a vss shield. Differential nets take the outer edge of their
# group, next to their own row, and the nets that switch every cycle meet in the middle.
proc net_kind {net} {
    global pairs singles switching
    if {$net in {vss vdd}} { return {supply {}} }
    foreach {left right group} $pairs {
        if {$net eq $left || $net eq $right} { return [list member $group] }
    }
    foreach {single group} $singles {
        if {$net eq $single} { return [list single $group] }
    }
    if {$net in $switching} { return {switching {}} }
    return {quiet {}}
}

proc is_pair {first second} {
    global pairs
    foreach {left right group} $pairs {
        if {($first eq $left && $second eq $right) || ($first eq $right && $second eq $left)} {
            return 1
        }
    }
    return 0
}

# The two sides of the input must not couple, since vin reaches the tap through any capacitance
# between them. vin and inp therefore never lie next to tap or inn, not even as twins.
proc input_side {nets} {
    global input_sides
    foreach side {0 1} {
        foreach net $nets {
            if {$net in [lindex $input_sides $side]} { return $side }
        }
    }
    return {}
}

# A differential net may only lie next to a supply, its own twin, or a symmetric slot of the
# same block. Anything else couples into one side only.
proc needs_shield {first second} {
    lassign $first kind_a group_a nets_a
    lassign $second kind_b group_b nets_b
    if {$kind_a in {supply shield} || $kind_b in {supply shield}} { return 0 }
    set side_a [input_side $nets_a]
    set side_b [input_side $nets_b]
    if {$side_a ne {} && $side_b ne {} && $side_a ne $side_b} { return 1 }
    set sensitive {shared member single}
    set a [expr {$kind_a in $sensitive}]
    set b [expr {$kind_b in $sensitive}]
    if {$a && $b} {
        if {$kind_a eq "member" && $kind_b eq "member" && [is_pair $nets_a $nets_b]} { return 0 }
        if {$kind_a in {shared single} && $kind_b in {shared single} && $group_a eq $group_b} { return 0 }
        return 1
    }
    if {$a || $b} { return 1 }
    if {("dout" in $nets_a && $nets_b in {clk clkb qb}) || ("dout" in $nets_b && $nets_a in {clk clkb qb})} {
        return 1
    }
    return 0
}

# slots of one group, from its outer edge inwards
proc order_slots {nets spans} {
    global pairs axis
    set members {}
    set shared_preamp {}
    set shared_latch {}
    set supply {}
    set quiet {}
    set switching {}
    set placed {}
    foreach {left right group} $pairs {
        if {$left ni $nets || $right ni $nets} continue
        lappend placed $left $right
        lassign [dict get $spans $left] left_low left_high
        lassign [dict get $spans $right] right_low right_high
        set reach [expr {max($left_high - $axis, $axis - $right_low)}]
        if {$reach < -0.35} {
            lappend shared_$group [list shared $group [list $left $right]]
        } else {
            lappend members [list member $group $left] [list member $group $right]
        }
    }
    foreach net $nets {
        if {$net in $placed} continue
        lassign [net_kind $net] kind group
        switch $kind {
            supply { lappend supply [list supply {} $net] }
            member { lappend members [list member $group $net] }
            single { lappend shared_latch [list single $group $net] }
            switching {
                if {$net eq "dout"} {
                    set switching [linsert $switching 0 [list switching {} $net]]
                } else {
                    lappend switching [list switching {} $net]
                }
            }
            default { lappend quiet [list quiet {} $net] }
        }
    }
    return [concat $members $shared_preamp $shared_latch $supply $quiet $switching]
}

# Channel by channel, bottom up: tracks for the gates of the row below, then for the sources,
# drains and bulk of the row above, which is placed once its channel is known.
set tracks [dict create]
set extent [dict create]
set y 0.0
set level 0
foreach channel $channels {
    lassign $channel below above
    set y [expr {$y + $clearance}]

    # gate stubs of the row below, drops of the row above (y from the device centre)
    set ups {}
    foreach placed $below {
        lassign $placed cx half_y w l nf type columns gates
        set cy [expr {[lindex $row_bottoms end] + $half_y}]
        if {$type eq "res"} {
            lappend ups [list $cx [expr {$cy + $l / 2.0 + 1.0}] [lindex $gates 0]]
        } else {
            set pitch [expr {$l + 0.29}]
            for {set j 0} {$j < $nf} {incr j} {
                lappend ups [list [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}] \
                    [expr {$cy + $w / 2.0 + 0.13}] [lindex $gates $j]]
            }
        }
    }
    set downs {}
    foreach placed $above {
        lassign $placed cx half_y w l nf type columns gates
        set bulk [expr {[string match *pfet* $type] ? "vdd" : "vss"}]
        if {$type eq "res"} {
            set drops [list [list $cx [expr {-$l / 2.0 - 1.0}] [lindex $columns 0]] [list [expr {$cx - 0.91}] 0 $bulk]]
        } else {
            set pitch [expr {$l + 0.29}]
            set drops [list [list [expr {$cx - $nf * $pitch / 2 - 0.57}] 0 $bulk]]
            for {set i 0} {$i <= $nf} {incr i} {
                lappend drops [list [expr {$cx + ($i - $nf / 2.0) * $pitch}] [expr {-$w / 2.0}] \
                    [lindex $columns $i]]
            }
        }
        lappend downs [list $placed $drops]
    }

    # nets of each group with the span of their stubs and trunk side
    set slots {}
    foreach group {up down} {
        set nets {}
        set spans [dict create]
        set points {}
        if {$group eq "up"} {
            foreach stub $ups { lappend points [list [lindex $stub 0] [lindex $stub 2]] }
        } else {
            foreach device $downs {
                foreach drop [lindex $device 1] { lappend points [list [lindex $drop 0] [lindex $drop 2]] }
            }
        }
        foreach point $points {
            lassign $point sx net
            if {$net ni $nets} {
                lappend nets $net
                set low $sx
                set high $sx
                if {$net in $trunks(left)} { set low -1e9 }
                if {$net in $trunks(right)} { set high 1e9 }
                dict set spans $net [list $low $high]
            }
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $sx)}] [expr {max($high, $sx)}]]
        }
        set ordered [order_slots $nets $spans]
        if {$group eq "down"} { set ordered [lreverse $ordered] }
        # a net that ends the gate group and starts the drain group keeps one track
        set first [lindex $ordered 0]
        set last [lindex $slots end]
        if {$group eq "down" && [llength [lindex $first 2]] == 1 && [lindex $first 2] eq [lindex $last 3]} {
            lset slots end 0 both
            set ordered [lrange $ordered 1 end]
        }
        foreach slot $ordered { lappend slots [linsert $slot 0 $group] }
    }

    # Heights, with a vss shield wherever two neighbours must not meet. A pair that does not
    # share a height also gets one between it and the row, as each twin needs the same neighbours.
    if {[lindex $slots end 1] eq "member"} { lappend slots {up shield {} {}} }
    set previous [expr {[lindex $slots 0 1] eq "member" ? {shield {} {}} : {}}]
    if {$previous ne {}} {
        dict lappend tracks vss [list $y shield $level]
        set y [expr {$y + $track_pitch}]
    }
    set spaced 0
    foreach slot $slots {
        set group [lindex $slot 0]
        set body [lrange $slot 1 end]
        set wide [expr {"dn" in [lindex $body 2] || "dp" in [lindex $body 2]}]
        if {$previous ne {} && ($wide || $spaced)} {
            set y [expr {$y + $track_pitch}]
        }
        if {$previous ne {} && [needs_shield $previous $body]} {
            dict lappend tracks vss [list $y shield $level]
            set y [expr {$y + $track_pitch}]
        }
        set spaced $wide
        if {[lindex $body 0] eq "shield"} {
            dict lappend tracks vss [list $y shield $level]
        }
        foreach net [lindex $body 2] {
            foreach part [expr {$group eq "both" ? {up down} : $group}] {
                dict lappend tracks $net [list $y $part $level]
                set track_y($part,$level,$net) $y
            }
        }
        set y [expr {$y + $track_pitch}]
        set previous $body
    }
    set y [expr {$y - $track_pitch + $clearance}]

    # stubs, then the row above
    foreach stub $ups {
        lassign $stub sx sy net
        set ty $track_y(up,$level,$net)
        rect metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$ty + 0.16}]
        via via1 $sx $ty 0.13 0.16
        dict lappend extent up,$level,$net $sx
    }
    if {$level < [llength $rows]} {
        lappend row_bottoms $y
        foreach device $downs {
            lassign $device placed drops
            lassign $placed cx half_y w l nf type columns
            set cy [expr {$y + $half_y}]
            if {$type eq "res"} {
                place [device sky130_fd_pr__res_high_po_0p69 w $w l $l viagl 100] $cx $cy
            } else {
                place [device $type w $w l $l nf $nf botc 0 viagl 100] $cx $cy
            }
            foreach drop $drops {
                lassign $drop sx dy net
                set ty $track_y(down,$level,$net)
                rect metal1 [expr {$sx - 0.115}] [expr {$cy + $dy}] [expr {$sx + 0.115}] [expr {$ty - 0.16}]
                via via1 $sx $ty 0.13 0.16
                dict lappend extent down,$level,$net $sx
            }
        }
        set y [expr {$y + [lindex $row_heights $level]}]
    }

    # Each twin's track reaches as far as the mirror image of the other's, so both carry the
    # same length of wire.
    foreach slot $slots {
        lassign $slot group kind class nets
        if {$kind ni {shared member}} continue
        foreach {left right pair_class} $pairs {
            if {[lindex $nets 0] eq $left} break
        }
        if {[lindex $nets 0] ne $left} continue
        foreach part [expr {$group eq "both" ? {up down} : $group}] {
            if {![dict exists $extent $part,$level,$left] || ![dict exists $extent $part,$level,$right]} continue
            set left_xs [dict get $extent $part,$level,$left]
            set right_xs [dict get $extent $part,$level,$right]
            dict lappend extent $part,$level,$left [expr {2 * $axis - [tcl::mathfunc::min {*}$right_xs]}]
            dict lappend extent $part,$level,$right [expr {2 * $axis - [tcl::mathfunc::max {*}$left_xs]}]
        }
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

# Trunk positions, the same distance out on both sides so that mirror pairs see the same lengths
set edge [expr {max($axis - $core_left, $core_right - $axis)}]
set trunk_x [dict create]
set trunk_list {}
foreach side {left right} sign {-1 1} {
    set k 0
    foreach net $trunks($side) {
        if {$net eq "-"} {
            incr k
            continue
        }
        set x [expr {$axis + $sign * ($edge + $trunk_offset + $k * $trunk_pitch)}]
        dict lappend trunk_x $net $x
        lappend trunk_list [list $net $side $x]
        incr k
    }
}
foreach {net offsets} $local_trunks {
    if {$offsets eq {}} {
        set xs {}
        dict for {key stubs} $extent {
            if {[string match down,*,$net $key]} { lappend xs {*}$stubs }
        }
        set offsets [expr {round(([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) * 100) / 200.0 - $axis}]
    }
    foreach offset $offsets {
        dict lappend trunk_x $net [expr {$axis + $offset}]
        lappend trunk_list [list $net local [expr {$axis + $offset}]]
    }
}
dict for {net list} $tracks {
    if {![dict exists $trunk_x $net] && ([llength $list] > 1 || $net in $ports)} {
        error "net $net needs a trunk"
    }
}

# tracks and trunks
foreach trunk $trunk_list {
    lassign $trunk net side x
    set ys {}
    foreach track [dict get $tracks $net] {
        set ty [lindex $track 0]
        lappend ys $ty
        via via2 $x $ty 0.2 0.2
    }
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [expr {max([tcl::mathfunc::max {*}$ys], $bottom + 0.8)}]
    set trunk_end($net,$side) [list $bottom $top $x]
    rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}
dict for {net list} $tracks {
    foreach track $list {
        lassign $track ty group channel
        set xs {}
        if {[dict exists $extent $group,$channel,$net]} { set xs [dict get $extent $group,$channel,$net] }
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
    set side [expr {[dict exists $local_trunks $net] ? "local" : $net in $trunks(left) ? "left" : "right"}]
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
