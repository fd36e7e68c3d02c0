# rect_comparator layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rect_comparator.tcl

source [file join [file dirname [file normalize [info script]]] rows.tcl]
rows_begin rect_comparator

# The common-gate input sits at the left in three islands: MP1 in two halves on vrect,
# around MP2 between the halves of MP3 on ac, each end with a dummy, so that MP1 against
# MP2 + MP3 and MP2 against MP3 share one centroid. The PMOS row ends with the driver.
set pmos_row {
    {well vrect}
    gap
    {DP1 pmos 4 0.5 1 vrect vrect vrect}
    {MP1A pmos 4 0.5 1 cg cg vrect}
    {well ac}
    gap
    {DP2 pmos 3.375 0.5 1 ac ac ac}
    {MP3A pmos 3.375 0.5 1 x1b cg ac}
    {MP2 pmos 1.25 0.5 1 x1 cg ac}
    {MP3B pmos 3.375 0.5 1 ac cg x1b}
    {DP3 pmos 3.375 0.5 1 ac ac ac}
    gap
    {well vrect}
    {MP1B pmos 4 0.5 1 vrect cg cg}
    {DP4 pmos 4 0.5 1 vrect vrect vrect}
    gap
    {well vctl}
    gap
    {DP5 pmos 2 0.5 1 vctl vctl vctl}
    {MP5 pmos 2 0.5 1 y pb vctl}
    {MP6 pmos 2 0.5 1 y pb vctl}
    {MP4 pmos 2 0.5 1 pb pb vctl}
    {MP7 pmos 2 0.5 1 y pb vctl}
    {DP6 pmos 2 0.5 1 vctl vctl vctl}
    gap
    {MP8 pmos 1 2 1 al acl vctl}
    {MP25 pmos 0.5 2 1 acl al vctl}
    {MP9 pmos 2 0.5 1 ap2 al vctl}
    {MP10 pmos 2 0.5 1 arm_n arm ap2}
    {MP11 pmos 2 0.5 1 arm_n toff_in ap2}
    {MP12 pmos 2 0.5 1 arm arm_n vctl}
    gap
    {MP13 pmos 4 0.5 1 ap4 y vctl}
    {MP14 pmos 4 0.5 1 on arm_n ap4}
    {MP15 pmos 4 0.5 1 on on_n ap4}
    {MP16 pmos 2 0.5 1 on_n on vctl}
    {MP17 pmos 2 0.5 1 toff_out on vctl}
    {MP18 pmos 2 0.5 1 ton toff_in vctl}
    gap
    {MP19 pmos 6 0.5 1 op6 on vctl}
    {MP20 pmos 6 0.5 1 gd ton op6}
    {MP21 pmos 6 0.5 1 gd en_hv vctl}
    {MP27 pmos 2 0.5 1 g1_pmos en_hv vctl}
    {MP28 pmos 2 0.5 1 en_n en_hv vctl}
    {MP29 pmos 4 0.5 1 hold_src en_hv vctl}
    gap
    {MP30 pmos 12 0.5 4 gp gp hold_src}
    {MP22 pmos 10 0.5 2 g1 gd vctl}
    {MP26 pmos 10 0.5 2 g1_pmos gd vctl}
    gap
    {MP23 pmos 10 0.5 12 gp g1_pmos vctl}
    gap
}

# MN5, the 2:1 copy of x1, is split around its diode MN4, and the two vbn mirror
# units sit between dummies
set nmos_row {
    gap
    {MN1 nmos 1 0.6 1 x1b on_n x1}
    {MN2 nmos 1 0.6 1 x1b on vss}
    gap
    {DN1 nmos 2 0.6 1 vss vss vss}
    {MN5A nmos 2 0.6 1 y x1 vss}
    {MN4 nmos 2 0.6 1 x1 x1 vss}
    {MN5B nmos 2 0.6 1 vss x1 y}
    {DN2 nmos 2 0.6 1 vss vss vss}
    gap
    {MN7 nmos 1 0.6 1 ac vctl acl}
    {MN8 nmos 2 0.6 1 al acl vss}
    gap
    {DN3 nmos 4 2 1 vss vss vss}
    {MN3 nmos 4 2 1 cg vbn vss}
    {MN6 nmos 4 2 1 pb vbn vss}
    {DN4 nmos 4 2 1 vss vss vss}
    gap
    {MN9 nmos 1 0.6 1 arm_n arm ao1}
    {MN10 nmos 1 0.6 1 ao1 toff_in vss}
    {MN11 nmos 1 0.6 1 arm_n al vss}
    {MN12 nmos 1 0.6 1 arm arm_n vss}
    gap
    {MN13 nmos 2 0.6 1 on arm_n ao3}
    {MN14 nmos 2 0.6 1 ao3 on_n vss}
    {MN15 nmos 2 0.6 1 on y vss}
    {MN16 nmos 1 0.6 1 on_n on vss}
    {MN17 nmos 1 0.6 1 toff_out on vss}
    {MN18 nmos 1 0.6 1 ton toff_in vss}
    gap
    {MN19 nmos 3 0.6 1 gd on oa5}
    {MN20 nmos 3 0.6 1 gd ton oa5}
    {MN21 nmos 3 0.6 1 oa5 en_hv vss}
    {MN27 nmos 1 0.6 1 en_n en_hv vss}
    gap
    {MN28 nmos 2 0.6 1 gp en_n hold_sink}
    {MN29 nmos 0.5 50 1 hold_sink vctl vss}
    {MN30 nmos 5 0.6 2 hold_cap en_n vss}
    gap
    {MN25 nmos 10 0.6 2 g1_pmos gd nand_mid}
    {MN26 nmos 10 0.6 2 nand_mid en_hv vss}
    {MN22 nmos 5 0.6 2 g1 gd vss}
    gap
    {MN23 nmos 5 0.6 12 gp g1 vss}
    gap
}

# Channel tracks from the bottom (NMOS side) up. The capacitor plates come up from below
# on metal5, so their nets lie lowest. gp carries the switch gate's charge and gets a rail.
set tracks {
    vss hold_cap gp cg vrect
    ao1 ao3 oa5 nand_mid hold_sink
    vbn x1 x1b acl al ac arm arm_n on on_n y
    toff_in toff_out ton gd g1 g1_pmos en_hv en_n pb
    ap2 ap4 op6 hold_src vctl
}
set rails {vss gp vctl}
set quiet {cg x1 x1b}
set ports {ac vrect vctl vss vbn en_hv toff_in toff_out gp}

# The guard strip under the input islands needs room above the top track
set channel_bottom -1.0
set channel_top [expr {[channel $tracks $rails $quiet] + 2.0}]

lassign [place_row $nmos_row [snap $channel_bottom] top vss] nmos_boxes nmos_terminals nmos_taps nmos_end
lassign [place_row $pmos_row [snap $channel_top] bottom vctl] pmos_boxes pmos_terminals pmos_taps pmos_end wells
set device_right [expr {max($nmos_end, $pmos_end)}]
set nmos_bottom [row_bottom $nmos_boxes]
set pmos_top [row_top $pmos_boxes]

stub_row nmos $nmos_terminals
stub_row pmos $pmos_terminals

# Substrate ring, well islands and the guard around the input

set ptap_y [snap [expr {$nmos_bottom - 1.0}]]
set ntap_y [snap [expr {$pmos_top + 1.0}]]
set ring_top [expr {$ntap_y + 3.0}]
set array_top [expr {$ptap_y - 2.0}]
set array_bottom [expr {$array_top - 16.2}]
set margin 2.0
set left [expr {-$margin}]
set right [expr {$device_right + $margin}]

substrate_ring $left [expr {$array_bottom - 2.0}] $right $ring_top $ptap_y
foreach well $wells {
    lassign $well body x1 x2
    well_island $x1 $x2 $channel_top $ntap_y
}

# The ac island's drains are the emitters of vertical PNPs, so the input islands are
# ringed by substrate ties, with a column between each pair of islands
set guard_y [snap [expr {$channel_top - 1.0}]]
set boundaries {}
foreach well [lrange $wells 0 end-1] next [lrange $wells 1 end] {
    lappend boundaries [snap [expr {([lindex $well 2] + [lindex $next 1]) / 2.0}]]
}
substrate_ring $left $guard_y [lindex $boundaries 2] $ring_top
foreach x [lrange $boundaries 0 1] {
    tap_column hvpsubdiff hvpsubdiffcont $x $guard_y $ring_top
}

tap_stubs nmos $nmos_taps $ptap_y
tap_stubs pmos $pmos_taps $ntap_y

# Capacitors under the NMOS row

# C2 is drawn as two halves in parallel to keep the array low
set x [mim_cap C1 3.0 $array_top 10 10 cg vrect $pmos_terminals]
set x [mim_cap C2A [expr {$x + 4.8}] $array_top 30 15 gp hold_cap $pmos_terminals]
mim_cap C2B [expr {$x + 4.8}] $array_top 30 15 gp hold_cap $pmos_terminals

# Tracks and ports

draw_tracks $tracks $ports [expr {$left + 1.2}]
paint_vias
label_ports $ports [expr {$left + 1.2}]
rows_end rect_comparator
