# CSA core layout: kit device generators in rows, one straight metal2 track per net

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] { file delete $stale }

load csa
units internal
snap internal
box values 0 0 0 0

# Units and painting

# internal units are 5 nm
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# via stacks centred on x, y
proc via1 {x y {m1 vertical}} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1 eq "vertical"} {
        paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        paint_box m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    paint_box m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint_box m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    paint_box m4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
}

# Generated cells

# Every generated cell is written out at once and read back, so that its
# terminals are found from its own geometry rather than from copies of the
# generator's rules.
proc generate {device args} {
    global generated
    if {[info exists generated([list $device {*}$args])]} {
        return $generated([list $device {*}$args])
    }
    set params [dict merge [sky130::${device}_defaults] $args]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    writeall force $cell
    set shapes [dict create]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer in {checkpaint ""}} continue
        dict lappend shapes $layer [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
    }
    close $file
    set generated([list $device {*}$args]) [list $cell $shapes]
    return [list $cell $shapes]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc all_rects {shapes} {
    set all {}
    dict for {layer rects} $shapes { lappend all {*}$rects }
    return $all
}

# Rows and tracks
#
# A row is filled from left to right. Each device leaves pins, the points
# where a metal3 strap (metal4 for a MIM top plate) starts and runs up to the
# net's track in the band above the row.

set row(x) 1
set row(y) 0
set row(top) 0
set row(pins) {}
set gap 2.4
set bands {}

proc row_start {y} {
    global row
    set row(x) 1
    set row(y) $y
    set row(top) $y
    set row(pins) {}
}

# place a generated cell with its lower left corner at the row cursor
proc put {generated} {
    global row gap
    lassign $generated cell shapes
    lassign [bounds [all_rects $shapes]] x1 y1 x2 y2
    set dx [expr {$row(x) - $x1}]
    set dy [expr {$row(y) - $y1}]
    box values [u $dx] [u $dy] [u $dx] [u $dy]
    getcell $cell child 0 0
    set row(x) [expr {$row(x) + $x2 - $x1 + $gap}]
    set row(top) [expr {max($row(top), $row(y) + $y2 - $y1)}]
    return [list $dx $dy $x1 $y1 $x2 $y2]
}

proc skip {width} {
    global row
    set row(x) [expr {$row(x) + $width}]
}

proc pin {net kind x y} {
    global row
    lappend row(pins) [list $net $kind $x $y]
}

# Tracks are ordered so that the amplifier's input side and its output side
# lie at opposite ends of every band, with quiet nets between them; their
# coupling adds to Cf. In the pair row ktail takes the lowest track, so that
# its straps cross no other track, and hold_feed runs between vss and vdd.
set rank {ktail -10 in 0 cf_low_plate 10 vss 20 hold_feed 25 hg 30 vdd 40 fb 80 out_load_plate 90 out 100}

proc rank {net} {
    global rank
    return [expr {[dict exists $rank $net] ? [dict get $rank $net] : 50}]
}

proc by_rank {a b} { return [expr {[rank $a] - [rank $b]}] }

# close the row: one track per net above it, straps from the pins
proc row_end {} {
    global row bands
    set nets {}
    foreach p $row(pins) {
        set net [lindex $p 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set nets [lsort -command by_rank $nets]
    set base [expr {$row(top) + 2.0}]
    set tracks [dict create]
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$base + 0.6 + 1.2 * $i}]
        incr i
    }
    set ends [dict create]
    foreach p $row(pins) {
        lassign $p net kind x y
        set ty [dict get $tracks $net]
        if {$kind eq "m1"} { via1 $x $y horizontal }
        if {$kind in {m1 m2}} { via2 $x $y }
        if {$kind eq "m4"} {
            paint_box m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$ty + 0.5}]
            via3 $x $ty
        } else {
            paint_box m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ty + 0.2}]
        }
        via2 $x $ty
        dict lappend ends $net $x
    }
    set band [dict create]
    dict for {net xs} $ends {
        set ty [dict get $tracks $net]
        set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {max([::tcl::mathfunc::max {*}$xs] + 0.5, $x1 + 1.0)}]
        paint_box m2 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
        dict set band $net [list $ty $x1]
    }
    lappend bands $band
    return [expr {$base + 1.2 * [llength $nets] + 2.0}]
}

# Join the tracks of a net in every band with a metal3 trunk left of the
# devices, and label the ports and any inner nets on their lowest track.
proc trunks {ports {inner {}}} {
    global bands
    set seen [dict create]
    foreach band $bands {
        dict for {net track} $band { dict lappend seen $net $track }
    }
    set column 0
    foreach net [lsort -command by_rank [dict keys $seen]] {
        set tracks [lsort -real -index 0 [dict get $seen $net]]
        lassign [lindex $tracks 0] y1 x1
        if {[llength $tracks] > 1} {
            set x [expr {-1.5 - 1.0 * $column}]
            incr column
            foreach track $tracks {
                lassign $track y start
                paint_box m2 $x [expr {$y - 0.25}] $start [expr {$y + 0.25}]
                via2 $x $y
            }
            paint_box m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [lindex $tracks end 0]
        }
        if {$net in $ports || $net in $inner} {
            box values [u $x1] [u [expr {$y1 - 0.25}]] [u [expr {$x1 + 0.5}]] [u [expr {$y1 + 0.25}]]
            label $net FreeSans 0.5 0 0 0 c m2
            if {$net in $ports} { port make }
        }
    }
    foreach net [concat $ports $inner] {
        if {![dict exists $seen $net]} { error "$net has no track" }
    }
}

# Devices

# A transistor: drains on a metal2 bar above the strip centres and sources on
# one below, gate pads tied on metal1 along the top, body from the top side of
# the generator's guard ring. A single finger takes its drain out to the left
# and its source to the right on metal1 instead.
#
# Where a via1 lands on a generator's licon and mcon, Magic's flattened copy
# (the one that is extracted) loses the contacts under it, so no via1 goes
# there. On fingers the diffusion contacts cover only the middle of the strip
# and the vias sit beyond them.
proc mos {device w l nf drain gate source body args} {
    set extra [expr {$nf > 1 ? {diffcov 30} : {}}]
    set generated [generate $device w $w l $l nf $nf topc 1 botc 0 viagt 100 {*}$extra {*}$args]
    lassign [put $generated] dx dy x1 y1 x2 y2
    set shapes [lindex $generated 1]
    set taps {}
    foreach type {nsubdiffcont psubdiffcont} {
        if {[dict exists $shapes $type]} { lappend taps {*}[dict get $shapes $type] }
    }
    set ring [lindex [lsort -real -index 3 $taps] end]
    set ring_y [expr {$dy + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    # strips come in pieces where the contacts change
    set pieces [dict create]
    set pads {}
    foreach r [dict get $shapes viali] {
        lassign $r a b c e
        if {abs($dy + ($b + $e) / 2.0 - $ring_y) < 0.05} continue
        if {[lsearch -exact [dict get $shapes polycont] $r] >= 0} {
            lappend pads $r
        } else {
            dict lappend pieces [expr {$a + $c}] $r
        }
    }
    set strips {}
    foreach key [lsort -real [dict keys $pieces]] {
        lappend strips [bounds [dict get $pieces $key]]
    }
    set pads [lsort -real -index 0 $pads]
    set cy [expr {$dy + ([lindex $strips 0 1] + [lindex $strips 0 3]) / 2.0}]
    set left [expr {$dx + $x1 - 0.7}]
    set right [expr {$dx + $x2 + 0.7}]
    set xs {}
    foreach r $strips { lappend xs [expr {$dx + ([lindex $r 0] + [lindex $r 2]) / 2.0}] }

    # drains and sources
    if {$nf == 1} {
        paint_box m1 $left [expr {$cy - 0.15}] [lindex $xs 0] [expr {$cy + 0.15}]
        paint_box m1 [lindex $xs 1] [expr {$cy - 0.15}] $right [expr {$cy + 0.15}]
        if {$drain ne ""} { pin $drain m1 $left $cy }
        if {$source ne ""} { pin $source m1 $right $cy }
    } else {
        set offset [expr {0.3 * $w}]
        set drains {}
        set sources {}
        set i 0
        foreach x $xs {
            if {$i % 2 == 0} {
                via1 $x [expr {$cy + $offset}]
                lappend drains $x
            } else {
                via1 $x [expr {$cy - $offset}]
                lappend sources $x
            }
            incr i
        }
        paint_box m2 $left [expr {$cy + $offset - 0.13}] [lindex $drains end] [expr {$cy + $offset + 0.13}]
        paint_box m2 [lindex $sources 0] [expr {$cy - $offset - 0.13}] $right [expr {$cy - $offset + 0.13}]
        pin $drain m2 $left [expr {$cy + $offset}]
        pin $source m2 $right [expr {$cy - $offset}]
    }

    # gate bar, its via between pads or beside a single one
    set pad_y1 [expr {$dy + [lindex $pads 0 1] - 0.03}]
    set pad_y2 [expr {$dy + [lindex $pads 0 3] + 0.03}]
    set pad_x1 [expr {$dx + [lindex $pads 0 0] - 0.06}]
    set pad_x2 [expr {$dx + [lindex $pads end 2] + 0.06}]
    if {$nf == 1} {
        set xg [expr {$pad_x1 - 0.35}]
    } else {
        set xg [expr {$dx + ([lindex $pads 0 2] + [lindex $pads 1 0]) / 2.0}]
    }
    paint_box m1 [expr {min($pad_x1, $xg - 0.2)}] $pad_y1 $pad_x2 $pad_y2
    pin $gate m1 $xg [expr {($pad_y1 + $pad_y2) / 2.0}]

    # body through a stub above the ring
    set xb [expr {$xg + 1.0}]
    set yb [expr {$ring_y + 0.7}]
    paint_box m1 [expr {$dx + [lindex $ring 0]}] [expr {$ring_y - 0.15}] [expr {$xb + 0.15}] [expr {$ring_y + 0.15}]
    paint_box m1 [expr {$xb - 0.15}] $ring_y [expr {$xb + 0.15}] $yb
    pin $body m1 $xb $yb
    return [list $left $right $cy]
}

# A series stack of single-finger transistors on one gate, drawn from its top
# device down and joined drain to source on metal1 beside each device. Only
# the two ends leave for tracks.
proc stack {device w l top gate bottom body count} {
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        set drain [expr {$i == 0 ? $top : ""}]
        set source [expr {$i == $count - 1 ? $bottom : ""}]
        lassign [mos $device $w $l 1 $drain $gate $source $body] left right cy
        if {$previous ne ""} {
            lassign $previous - previous_right
            paint_box m1 $previous_right [expr {$cy - 0.15}] $left [expr {$cy + 0.15}]
        }
        set previous [list $left $right]
    }
}

# A poly resistor of nx equal segments joined in series on metal1. The ends
# leave on metal1 stubs beyond the end contacts, clear of their mcons, and
# the body from the left side of the guard ring.
proc resistor {w l nx a b body} {
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set generated [generate $device w $w l $l nx $nx viagl 100]
    lassign [put $generated] dx dy
    set shapes [lindex $generated 1]
    set segments {}
    foreach {first second} [lsort -real -index 0 [dict get $shapes xpolycontact]] {
        set pair [lsort -real -index 1 [list $first $second]]
        lappend segments [lmap r $pair {list [expr {$dx + [lindex $r 0]}] [expr {$dy + [lindex $r 1]}] \
            [expr {$dx + [lindex $r 2]}] [expr {$dy + [lindex $r 3]}]}]
    }

    # links, alternately at the top and the bottom
    for {set i 0} {$i < $nx - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $segments $i $side] xa ya xc yc
        lassign [lindex $segments [expr {$i + 1}] $side] xb - xd
        set y [expr {($ya + $yc) / 2.0}]
        paint_box m1 [expr {($xa + $xc) / 2.0}] [expr {$y - 0.15}] [expr {($xb + $xd) / 2.0}] [expr {$y + 0.15}]
    }

    # ends: the first segment's bottom and the last one's free side
    set last_side [expr {($nx - 1) % 2 == 0 ? 1 : 0}]
    set ends [list [list $a [lindex $segments 0 0] 0] [list $b [lindex $segments end $last_side] $last_side]]
    set shift [expr {$nx == 1 ? 0.7 : 0}]
    foreach end $ends sign {-1 1} {
        lassign $end net rect side
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 + $sign * $shift}]
        set y [expr {$side ? $y2 + 0.3 : $y1 - 0.3}]
        paint_box m1 [expr {$x - 0.15}] [expr {($y1 + $y2) / 2.0}] [expr {$x + 0.15}] $y
        pin $net m1 $x $y
    }

    # body from the left side of the ring
    set ring [lindex [lsort -real -index 0 [dict get $shapes psubdiffcont]] 0]
    set ring_x [expr {$dx + ([lindex $ring 0] + [lindex $ring 2]) / 2.0}]
    set yb [expr {$dy + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    paint_box m1 [expr {$ring_x - 0.7}] [expr {$yb - 0.15}] $ring_x [expr {$yb + 0.15}]
    pin $body m1 [expr {$ring_x - 0.7}] $yb
}

# A MIM column of ny units with plates joined by the generator. The top plate
# leaves on metal4 from its contact, the bottom plate on metal3 at the right.
# A smaller top contact (coverage in percent) leaves less metal4 over the
# bottom plate, which Magic counts as coupling on top of the MIM itself.
proc mim {w l ny top bottom {coverage 100}} {
    set generated [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l ny $ny ccov $coverage]
    lassign [put $generated] dx dy
    set shapes [lindex $generated 1]
    set contact [lindex [lsort -real -index 3 [dict get $shapes mimcapcontact]] end]
    lassign [bounds [dict get $shapes mimcapcontact]] - - cx2
    lassign [bounds [dict get $shapes metal3]] - - mx2 my2
    pin $top m4 [expr {$dx + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}] \
        [expr {$dy + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    pin $bottom m3 [expr {$dx + ($cx2 + $mx2) / 2.0 - 0.3}] [expr {$dy + $my2 - 0.3}]
}

# Amplifier
#
# Rows from the bottom: the feedback and load MIMs with their switches, the
# NMOS side of the folded cascode, then the PMOS side with the input device.
# The switches sit beside their MIMs so that cf_low_plate, fb and
# out_load_plate stay in one short band.
proc amplifier {y} {
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8

    # 400 fF as four units of Cf, two on each side of it
    # Neighbouring switches face each other with the same net, so fb never
    # runs beside cf_low_plate, which sits on in at high gain.
    row_start $y
    mos $nmos 2 0.15 1 cf_low_plate lg fb vss
    mos $pmos 5 0.15 1 fb hg cf_low_plate vdd
    mos $pmos 1 0.15 1 cf_low_plate lg in vdd
    # Cf is drawn at 87 fF, since extraction finds about 8 fF of coupling beside it
    foreach plate {cf_low_plate cf_low_plate fb cf_low_plate cf_low_plate} {
        set side [expr {$plate eq "fb" ? 6.40 : 6.92}]
        mim $side $side 1 in $plate 20
    }
    skip 4
    foreach plate {out_load_plate out_load_plate vss out_load_plate out_load_plate} {
        if {$plate eq "vss"} {
            mim 18 18 1 out vss
        } else {
            mim 19.5 19.5 1 out $plate
        }
    }
    mos $pmos 1 0.15 1 out_load_plate lg out vdd
    mos $nmos 10 0.15 1 out_load_plate lg vss vss
    set y [row_end]

    row_start $y
    mos $nmos 10 4 30 fold sink_gate sink_foot vss
    resistor 2.85 7.5 1 sink_foot vss vss
    mos $nmos 6 1 4 out ncasc_gate fold vss
    resistor 2.85 16.3 1 vdd load_head vss
    mos $nmos 0.5 0.15 1 lg hg vss vss
    set y [row_end]

    row_start $y
    mos ${pmos}_lvt 10 1 60 fold in vdd vdd
    mos $pmos 10 1 24 load_drain load_gate load_head vdd
    mos $pmos 12 1 16 out pcasc_gate load_drain load_drain
    mos $pmos 20 0.5 1 in in out vdd
    mos $pmos 1 0.15 1 lg hg vdd vdd
    return [row_end]
}

# Discharge path
#
# Rows from the bottom: the feedback pair with everything else on its nets,
# the drain mirrors with the floor clamp, the keeper with the held mirror and
# the range flags, the logic, the freeze and re-arm kicks, then the stacks of
# long sinks and the MIMs of the hold capacitor and the timers.

# discharge sizes: w l, or a count
array set size {
    pair {0.5 4}
    pair_gap 4
    narrow {0.5 2}
    park {0.5 1}
    low_sense {0.5 1}
    drain_pair {4 1}
    drain {4 4}
    wide {8 4}
    long {1 4}
    limit {1 8}
    low_sink {1 2}
    rail_sense {1 3}
    weak {1 20}
    square {1 1}
    switch {1 0.5}
    logic {1 0.15}
    mirror {10 2}
    replicas 10
    refill_copies 4
    feed_copies 4
    keep_sources 10
    kick_sinks 4
    hg_sinks 8
    power_on_sinks 24
    freeze_sinks 16
    kick_cap {10 10}
    inner_cap {4 16}
    unit {30 30}
    hold_units 36
}

proc inverter {w l in out} {
    mos sky130_fd_pr__pfet_01v8 $w $l 1 $out $in vdd vdd
    mos sky130_fd_pr__nfet_01v8 $w $l 1 $out $in vss vss
}

# count copies with one other device in their middle, so both see one gradient
proc among {count centre copy} {
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $count / 2} { uplevel 1 $centre }
        uplevel 1 $copy
    }
}

# two-input gates, each with a capacitor on its inner node beside it
proc nand2 {w l a b out mid} {
    global size
    mos sky130_fd_pr__pfet_01v8 $w $l 1 $out $a vdd vdd
    mos sky130_fd_pr__pfet_01v8 $w $l 1 $out $b vdd vdd
    mos sky130_fd_pr__nfet_01v8 $w $l 1 $out $a $mid vss
    mos sky130_fd_pr__nfet_01v8 $w $l 1 $mid $b vss vss
    mim {*}$size(inner_cap) 1 $mid vss
}

proc nor2 {w l a b out pull} {
    global size
    mos sky130_fd_pr__pfet_01v8 $w $l 1 $pull $a vdd vdd
    mos sky130_fd_pr__pfet_01v8 $w $l 1 $out $b $pull vdd
    mos sky130_fd_pr__nfet_01v8 $w $l 1 $out $a vss vss
    mos sky130_fd_pr__nfet_01v8 $w $l 1 $out $b vss vss
    mim {*}$size(inner_cap) 1 $pull vdd
}

# a kick driver: a sharp rise, and a fall through three weak limiters
proc kick_driver {in out} {
    global size
    mos sky130_fd_pr__pfet_01v8 {*}$size(square) 1 $out $in vdd vdd
    stack sky130_fd_pr__nfet_01v8 {*}$size(weak) $out timer_ngate ${out}_foot vss 3
    mos sky130_fd_pr__nfet_01v8 {*}$size(logic) 1 ${out}_foot $in vss vss
    mos sky130_fd_pr__pfet_01v8 {*}$size(logic) 1 ${out}_foot $in vdd vdd
}

# a long series stack over several rows, from its top device down; the rows
# meet on trunks
proc stack_rows {y device w l top gate bottom body count rows inner} {
    set per_row [expr {($count + $rows - 1) / $rows}]
    for {set first 0} {$first < $count} {incr first $per_row} {
        set last [expr {min($first + $per_row, $count)}]
        row_start $y
        stack $device $w $l [expr {$first == 0 ? $top : "$inner$first"}] $gate \
            [expr {$last == $count ? $bottom : "$inner$last"}] $body [expr {$last - $first}]
        set y [row_end]
    }
    return $y
}

proc discharge {y} {
    global size
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set hvt ${pmos}_hvt
    set lvt ${nmos}_lvt

    # source fold, feedback pair, sub mirror and every other device on hold_feed
    # All of ktail, source_fold, sub_gate, hold_feed, out_shifted and vrefk stay
    # in this row, so each is one short track with no trunk. ktail carries a
    # fraction of a nA and its wiring and wells set a pole of the slow loop, so
    # the row has no dummies. hold_feed keeps clear of ktail, source_fold and
    # sub_gate, because their coupling made a false hit when a freeze ended.
    row_start $y
    mos $pmos {*}$size(narrow) 1 in source_gate vdd vdd
    mos $pmos {*}$size(narrow) 1 source_gate source_gate vdd vdd
    mos $nmos {*}$size(narrow) 1 source_gate source_fold vss vss
    mos $nmos {*}$size(narrow) 1 source_fold source_fold vss vss

    # pair units out, source, out, source, sub, source, out, source, out
    # Units are mirrored so that neighbours face each other with ktail where they
    # can, and a gap is left where a hold_feed side would face a source unit.
    foreach unit {{hold_feed ktail} {ktail source_fold} {ktail hold_feed} gap {source_fold ktail}
            {ktail sub_gate} {ktail source_fold} gap {hold_feed ktail} {source_fold ktail} {ktail hold_feed}} {
        if {$unit eq "gap"} {
            skip $size(pair_gap)
            continue
        }
        lassign $unit left right
        set gate [expr {"hold_feed" in $unit ? "out_shifted" : "vrefk"}]
        mos $hvt {*}$size(pair) 1 $left $gate $right ktail
    }

    # sub mirror with its diode in the middle, hold_feed on the side away from the gates
    foreach drain {hold_feed hold_feed sub_gate hold_feed hold_feed} {
        mos $nmos {*}$size(pair) 1 vss sub_gate $drain vss
    }
    mos $nmos {*}$size(pair) 1 vss sub_cut sub_gate vss

    # park, freeze gate and refill
    mos $nmos {*}$size(long) 1 vss timer_ngate park_foot vss
    mos $nmos {*}$size(park) 1 park_foot hold_cut hold_feed vss
    mos $nmos {*}$size(narrow) 1 hold_feed hold_cut_b hold vss
    mos $pmos {*}$size(narrow) 1 hold hold_cut hold_feed vdd
    mos $pmos {*}$size(long) 1 hold_feed refill_gate refill_top vdd
    mos $pmos {*}$size(limit) 1 refill_top timer_gate vdd vdd

    # hold drain pair
    mos $pmos {*}$size(long) 1 vdd timer_gate drain_top vdd
    mos $pmos {*}$size(switch) 1 drain_top window_b drain_common vdd
    mos $hvt {*}$size(drain_pair) 1 drain_common out_shifted drain_low drain_common
    mos $hvt {*}$size(drain_pair) 1 drain_high vrefk drain_common drain_common
    mos $nmos {*}$size(switch) 1 drain_common window_b vss vss
    set y [row_end]

    # drain mirrors, feed into in, floor clamp with the refill copies about it
    row_start $y
    mos $nmos {*}$size(long) 1 drain_low drain_low vss vss
    mos $nmos {*}$size(long) 1 drain_high drain_low vss vss
    mos $nmos {*}$size(long) 1 drain_high drain_high vss vss
    mos $nmos {*}$size(drain) 1 hold drain_high vss vss
    stack $nmos {*}$size(long) drain_feed drain_high vss vss $size(feed_copies)
    mos $pmos {*}$size(long) 1 drain_feed drain_feed vdd vdd
    mos $pmos {*}$size(long) 1 in drain_feed vdd vdd
    mos $pmos {*}$size(square) 1 floor_gate timer_gate vdd vdd
    mos $nmos {*}$size(long) 1 floor_gate floor_gate vss vss
    among $size(refill_copies) {mos $nmos {*}$size(wide) 1 in floor_gate out vss} \
        {mos $nmos {*}$size(wide) 1 refill_gate floor_gate out vss}
    mos $pmos {*}$size(long) 1 refill_gate refill_gate vdd vdd
    mos $pmos {*}$size(switch) 1 refill_gate window vdd vdd
    set y [row_end]

    # keeper amplifier, held mirror among its replicas, range flags
    row_start $y
    mos $pmos {*}$size(long) 1 keep_out hold keep_common vdd
    mos $pmos {*}$size(long) 1 keep_ngate keep_ref keep_common vdd
    mos $nmos {*}$size(long) 1 keep_ngate keep_ngate vss vss
    mos $nmos {*}$size(long) 1 keep_out keep_ngate vss vss
    mos $nmos {*}$size(long) 1 keep_out keep_out hold vss
    among $size(replicas) {mos $lvt {*}$size(mirror) 1 in hold hold_ground vss} \
        {mos $lvt {*}$size(mirror) 1 keep_ref keep_ref hold_base vss}
    mos $pmos {*}$size(rail_sense) 1 rail_flag vrefk_foot out out
    mos $nmos {*}$size(weak) 1 rail_flag nbias vss vss
    mos $nmos {*}$size(low_sense) 1 low_mirror in out vss
    mos $pmos {*}$size(square) 1 low_mirror low_mirror vdd vdd
    mos $pmos {*}$size(square) 1 low low_mirror vdd vdd
    mos $nmos {*}$size(low_sink) 1 low timer_ngate vss vss
    set y [row_end]

    # window, flags and the freeze split
    row_start $y
    inverter {*}$size(square) power_on_timer power_on_closed
    inverter {*}$size(square) hg_timer hg_closed
    mos $pmos {*}$size(logic) 1 window power_on_closed vdd vdd
    mos $pmos {*}$size(logic) 1 window_pull lg vdd vdd
    mos $pmos {*}$size(logic) 1 window hg_closed window_pull vdd
    mos $nmos {*}$size(logic) 1 window power_on_closed window_mid vss
    mos $nmos {*}$size(logic) 1 window_mid lg vss vss
    mos $nmos {*}$size(logic) 1 window_mid hg_closed vss vss
    mim {*}$size(inner_cap) 1 window_pull vdd
    mim {*}$size(inner_cap) 1 window_mid vss
    inverter {*}$size(logic) window window_b
    nor2 {*}$size(logic) rail_flag low railed_b railed_b_pull
    inverter {*}$size(logic) railed_b railed
    inverter {*}$size(logic) low low_b
    inverter {*}$size(logic) rail_flag high_b
    kick_driver high_b high
    kick_driver low_b low_buf
    nor2 {*}$size(logic) freeze_b low_b hold_cut hold_cut_pull
    inverter {*}$size(logic) hold_cut hold_cut_b
    nor2 {*}$size(logic) freeze_b high_b sub_cut sub_cut_pull
    set y [row_end]

    # set kicks, freeze timer set, expired chain, freeze gate and re-arm
    row_start $y
    mim {*}$size(kick_cap) 1 set_high high
    mim {*}$size(kick_cap) 1 set_low low_buf
    nor2 {*}$size(logic) set_high set_low set_b set_pull
    mos $pmos {*}$size(switch) 1 freeze_timer set_b vdd vdd
    inverter {*}$size(square) freeze_timer expired_a
    inverter {*}$size(logic) expired_a expired_c
    inverter {*}$size(logic) expired_c expired
    inverter {*}$size(logic) expired expired_b
    foreach gate {railed expired_b window_b} {
        mos $pmos {*}$size(logic) 1 freeze_b $gate vdd vdd
    }
    mos $nmos {*}$size(logic) 1 freeze_b railed freeze_mid0 vss
    mos $nmos {*}$size(logic) 1 freeze_mid0 expired_b freeze_mid1 vss
    mos $nmos {*}$size(logic) 1 freeze_mid1 window_b vss vss
    mim {*}$size(inner_cap) 1 freeze_mid0 vss
    mim {*}$size(inner_cap) 1 freeze_mid1 vss
    kick_driver expired_c rearm_drive
    mim {*}$size(kick_cap) 1 rearm_kick rearm_drive
    nand2 {*}$size(logic) railed rearm_kick rearm_b rearm_mid
    mos $pmos {*}$size(switch) 1 power_on_timer rearm_b vdd vdd
    set y [row_end]

    # kick sinks
    row_start $y
    foreach kick {set_high set_low rearm_kick} {
        stack $nmos {*}$size(weak) $kick timer_ngate vss vss $size(kick_sinks)
    }
    set y [row_end]

    # timer bias and the hg timer
    row_start $y
    mos $nmos {*}$size(weak) 1 timer_gate nbias vss vss
    mos $pmos {*}$size(square) 1 timer_gate timer_gate vdd vdd
    mos $pmos {*}$size(weak) 1 timer_ngate timer_gate vdd vdd
    mos $nmos {*}$size(weak) 1 timer_ngate timer_ngate vss vss
    mos $pmos {*}$size(switch) 1 hg_timer hg vdd vdd
    stack $nmos {*}$size(weak) hg_timer timer_ngate vss vss $size(hg_sinks)
    set y [row_end]

    # keeper reference stack and tail
    row_start $y
    stack $pmos {*}$size(weak) keep_ref timer_gate vdd vdd $size(keep_sources)
    mos $pmos {*}$size(weak) 1 keep_common timer_gate vdd vdd
    set y [row_end]

    # timer stacks
    set y [stack_rows $y $nmos {*}$size(weak) power_on_timer timer_ngate vss vss $size(power_on_sinks) 2 power_on_stack]
    set y [stack_rows $y $nmos {*}$size(weak) freeze_timer timer_ngate vss vss $size(freeze_sinks) 2 freeze_stack]

    # hold capacitor in columns of three on hold, then the timer capacitors to vdd
    set columns [expr {$size(hold_units) / 3}]
    set half [expr {($columns + 1) / 2}]
    row_start $y
    for {set i 0} {$i < $half} {incr i} { mim {*}$size(unit) 3 hold vss }
    mim {*}$size(unit) 1 vdd power_on_timer
    set y [row_end]
    row_start $y
    for {set i $half} {$i < $columns} {incr i} { mim {*}$size(unit) 3 hold vss }
    mim {*}$size(unit) 1 vdd freeze_timer
    mim {*}$size(unit) 1 vdd hg_timer
    return [row_end]
}

# Cell

set ports {in out fb hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
    out_shifted hold_ground hold_base vdd vss}
set y [amplifier 0]
set y [discharge [expr {$y + 4}]]
# hold keeps its name in the extracted netlist, where benches set it with .ic
trunks $ports {hold}

select top cell
save csa
gds write csa.gds
quit -noprompt
