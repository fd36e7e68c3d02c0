# rect_delay layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rect_delay.tcl

source [file join [file dirname [file normalize [info script]]] rows.tcl]
rows_begin rect_delay

# Each entry: name type w_finger l nf drain gate source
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
set plate_nets {b0 b1 b2 b3}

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

# The first switch fixes the array's left edge, and the others move over their groups
proc over_group {name bbox} {
    global switch_bit group_center array_left
    if {![dict exists $switch_bit $name]} {return ""}
    lassign $bbox x1 y1 x2 y2
    set offset [dict get $group_center [dict get $switch_bit $name]]
    if {![info exists array_left]} {
        set array_left [snap [expr {($x1 + $x2) / 2.0 - $offset}]]
    }
    set left [snap [expr {$array_left + $offset - ($x2 - $x1) / 2.0}]]
    if {$left < $x1} {error "$name does not fit over its capacitor group"}
    return $left
}

set channel_bottom -1.0
set channel_top [expr {[channel $tracks {vss vctl} $quiet] + 1.0}]

lassign [place_row $nmos_row [snap $channel_bottom] top vss over_group] nmos_boxes nmos_terminals nmos_taps nmos_end
lassign [place_row $pmos_row [snap $channel_top] bottom vctl] pmos_boxes pmos_terminals pmos_taps pmos_end
set device_right [expr {max($nmos_end, $pmos_end)}]
set nmos_bottom [row_bottom $nmos_boxes]
set pmos_top [row_top $pmos_boxes]

# Stubs

foreach terminal [stub_row nmos $nmos_terminals] {
    lassign $terminal net x y kind bottom
    dict lappend plate_x $net $x
    dict set plate_y $net [list $y $bottom]
}
stub_row pmos $pmos_terminals

# Substrate and well taps

set ptap_y [snap [expr {$nmos_bottom - 1.0}]]
set ntap_y [snap [expr {$pmos_top + 1.0}]]
set array_top [expr {$ptap_y - 2.0}]
set array_bottom [expr {$array_top - 2 * $unit_pitch}]
set margin 2.0
set left [expr {-$margin}]
set right [expr {$device_right + $margin}]

substrate_ring $left [expr {$array_bottom - 2.0}] $right [expr {$ntap_y + 3.0}] $ptap_y
well_island 0.0 $pmos_end $channel_top $ntap_y
tap_stubs nmos $nmos_taps $ptap_y
tap_stubs pmos $pmos_taps $ntap_y

# Capacitor array below the ladder switches

set array_right [expr {$array_left + $array_width}]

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

# Tracks and ports

draw_tracks $tracks $ports [expr {$left + 1.2}]
paint_vias
label_ports $ports [expr {$left + 1.2}]
rows_end rect_delay
