# rect_bridge layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rect_bridge.tcl

source [file join [file dirname [file normalize [info script]]] rows.tcl]

rows_begin rect_bridge

# Small devices

# The limiters, the rail sense and the limit switch face one channel. gn1 and gn2 are the
# top tracks, so the metal3 drops from the pair's gate tracks never meet an NMOS stub.
set small_nmos {
    {MN3 nmos 10 0.6 2 ac2 vrect gn1}
    {MN4 nmos 10 0.6 2 ac1 vrect gn2}
    gap
    {MN5 nmos 4 1 1 rail_stack rail_stack rail_sense}
    {MN7 nmos 2 0.6 1 limit_n rail_sense vss}
    {MN8 nmos 4 0.6 1 limit limit_n vss}
    gap
    {MN6 nmos 0.5 100 1 rail_sense vrect vss}
}
set small_pmos {
    {MP3 pmos 10 0.5 2 gn1 limit ac2}
    {MP4 pmos 10 0.5 2 gn2 limit ac1}
    gap
    {MP5 pmos 4 1 1 rail_stack rail_stack vrect}
    {MP8 pmos 2 0.5 1 limit limit_n vrect}
    gap
    {MP7 pmos 0.5 50 1 limit_n rail_sense vrect}
}
set tracks {vss rail_sense limit_n limit rail_stack vrect ac1 ac2 gn1 gn2}

set channel_bottom -1.0
set channel_top [expr {[channel $tracks {} {}] + 1.0}]
lassign [place_row $small_nmos $channel_bottom top vss] nmos_boxes nmos_terminals nmos_taps nmos_end
lassign [place_row $small_pmos $channel_top bottom vrect] pmos_boxes pmos_terminals pmos_taps pmos_end
stub_row nmos $nmos_terminals
stub_row pmos $pmos_terminals

set p_bottom [snap [expr {[row_bottom $nmos_boxes] - 1.0}]]
set ntap_y [snap [expr {[row_top $pmos_boxes] + 1.0}]]
tap_stubs nmos $nmos_taps $p_bottom
tap_stubs pmos $pmos_taps $ntap_y
set p_small [expr {$ntap_y + 3.0}]

# Where a strip meets a side, Magic cuts the two contact arrays apart and can leave their end
# contacts 0.175 um from each other, so the contacts are cleared from each junction
proc clear_junctions {diff contact xs ys} {
    set low [tcl::mathfunc::min {*}$xs]
    foreach y $ys {
        foreach x $xs {
            set x_far [expr {$x + ($x == $low ? 0.4 : -0.4)}]
            box values [snap [expr {min($x, $x_far) - 0.1}]] [snap [expr {$y - 0.1}]] \
                [snap [expr {max($x, $x_far) + 0.1}]] [snap [expr {$y + 0.1}]]
            erase $contact
            paint $diff
            paint metal1
        }
    }
}

# An n+ ring at vrect in its own well
proc well_ring {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        tap_strip hvnsubdiff hvnsubdiffcont $x1 $x2 $y
    }
    foreach x [list $x1 $x2] {
        tap_column hvnsubdiff hvnsubdiffcont $x $y1 $y2
    }
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    clear_junctions hvnsubdiff hvnsubdiffcont [list $x1 $x2] [list $y1 $y2]
}

# MP3 and MP4 take ac nodes on their sources, so their well is ringed like the switches'
well_ring -1.0 [expr {$channel_top - 0.5}] [expr {$pmos_end + 1.0}] $ntap_y

# Switch arrays

# Each switch is four units of 10 um fingers, interdigitated ABBAABBA in one row so that the
# two switches share a centroid. Even stripes are the common terminal (vrect or vss), odd
# stripes the unit's own ac node.
set order {0 1 1 0 0 1 1 0}
set pmos_pitch 12.1
set nmos_pitch 10.7

# Straps carry the conduction pulses, about 13 mA peak and 2.6 mA rms at 1 mA of load.
# Bands of 2.9 um keep that far under the process limit of 2 mA/um average. Their
# resistance is left out of the capacitance-only extraction, so they are stacked on
# metal3 to metal5 to keep it small against the switch.
set band_width 2.9
set band_gap 0.45

proc switch_row {names type w l nf ac_nets gate_nets common x0 pitch y0} {
    global order band_width band_gap
    set units {}
    set count {0 0}
    foreach side $order {
        set index [lindex $count $side]
        lset count $side [expr {$index + 1}]
        set entry [list [lindex $names $side]_$index $type $w $l $nf $common \
            [lindex $gate_nets $side] [lindex $ac_nets $side]]
        set x [snap [expr {$x0 + [llength $units] * $pitch}]]
        set bbox [place_device $entry $x $y0 bottom]
        lappend units [list $side $bbox [device_terminals $entry $bbox]]
    }

    # Bands from the top: ac of side 0, the common terminal, ac of side 1, so that each ac
    # node has the same neighbours
    lassign [lindex $units 0 1] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set top [expr {$cy + $w / 2.0 - 0.15}]
    set bands {}
    foreach net [list [lindex $ac_nets 0] $common [lindex $ac_nets 1]] {
        set bottom [expr {$top - $band_width}]
        dict set bands $net [list $bottom $top]
        set top [expr {$bottom - $band_gap}]
    }

    foreach unit $units {
        foreach terminal [lindex $unit 2] {
            lassign $terminal net x y kind
            if {$kind ne "diffusion"} continue
            lassign [dict get $bands $net] low high
            via via2 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
        }
    }
    return [list $units $bands $cy]
}

# Gate bars go to two metal2 tracks beyond the row, side 1 on the nearer one. The metal1
# riser starts at the bar's outer edge to keep clear of the stripes.
proc gate_tracks {units nets bar_y direction} {
    set tracks {}
    foreach net [lreverse $nets] offset {0.75 1.55} {
        dict set tracks $net [snap [expr {$bar_y + $direction * $offset}]]
    }
    foreach unit $units {
        lassign $unit side bbox terminals
        set net [lindex $nets $side]
        set y [dict get $tracks $net]
        set stripe_x {}
        foreach terminal $terminals {
            if {[lindex $terminal 3] eq "diffusion"} {lappend stripe_x [lindex $terminal 1]}
        }
        set pair [expr {$side == 0 ? [lrange $stripe_x 0 1] : [lrange $stripe_x end-1 end]}]
        set x [snap [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]]
        set y_bar [expr {$bar_y - $direction * 0.08}]
        set y_end [expr {$y + $direction * 0.15}]
        rect metal1 [expr {$x - 0.15}] [expr {min($y_bar, $y_end)}] [expr {$x + 0.15}] [expr {max($y_bar, $y_end)}]
        cut via1 $x $y
    }
    return $tracks
}

set nmos_y [expr {$p_small + 2.4}]
set p_middle [expr {$nmos_y + 11.6}]
set pmos_y [expr {$p_middle + 4.0}]
set array_left 0.0
set array_right [expr {8 * $pmos_pitch}]
set nmos_left [expr {($pmos_pitch - $nmos_pitch) * 4}]
set nmos_right [expr {$nmos_left + 8 * $nmos_pitch}]

lassign [switch_row {MP1 MP2} pmos 10 0.5 12 {ac1 ac2} {gp1 gp2} vrect $array_left $pmos_pitch $pmos_y] \
    pmos_units pmos_bands pmos_cy
lassign [switch_row {MN1 MN2} nmos 10 0.6 10 {ac1 ac2} {gn1 gn2} vss $nmos_left $nmos_pitch $nmos_y] \
    nmos_units nmos_bands nmos_cy
set gp_tracks [gate_tracks $pmos_units {gp1 gp2} [expr {$pmos_cy + 5.22}] 1]
set gn_tracks [gate_tracks $nmos_units {gn1 gn2} [expr {$nmos_cy - 5.22}] -1]

# Guard rings and wells

# The PMOS drains are the emitters of vertical PNPs whenever an ac node passes the rail, so
# the switch row gets an n+ ring at vrect inside its well and the p+ ring at vss outside it.
set n_left [expr {$array_left - 1.0}]
set n_right [expr {$array_right + 1.0}]
set n_bottom [expr {$pmos_y - 1.0}]
set n_top [expr {max([dict get $gp_tracks gp1], [dict get $gp_tracks gp2]) + 1.2}]
well_ring $n_left $n_bottom $n_right $n_top

# The ac1 bar sits on metal4 over the p+ ring's left side and the ac2 bar just past the n+
# ring, so no ac strap runs under the limit capacitor and both ac nodes see the same wiring.
# The bars are 2.4 um wide for the same pulses.
set bar_half 1.2
set bar_x [dict create ac1 [expr {$n_left - 3.0}] ac2 [expr {$n_right + 2.5}]]

# Limit capacitor beside the switch arrays, its top plate brought out below it on topmetal1
set cap_left [snap [expr {[dict get $bar_x ac2] + $bar_half + 0.8}]]
set cap_bottom [snap [expr {$p_small + 4.5}]]
box values $cap_left $cap_bottom $cap_left $cap_bottom
magic::gencell sg13g2::cap_cmim C1 w 20 l 20
select cell C1
move to $cap_left $cap_bottom
lassign [box values] cap_left cap_bottom cap_right cap_top
select clear
set pad_top [expr {$cap_bottom - 1.0}]
set pad_bottom [expr {$pad_top - 2.5}]
set pad_x [expr {$cap_left + 3.0}]
rect metal6 [expr {$cap_left + 0.8}] $pad_bottom [expr {$cap_right - 0.8}] [expr {$cap_top - 0.8}]
rect metal5 [expr {$pad_x - 1.5}] $pad_bottom [expr {$pad_x + 1.5}] $pad_top
via via5 [expr {$pad_x - 1.15}] [expr {$pad_bottom + 0.35}] [expr {$pad_x + 1.15}] [expr {$pad_top - 0.35}]

set left [dict get $bar_x ac1]
set right [expr {max($n_right + 3.0, $nmos_end + 2.0, $cap_right + 0.5)}]
set p_top [expr {$n_top + 3.0}]

substrate_ring $left $p_bottom $right $p_top [list $p_small $p_middle]

clear_junctions hvpsubdiff hvpsubdiffcont [list $left $right] [list $p_bottom $p_top $p_small $p_middle]

# Straps

# Every band is doubled on metal4, except where a bar needs the layer, and on metal5 over
# its own row
proc band {bands net x1 x2 {x1_upper ""} {x2_upper ""}} {
    lassign [dict get $bands $net] low high
    if {$x1_upper eq ""} {set x1_upper $x1}
    if {$x2_upper eq ""} {set x2_upper $x2}
    rect metal3 $x1 $low $x2 $high
    rect metal4 $x1_upper $low $x2_upper $high
    via via3 [expr {$x1_upper + 0.3}] [expr {$low + 0.1}] [expr {$x2_upper - 0.3}] [expr {$high - 0.1}]
}

proc band_via {layer bands net x half} {
    lassign [dict get $bands $net] low high
    via $layer [expr {$x - $half}] [expr {$low + 0.1}] [expr {$x + $half}] [expr {$high - 0.1}]
}

# A stack from a ring's metal1 up to a metal3 band
proc ring_tie {bands net x} {
    lassign [dict get $bands $net] low high
    rect metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    band_via via1 $bands $net $x 0.1
    band_via via2 $bands $net $x 0.1
}

# Metal5 from above onto a track
proc drop_down {net x y_from width} {
    global track_y
    set y_track [dict get $track_y $net]
    rect metal5 [expr {$x - $width / 2.0}] [expr {$y_track - 0.15}] [expr {$x + $width / 2.0}] $y_from
    cut via4 $x $y_track
    extend_span $net $x
}

# vrect comes down to the channel between the rings on the left
set vrect_x [expr {$n_left - 0.9}]
band $pmos_bands ac1 [expr {$left - $bar_half}] $array_right
band $pmos_bands ac2 $array_left [expr {[dict get $bar_x ac2] + $bar_half}]
band $pmos_bands vrect [expr {$vrect_x - 0.5}] [expr {$n_right + 0.5}]
band $nmos_bands ac1 [expr {$left - $bar_half}] $nmos_right
band $nmos_bands ac2 $nmos_left [expr {[dict get $bar_x ac2] + $bar_half}]
band $nmos_bands vss [expr {$left - 0.5}] [expr {$right + 0.5}] \
    [expr {$left + $bar_half + 0.4}] [expr {[dict get $bar_x ac2] - $bar_half - 0.4}]
foreach {bands x1 x2} [list $pmos_bands $array_left $array_right $nmos_bands $nmos_left $nmos_right] {
    dict for {net range} $bands {
        lassign $range low high
        rect metal5 $x1 $low $x2 $high
        via via4 [expr {$x1 + 0.3}] [expr {$low + 0.1}] [expr {$x2 - 0.3}] [expr {$high - 0.1}]
    }
}
ring_tie $pmos_bands vrect $n_left
ring_tie $pmos_bands vrect $n_right
ring_tie $nmos_bands vss $left
ring_tie $nmos_bands vss $right

dict for {net x} $bar_x {
    set y_low [dict get $track_y $net]
    set y_high [lindex [dict get $pmos_bands $net] 1]
    rect metal4 [expr {$x - $bar_half}] [expr {$y_low - 0.15}] [expr {$x + $bar_half}] $y_high
    foreach bands [list $pmos_bands $nmos_bands] {
        band_via via3 $bands $net $x [expr {$bar_half - 0.2}]
    }
    extend_span $net $x
}

band_via via3 $pmos_bands vrect $vrect_x 0.3
band_via via4 $pmos_bands vrect $vrect_x 0.3
drop_down vrect $vrect_x [lindex [dict get $pmos_bands vrect] 1] 0.8

# The capacitor's bottom plate lands on the vss band under it, its top plate on the limit track
set tie_x [expr {$cap_left + 10.0}]
lassign [dict get $nmos_bands vss] low high
set low [expr {max($low, $cap_bottom + 0.2)}]
rect metal4 [expr {$tie_x - 1.0}] $low [expr {$tie_x + 1.0}] $high
foreach layer {via3 via4} {
    via $layer [expr {$tie_x - 0.8}] [expr {$low + 0.1}] [expr {$tie_x + 0.8}] [expr {$high - 0.1}]
}
drop_down limit $pad_x $pad_top 0.6

# Gate tracks, the NMOS gates carried down to the channel on metal3 past the small PMOS row
set gn_x [dict create gn1 [expr {$pmos_end + 1.0}] gn2 [expr {$pmos_end + 2.0}]]
dict for {net y} $gp_tracks {
    rect metal2 [expr {$array_left + 0.3}] [expr {$y - 0.25}] [expr {$array_right - 0.3}] [expr {$y + 0.25}]
}
dict for {net y} $gn_tracks {
    set x [dict get $gn_x $net]
    rect metal2 [expr {$nmos_left + 0.3}] [expr {$y - 0.25}] [expr {$nmos_right - 0.3}] [expr {$y + 0.25}]
    set y_track [dict get $track_y $net]
    rect metal3 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via2 $x $y
    cut via3 $x $y_track
    extend_span $net $x
}

draw_tracks $tracks {} 0.0
paint_vias

# Ports

proc port_label {index net layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

proc band_middle {bands net} {
    lassign [dict get $bands $net] low high
    return [expr {($low + $high) / 2.0}]
}

port_label 1 ac1 metal4 $left [band_middle $pmos_bands ac1]
port_label 2 ac2 metal4 [dict get $bar_x ac2] [band_middle $pmos_bands ac2]
port_label 3 vrect metal3 [expr {$n_left + 2.0}] [band_middle $pmos_bands vrect]
port_label 4 vss metal3 [expr {$left + 2.0}] [band_middle $nmos_bands vss]
port_label 5 gp1 metal2 [expr {$array_left + 1.0}] [dict get $gp_tracks gp1]
port_label 6 gp2 metal2 [expr {$array_left + 1.0}] [dict get $gp_tracks gp2]

rows_end rect_bridge
