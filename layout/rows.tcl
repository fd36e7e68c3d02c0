# Row and channel helpers for the drawn blocks, sourced by each block's own script

# Every device sits in one of two rows facing a routing channel. NMOS reach the
# channel's metal4 tracks on metal3 stubs, PMOS on metal5 stubs, so the rows
# never compete for a column. A row entry is {name type w_finger l nf drain gate source},
# "gap" for a tap column, or {well NET} to start an n-well island on its own body net.
# Islands on different nets need 1.8 um between them (NW.b1), so well_space leaves room
# for a substrate tap column as well.

set track_pitch 0.6
set track_width 0.3
set rail_width 1.5
set rail_gap 0.45
set quiet_gap 0.9
set well_space 3.0
set plate_nets {}
set net_span {}
set device_box {}

# Magic would otherwise load the last run's cells and paint over them
proc rows_begin {cell} {
    global env out_dir
    set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
    # a work folder for each cell, so that no script clears another's cells
    file delete -force $out_dir/mag_$cell
    file mkdir $out_dir/mag_$cell
    cd $out_dir/mag_$cell
    load $cell
    drc off
}

proc rows_end {cell} {
    select top cell
    puts "$cell bbox [box values]"
    writeall force
    cd ../
    gds write $cell.gds
    quit -noprompt
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Vias are painted last so that no later metal paint lands on them
set vias {}
proc via {layer x1 y1 x2 y2} {
    global vias
    lappend vias [list $layer $x1 $y1 $x2 $y2]
}

proc paint_vias {} {
    global vias
    foreach item $vias {
        rect {*}$item
    }
    set vias {}
}

# Device placement

proc place_device {entry x y_edge align} {
    lassign $entry name type w l nf drain gate source
    box values $x 0 $x 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf conn_gates 1 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$align eq "bottom"} {
        move to $x $y_edge
    } else {
        move to $x [snap [expr {$y_edge - ($y2 - $y1)}]]
    }
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list $x1 $y1 $x2 $y2]
}

# Each terminal becomes {net x y kind}: y is the via at the end facing the channel,
# except for drains on plate_nets, which take the far end and are left to the block
proc device_terminals {entry bbox} {
    global plate_nets
    lassign $entry name type w l nf drain gate source
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set y [expr {$cy + $sign * ($w / 2.0 - 0.18)}]
        if {$net in $plate_nets} {
            lappend terminals [list $net [snap $x] [snap [expr {2 * $cy - $y}]] plate $y1]
        } else {
            lappend terminals [list $net [snap $x] [snap $y] diffusion]
        }
    }
    set x [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set y [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
    lappend terminals [list $gate [snap $x] [snap $y] gate]
    return $terminals
}

# Returns {bboxes terminals taps end wells}: taps are {x body}, wells {body x_start x_end}.
# The optional move command gets a device's name and box and may return a new left edge.
proc place_row {row y_edge align body {move ""}} {
    global device_box well_space
    set x 0.0
    set bboxes {}
    set terminals {}
    set taps {}
    set wells {}
    set well_start 0.0
    foreach entry $row {
        if {$entry eq "gap"} {
            lappend taps [list [expr {$x + 0.8}] $body]
            set x [expr {$x + 1.6}]
            continue
        }
        if {[lindex $entry 0] eq "well"} {
            if {$x > $well_start} {
                lappend wells [list $body $well_start $x]
                set x [expr {$x + $well_space}]
            }
            set body [lindex $entry 1]
            set well_start $x
            continue
        }
        set bbox [place_device $entry $x $y_edge $align]
        set name [lindex $entry 0]
        if {$move ne ""} {
            set left [{*}$move $name $bbox]
            if {$left ne ""} {
                select cell $name
                move to $left [lindex $bbox 1]
                set bbox [box values]
                select clear
            }
        }
        lappend bboxes $bbox
        dict set device_box $name $bbox
        lappend terminals {*}[device_terminals $entry $bbox]
        set x [snap [expr {[lindex $bbox 2] + ([lindex $entry 1] eq "nmos" ? 0.6 : 0.0)}]]
    }
    lappend wells [list $body $well_start $x]
    return [list $bboxes $terminals $taps $x $wells]
}

proc row_bottom {bboxes} {
    set low 1e9
    foreach bbox $bboxes {set low [expr {min($low, [lindex $bbox 1])}]}
    return $low
}

proc row_top {bboxes} {
    set high -1e9
    foreach bbox $bboxes {set high [expr {max($high, [lindex $bbox 3])}]}
    return $high
}

# Channel geometry

# Tracks are stacked from the bottom (NMOS side) up. Rails are wide, and timing
# nodes in quiet get wider spacing to keep their coupling down. Returns the top.
proc channel {tracks rails quiet} {
    global track_y track_w track_pitch track_width rail_width rail_gap quiet_gap
    set y 0.0
    set previous ""
    foreach net $tracks {
        set width [expr {$net in $rails ? $rail_width : $track_width}]
        set gap [expr {$track_pitch - $track_width}]
        if {$previous in $rails || $net in $rails} {set gap $rail_gap}
        if {$previous in $quiet || $net in $quiet} {set gap $quiet_gap}
        if {$previous eq ""} {set gap 0.0}
        set center [expr {$y + $gap + $width / 2.0}]
        dict set track_y $net [snap $center]
        dict set track_w $net $width
        set y [expr {$center + $width / 2.0}]
        set previous $net
    }
    return $y
}

# Stubs

# A pad is 0.2 um wide and long enough for the minimum metal area (0.144 um2);
# it runs from the via towards the channel or away from it.
proc pad {layer x y direction} {
    if {$direction > 0} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    } else {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

proc cut {layer x y} {
    via $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate contacts come without via1 from the generator, so their stacks start on metal1
proc gate_base {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
}

proc stub_nmos {net x y kind} {
    global track_y
    set y_track [dict get $track_y $net]
    if {$kind eq "gate"} {gate_base $x $y}
    pad metal2 $x $y 1
    cut via2 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y_track + 0.15}]
    cut via3 $x $y_track
}

proc stub_pmos {net x y kind} {
    global track_y
    set y_track [dict get $track_y $net]
    if {$kind eq "gate"} {gate_base $x $y}
    pad metal2 $x $y -1
    pad metal3 $x $y [expr {$kind eq "tap" ? -1 : 1}]
    pad metal4 $x $y [expr {$kind eq "tap" ? -1 : 1}]
    foreach layer {via2 via3 via4} {cut $layer $x $y}
    rect metal5 [expr {$x - 0.1}] [expr {$y_track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut via4 $x $y_track
}

proc extend_span {net x} {
    global net_span
    if {[dict exists $net_span $net]} {
        lassign [dict get $net_span $net] low high
        dict set net_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set net_span $net [list $x $x]
    }
}

# Stubs every terminal of a row to its track and returns the plate terminals untouched
proc stub_row {side terminals} {
    set plates {}
    foreach terminal $terminals {
        lassign $terminal net x y kind
        if {$kind eq "plate"} {
            lappend plates $terminal
            continue
        }
        stub_$side $net $x $y $kind
        extend_span $net $x
    }
    return $plates
}

# Substrate and well taps

proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc tap_column {diff contact x y1 y2} {
    rect $diff [expr {$x - 0.18}] [expr {$y1 - 0.18}] [expr {$x + 0.18}] [expr {$y2 + 0.18}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.25}] [expr {$x + 0.08}] [expr {$y2 - 0.25}]
}

# Substrate ring on the cell's outline, with cross strips at the heights in across
proc substrate_ring {left bottom right top {across {}}} {
    foreach y [list $bottom $top {*}$across] {
        tap_strip hvpsubdiff hvpsubdiffcont $left $right $y
    }
    foreach x [list $left $right] {
        tap_column hvpsubdiff hvpsubdiffcont $x $bottom $top
    }
}

# An n-well island with its tie strip along the far side of its PMOS
proc well_island {x1 x2 y_bottom y_tap} {
    tap_strip hvnsubdiff hvnsubdiffcont [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y_tap
    rect nwell [expr {$x1 - 0.3}] $y_bottom [expr {$x2 + 0.3}] [expr {$y_tap + 1.0}]
}

proc tap_stubs {side taps y} {
    foreach tap $taps {
        lassign $tap x net
        cut via1 $x $y
        stub_$side $net $x $y tap
        extend_span $net $x
    }
}

# Metal5 from below onto a track, for nets that come from under the NMOS row
proc drop {net x y_from} {
    global track_y
    set y_track [dict get $track_y $net]
    rect metal5 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] [expr {$y_track + 0.15}]
    via via4 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
    extend_span $net $x
}

# Tracks and ports

# Port tracks run out to x_port, where their labels go
proc draw_tracks {tracks ports x_port} {
    global net_span track_y track_w
    foreach net $tracks {
        lassign [dict get $net_span $net] low high
        if {$net in $ports} {set low [expr {$x_port - 0.2}]}
        set y [dict get $track_y $net]
        set half [expr {[dict get $track_w $net] / 2.0}]
        rect metal4 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
    }
}

proc label_ports {ports x_port} {
    global track_y
    set index 0
    foreach net $ports {
        incr index
        set y [dict get $track_y $net]
        box values [snap $x_port] [snap [expr {$y - 0.1}]] [snap [expr {$x_port + 0.2}]] [snap [expr {$y + 0.1}]]
        label $net c metal4
        port make $index
    }
}

# MIM capacitors

# First x from low to high where a metal5 drop onto net's track clears every PMOS stub
# that comes down to the same or a lower track
proc free_column {net low high terminals} {
    global track_y
    set y_net [dict get $track_y $net]
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach terminal $terminals {
            lassign $terminal other x_stub
            if {[dict get $track_y $other] <= $y_net && abs($x_stub - $x) < 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {return [snap $x]}
    }
    error "no free column for $net between $low and $high"
}

# A cap_cmim of w by l hung from y_top at x. The bottom plate drops straight onto its
# track, the top plate reaches a metal5 pad on its left through a topmetal1 sheet.
# Returns the right edge.
proc mim_cap {name x y_top w l top bottom pmos_terminals} {
    box values [snap $x] 0 [snap $x] 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap $x] [snap [expr {$y_top - ($y2 - $y1)}]]
    lassign [box values] x1 y x2 y2
    select clear

    set pad_right [expr {$x - 0.8}]
    set pad_left [expr {$pad_right - 2.0}]
    set pad_bottom [expr {$y_top - 3.0}]
    rect metal6 $pad_left [expr {$y + 0.6}] [expr {$x2 - 0.6}] [expr {$y_top - 0.6}]
    rect metal5 $pad_left $pad_bottom $pad_right [expr {$y_top - 0.6}]
    via via5 [expr {$pad_left + 0.35}] [expr {$pad_bottom + 0.35}] [expr {$pad_right - 0.35}] [expr {$y_top - 0.95}]
    drop $top [free_column $top [expr {$pad_left + 0.15}] [expr {$pad_right - 0.15}] $pmos_terminals] [expr {$y_top - 1.0}]
    drop $bottom [free_column $bottom [expr {$x + 0.5}] [expr {$x2 - 0.5}] $pmos_terminals] [expr {$y_top - 1.0}]
    return $x2
}
