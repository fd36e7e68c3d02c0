# rect_delay layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rect_delay.tcl

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
# Magic would otherwise load the last run's cells and paint over them
file delete -force $out_dir/mag
file mkdir $out_dir/mag
cd $out_dir/mag

# Every device sits in one of two rows facing a routing channel. NMOS reach the
# channel's metal4 tracks on metal3 stubs, PMOS on metal5 stubs, so the rows
# never compete for a column. Each entry: name type w_finger l nf drain gate source.
set pmos_row {
    {MP30 pmos 8 2 1 pbf pbf vctl}
    {MP26 pmos 8 2 1 rampf pbf vctl}
    {MP27 pmos 8 2 1 rampf pbf vctl}
    {MP31 pmos 8 2 1 rampf pbf vctl}
    {MP28 pmos 4 0.5 1 fd rampf vctl}
    {MP29 pmos 1 0.5 1 rampf fd vctl}
    gap
    {MP1 pmos 2 0.5 1 inb in vctl}
    gap
    {DP1 pmos 8 2 1 vctl vctl vctl}
    {MP3 pmos 8 2 1 ramp pb vctl}
    {MP4 pmos 8 2 1 ramp pb vctl}
    {MP5 pmos 8 2 1 ramp pb vctl}
    {MP6 pmos 8 2 1 ramp pb vctl}
    {MP2 pmos 8 2 1 pb pb vctl}
    {MP7 pmos 8 2 1 ramp pb vctl}
    {MP8 pmos 8 2 1 ramp pb vctl}
    {MP9 pmos 8 2 1 ramp pb vctl}
    {MP10 pmos 8 2 1 ramp pb vctl}
    {DP2 pmos 8 2 1 vctl vctl vctl}
    gap
    {MP25 pmos 1 0.5 1 ramp dn vctl}
    {MP23 pmos 2 0.5 1 dn ramp vctl}
    {MP24 pmos 4 0.5 1 out dn vctl}
    gap
    {MP11 pmos 1 0.5 1 s0 in c0}
    {MP12 pmos 2 0.5 1 sb0 s0 vctl}
    {MP13 pmos 0.5 4 1 s0 sb0 vctl}
    gap
    {MP14 pmos 1 0.5 1 s1 in c1}
    {MP15 pmos 2 0.5 1 sb1 s1 vctl}
    {MP16 pmos 0.5 4 1 s1 sb1 vctl}
    gap
    {MP17 pmos 1 0.5 1 s2 in c2}
    {MP18 pmos 2 0.5 1 sb2 s2 vctl}
    {MP19 pmos 0.5 4 1 s2 sb2 vctl}
    gap
    {MP20 pmos 1 0.5 1 s3 in c3}
    {MP21 pmos 2 0.5 1 sb3 s3 vctl}
    {MP22 pmos 0.5 4 1 s3 sb3 vctl}
}

set nmos_row {
    {MN24 nmos 4 2 1 pbf vbn vss}
    {MN22 nmos 2 0.6 1 rampf inb vss}
    {MN23 nmos 0.5 2 1 fd rampf vss}
    gap
    {MN1 nmos 1 0.6 1 inb in vss}
    gap
    {MN2 nmos 4 2 1 pb vbn vss}
    {MN3 nmos 4 0.6 1 ramp fd vss}
    gap
    {DN1 nmos 1 0.6 1 vss vss vss}
    {MN4 nmos 1 0.6 1 b0 s0 vss}
    {MN5 nmos 1 0.6 2 b1 s1 vss}
    {MN6 nmos 1 0.6 4 b2 s2 vss}
    {MN7 nmos 1 0.6 8 b3 s3 vss}
    {DN2 nmos 1 0.6 1 vss vss vss}
    gap
    {MN20 nmos 4 0.6 1 dn ramp vss}
    {MN21 nmos 2 0.6 1 out dn vss}
    gap
    {MN8 nmos 1 0.6 1 s0 inb c0}
    {MN9 nmos 1 0.6 1 sb0 s0 vss}
    {MN10 nmos 0.5 4 1 s0 sb0 vss}
    gap
    {MN11 nmos 1 0.6 1 s1 inb c1}
    {MN12 nmos 1 0.6 1 sb1 s1 vss}
    {MN13 nmos 0.5 4 1 s1 sb1 vss}
    gap
    {MN14 nmos 1 0.6 1 s2 inb c2}
    {MN15 nmos 1 0.6 1 sb2 s2 vss}
    {MN16 nmos 0.5 4 1 s2 sb2 vss}
    gap
    {MN17 nmos 1 0.6 1 s3 inb c3}
    {MN18 nmos 1 0.6 1 sb3 s3 vss}
    {MN19 nmos 0.5 4 1 s3 sb3 vss}
}

# Ladder capacitors: units of one bit share a bottom plate, and the bits sit side by side
# in the order of their switches, each switch centred over its own group
set cap_groups {{b0 1 1} {b1 1 2} {b2 2 2} {b3 4 2}}
set switch_bit {MN4 b0 MN5 b1 MN6 b2 MN7 b3}

# Channel tracks from the bottom (NMOS side) up. The top plates rise to ramp on metal5,
# so ramp lies below every other PMOS net.
set tracks {
    vss ramp c0 c1 c2 c3 in inb vbn out dn
    s0 s1 s2 s3 sb0 sb1 sb2 sb3 fd rampf pbf pb vctl
}
set quiet {ramp dn fd rampf}
set ports {in out vctl vss vbn c0 c1 c2 c3}

set unit_cap 3.45
set unit_pitch [expr {$unit_cap + 1.2}]
set group_gap 1.0
set x 0.0
foreach group $cap_groups {
    lassign $group net columns rows
    dict set group_center $net [expr {$x + $columns * $unit_pitch / 2.0}]
    set x [expr {$x + $columns * $unit_pitch + $group_gap}]
}
set array_width [expr {$x - $group_gap}]

set track_pitch 0.6
set track_width 0.3
set rail_width 1.5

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

load rect_delay
drc off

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
# except for the ladder drains, which take the far end towards their capacitors
proc device_terminals {entry bbox} {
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
        if {$net in {b0 b1 b2 b3}} {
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

proc place_row {row y_edge align} {
    set x 0.0
    global device_box switch_bit group_center array_left
    set bboxes {}
    set terminals {}
    set taps {}
    foreach entry $row {
        if {$entry eq "gap"} {
            lappend taps [expr {$x + 0.8}]
            set x [expr {$x + 1.6}]
            continue
        }
        set bbox [place_device $entry $x $y_edge $align]
        set name [lindex $entry 0]
        if {[dict exists $switch_bit $name]} {
            lassign $bbox x1 y1 x2 y2
            set offset [dict get $group_center [dict get $switch_bit $name]]
            if {![info exists array_left]} {
                set array_left [snap [expr {($x1 + $x2) / 2.0 - $offset}]]
            }
            set left [snap [expr {$array_left + $offset - ($x2 - $x1) / 2.0}]]
            if {$left < $x1} {error "$name does not fit over its capacitor group"}
            select cell $name
            move to $left $y1
            set bbox [box values]
            select clear
        }
        lappend bboxes $bbox
        dict set device_box [lindex $entry 0] $bbox
        lappend terminals {*}[device_terminals $entry $bbox]
        set x [snap [expr {[lindex $bbox 2] + ([lindex $entry 1] eq "nmos" ? 0.6 : 0.0)}]]
    }
    return [list $bboxes $terminals $taps $x]
}

# Channel geometry

# Timing nodes get wider spacing to keep their coupling down
set rail_gap 0.45
set quiet_gap 0.9
set y 0.0
set previous ""
foreach net $tracks {
    set width [expr {$net in {vss vctl} ? $rail_width : $track_width}]
    set gap [expr {$track_pitch - $track_width}]
    if {$previous in {vss vctl} || $net in {vss vctl}} {set gap $rail_gap}
    if {$previous in $quiet || $net in $quiet} {set gap $quiet_gap}
    if {$previous eq ""} {set gap 0.0}
    set center [expr {$y + $gap + $width / 2.0}]
    dict set track_y $net [snap $center]
    dict set track_w $net $width
    set y [expr {$center + $width / 2.0}]
    set previous $net
}
set channel_bottom -1.0
set channel_top [expr {$y + 1.0}]

lassign [place_row $nmos_row [snap $channel_bottom] top] nmos_boxes nmos_terminals nmos_taps nmos_end
lassign [place_row $pmos_row [snap $channel_top] bottom] pmos_boxes pmos_terminals pmos_taps pmos_end
set device_right [expr {max($nmos_end, $pmos_end)}]

set nmos_bottom 1e9
foreach bbox $nmos_boxes {set nmos_bottom [expr {min($nmos_bottom, [lindex $bbox 1])}]}
set pmos_top -1e9
foreach bbox $pmos_boxes {set pmos_top [expr {max($pmos_top, [lindex $bbox 3])}]}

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

set net_span {}
proc extend_span {net x} {
    global net_span
    if {[dict exists $net_span $net]} {
        lassign [dict get $net_span $net] low high
        dict set net_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set net_span $net [list $x $x]
    }
}

foreach terminal $nmos_terminals {
    lassign $terminal net x y kind bottom
    if {$kind eq "plate"} {
        dict lappend plate_x $net $x
        dict set plate_y $net [list $y $bottom]
        continue
    }
    stub_nmos $net $x $y $kind
    extend_span $net $x
}
foreach terminal $pmos_terminals {
    lassign $terminal net x y kind
    stub_pmos $net $x $y $kind
    extend_span $net $x
}

# Substrate and well taps

set ptap_y [snap [expr {$nmos_bottom - 1.0}]]
set ntap_y [snap [expr {$pmos_top + 1.0}]]
set array_top [expr {$ptap_y - 2.0}]
set array_bottom [expr {$array_top - 2 * $unit_pitch}]
set margin 2.0
set left [expr {-$margin}]
set right [expr {$device_right + $margin}]

proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

set ring_bottom [expr {$array_bottom - 2.0}]
set ring_top [expr {$ntap_y + 3.0}]
tap_strip hvpsubdiff hvpsubdiffcont $left $right $ring_bottom
tap_strip hvpsubdiff hvpsubdiffcont $left $right $ring_top
tap_strip hvpsubdiff hvpsubdiffcont $left $right $ptap_y
foreach x [list $left $right] {
    rect hvpsubdiff [expr {$x - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$x + 0.18}] [expr {$ring_top + 0.18}]
    rect metal1 [expr {$x - 0.13}] [expr {$ring_bottom - 0.13}] [expr {$x + 0.13}] [expr {$ring_top + 0.13}]
    rect hvpsubdiffcont [expr {$x - 0.08}] [expr {$ring_bottom + 0.25}] [expr {$x + 0.08}] [expr {$ring_top - 0.25}]
}

tap_strip hvnsubdiff hvnsubdiffcont 0.5 [expr {$pmos_end - 0.5}] $ntap_y
rect nwell -0.3 $channel_top [expr {$pmos_end + 0.3}] [expr {$ntap_y + 1.0}]

foreach x $nmos_taps {
    cut via1 $x $ptap_y
    stub_nmos vss $x $ptap_y tap
}
foreach x $pmos_taps {
    cut via1 $x $ntap_y
    stub_pmos vctl $x $ntap_y tap
}

# Capacitor array below the ladder switches

set array_right [expr {$array_left + $array_width}]

proc drop {net x y_from} {
    global track_y
    set y_track [dict get $track_y $net]
    rect metal5 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] [expr {$y_track + 0.15}]
    via via4 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
    extend_span $net $x
}

set x $array_left
set index 0
foreach group $cap_groups {
    lassign $group net columns rows
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            incr index
            set x1 [snap [expr {$x + $column * $unit_pitch}]]
            set y1 [snap [expr {$array_top - ($row + 1) * $unit_pitch}]]
            box values $x1 $y1 $x1 $y1
            magic::gencell sg13g2::cap_cmim C$index w $unit_cap l $unit_cap
            select clear
        }
    }
    set x [expr {$x + $columns * $unit_pitch + $group_gap}]
}

# Each switch gathers its drains on a metal3 bar under it and drops straight onto its plate
dict for {net xs} $plate_x {
    lassign [dict get $plate_y $net] y_via bottom
    set y_bar [expr {$bottom - 0.4}]
    set x_drop [snap [expr {$array_left + [dict get $group_center $net]}]]
    foreach x $xs {
        cut via2 $x $y_via
        rect metal3 [expr {$x - 0.1}] [expr {$y_bar - 0.15}] [expr {$x + 0.1}] [expr {$y_via + 0.15}]
    }
    set low [expr {min($x_drop, [tcl::mathfunc::min {*}$xs])}]
    set high [expr {max($x_drop, [tcl::mathfunc::max {*}$xs])}]
    rect metal3 [expr {$low - 0.15}] [expr {$y_bar - 0.15}] [expr {$high + 0.15}] [expr {$y_bar + 0.15}]
    set y_land [expr {$array_top - 0.65}]
    rect metal3 [expr {$x_drop - 0.15}] [expr {$y_land - 0.25}] [expr {$x_drop + 0.15}] $y_bar
    rect metal4 [expr {$x_drop - 0.3}] [expr {$y_land - 0.3}] [expr {$x_drop + 0.3}] [expr {$y_land + 0.3}]
    cut via3 $x_drop $y_land
    cut via4 $x_drop $y_land
}

# Top plates share one topmetal1 sheet, which drops to the ramp track left of the array
set pad_right [expr {$array_left - 0.8}]
set pad_left [expr {$pad_right - 2.0}]
set pad_bottom [expr {$array_top - $unit_pitch}]
rect metal6 $pad_left [expr {$array_bottom + 0.6}] [expr {$array_right - 0.6}] [expr {$array_top - 0.6}]
rect metal5 $pad_left $pad_bottom $pad_right [expr {$array_top - 0.6}]
via via5 [expr {$pad_left + 0.35}] [expr {$pad_bottom + 0.35}] [expr {$pad_right - 0.35}] [expr {$array_top - 0.95}]
drop ramp [expr {($pad_left + $pad_right) / 2.0}] [expr {$array_top - 1.0}]

# Tracks

foreach net $tracks {
    lassign [dict get $net_span $net] low high
    if {$net in $ports} {set low [expr {$left + 1.0}]}
    set y [dict get $track_y $net]
    set half [expr {[dict get $track_w $net] / 2.0}]
    rect metal4 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

foreach item $vias {
    rect {*}$item
}

# Ports

set index 0
foreach net $ports {
    incr index
    set y [dict get $track_y $net]
    set x [expr {$left + 1.2}]
    box values [snap $x] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.1}]]
    label $net c metal4
    port make $index
}

select top cell
puts "rect_delay bbox [box values]"
writeall force
cd ../
gds write rect_delay.gds
quit -noprompt
