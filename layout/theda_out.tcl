# THEDA output stage (theda_out): placement, taps and wiring, written to build/layout/theda_out.gds

# sizes, as in cells/theda_out.spice
set out_l 4
set mp_finger_w 8
set mfp_finger_w 4
set mn_finger_w 2
set mfn_finger_w 1
set cascode_w 4
set cascode_l 2
set source_l 10
set source_p_w 10
set source_n_w 5
set switch_w 1
set switch_l 0.5
set miller_w 50
set miller_l 45
set null_w 1
set null_l 60

# spacings
set finger_space 0.23
set strap_inset 0.125
set gate_strap_w 0.28
set track_first 1.0
set track_pitch 0.6
set track_w 0.3
set band_to_row 0.95
set column_pitch 0.6
set column_w 0.3
set ring_to_row 0.75
set ring_to_column 1.0
set well_over 0.62
set strap_w 2.0
set strap_to_track 1.9
# A p-tie sits 0.62 um outside a well (NW.f1), which reaches 0.62 um past its n-tap ring.
set tie_to_tap 1.8
set pin_pitch 1.2
set resistor_pitch 2.5
set resistor_to_caps 3.0
set cap_space 0.6
set out_bar_h 4.0

drc off
undo disable
set root [pwd]
source [file join $root layout draw.tcl]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# fingers
# A finger is {device W L drain gate source}. A dummy's terminals all sit on its supply.
set dp [list dummy $mp_finger_w $out_l VDD VDD VDD]
set mp [list MP $mp_finger_w $out_l OUT GP VDD]
set mdp1 [list MDP1 $mp_finger_w $out_l pa pa VDD]
set dfp [list dummy $mfp_finger_w $out_l VDD VDD VDD]
set mfp [list MFP $mfp_finger_w $out_l GN VFP GP]
set mdp2 [list MDP2 $mfp_finger_w $out_l VFP VFP pa]
set msp0 [list MSP0 $source_p_w $source_l sp VBP VDD]
set msp [list MSP $source_p_w $source_l VFN VBPC sp]
set moffp [list MOFFP $switch_w $switch_l GP EN_H VDD]
set mofffp [list MOFFFP $switch_w $switch_l VFP EN_H VDD]

set dn [list dummy $mn_finger_w $out_l VSS VSS VSS]
set mn [list MN $mn_finger_w $out_l OUT GN VSS]
set mdn1 [list MDN1 $mn_finger_w $out_l na na VSS]
set dfn [list dummy $mfn_finger_w $out_l VSS VSS VSS]
set mfn [list MFN $mfn_finger_w $out_l fnd VFN GN]
set mdn2 [list MDN2 $mfn_finger_w $out_l VFN VFN na]
set mfnc [list MFNC $cascode_w $cascode_l GP VBP fnd]
set msn0 [list MSN0 $source_n_w $source_l sn VBN VSS]
set msn [list MSN $source_n_w $source_l VFP VBNC sn]
set moffn [list MOFFN $switch_w $switch_l GN EN_HB VSS]
set mofffn [list MOFFFN $switch_w $switch_l VFN EN_HB VSS]

# rows, bottom to top
# Each stack diode has two fingers among those of the device that it sets, in the same row,
# placed so that the row reads the same from either end: the diode's centroid falls on its
# partner's.
set mp_half [lrepeat 4 $mp]
set mn_half [lrepeat 4 $mn]
set rows [list \
    N3 n [list $moffn $mofffn $msn0 $msn] \
    N1 n [concat [list $dn $mn $mn $mn $mdn1] $mn_half $mn_half [list $mdn1 $mn $mn $mn $dn]] \
    N2 n [list $dfn $mfn $mdn2 $mfn $mfn $mdn2 $mfn $dfn $mfnc] \
    P2 p [list $dfp $mfp $mdp2 $mfp $mfp $mdp2 $mfp $dfp] \
    P1 p [concat [list $dp $mp $mp $mp $mdp1] $mp_half $mp_half [list $mdp1 $mp $mp $mp $dp]] \
    P3 p [list $moffp $mofffp $msp0 $msp]]

# nets with a Metal4 column west of the rings, from the rings outwards
set west_columns {VDD VSS pa na VFP VFN GP GN VBP VBPC VBN VBNC EN_H EN_HB}
# tracks of a row from the bottom up
set track_order {VSS VDD OUT GP GN pa na VFP VFN sp sn fnd VBP VBPC VBN VBNC EN_H EN_HB}

foreach {row kind fingers} $rows {
    foreach finger $fingers {
        unit_cell theda_out $kind [lindex $finger 1] [lindex $finger 2]
    }
}

# placement
# Fingers stand on the row's bottom line, gate contacts up. Left and right contacts
# alternate between drain and source along a row, so neighbours are mirror images. Every
# contact reaches the row's tracks above it on a Metal2 strap.
array set row_points {}
array set row_bottom {}
array set row_top {}
array set row_right {}
array set track_y {}
array set device_places {}

proc place_row {row kind y fingers} {
    global unit_box row_points row_bottom row_top row_right device_places finger_space strap_inset
    set row_bottom($row) $y
    set row_points($row) {}
    set x 0
    set top $y
    set flip 1
    foreach finger $fingers {
        lassign $finger device w l drain gate source
        set cell [unit_cell theda_out $kind $w $l]
        lassign $unit_box($kind,$w,$l) bx1 by1 bx2 by2
        set width [expr {$bx2 - $bx1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap [expr {$x - $bx1}]] [snap [expr {$y - $by1}]]
        if {$flip} {
            lassign [list $source $drain] left right
        } else {
            lassign [list $drain $source] left right
        }
        set finger_top [expr {$y + $w}]
        lappend row_points($row) [list $left [expr {$x + $strap_inset}] [expr {$finger_top - 0.22}] sd]
        lappend row_points($row) [list $gate [expr {$x + $width / 2.0}] [expr {$finger_top + 0.075}] gate]
        lappend row_points($row) [list $right [expr {$x + $width - $strap_inset}] [expr {$finger_top - 0.22}] sd]
        lappend device_places($device) [list [expr {$x + $width / 2.0}] [expr {$y + $w / 2.0}]]
        set top [expr {max($top, $finger_top)}]
        set flip [expr {1 - $flip}]
        set x [expr {$x + $width + $finger_space}]
    }
    set row_top($row) $top
    set row_right($row) [expr {$x - $finger_space}]
}

# one track for every net of a row, in the order of track_order
proc row_nets {row} {
    global row_points track_order
    set nets {}
    foreach point $row_points($row) {
        set net [lindex $point 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set ranked {}
    foreach net $nets {
        lappend ranked [list [lsearch -exact $track_order $net] $net]
    }
    set ordered {}
    foreach item [lsort -integer -index 0 $ranked] {lappend ordered [lindex $item 1]}
    return $ordered
}

load theda_out_devices -silent
set y 0
set sub_bottom $y
set y [expr {$y + $ring_to_row + $tap_w / 2.0}]
foreach {row kind fingers} $rows {
    if {$row eq "P2"} {
        set sub_top [expr {$last_track + $track_pitch}]
        set gp_y $sub_top
        set gn_y [expr {$gp_y + $pin_pitch}]
        set well_bottom [expr {$sub_top + $tie_to_tap}]
        set y [expr {$well_bottom + $ring_to_row + $tap_w / 2.0}]
    }
    place_row $row $kind $y $fingers
    set track [expr {$row_top($row) + $track_first}]
    foreach net [row_nets $row] {
        set track_y($row,$net) $track
        set last_track $track
        set track [expr {$track + $track_pitch}]
    }
    set y [expr {$last_track + $track_w / 2.0 + $band_to_row}]
}
set well_top [expr {$last_track + $strap_to_track}]

# centroids of the ratio groups
foreach {group first second} {output-PMOS MP MDP1 floating-PMOS MFP MDP2 output-NMOS MN MDN1 floating-NMOS MFN MDN2} {
    foreach device [list $first $second] {
        print_centroid $group $device $device_places($device)
    }
}

# Miller capacitors and nulling resistors
# The capacitors stand one above the other east of the rows, their top plates on OUT. Each
# resistor runs beside them from its capacitor's bottom plate to the gate that it serves.
set rows_right 0
foreach {row kind fingers} $rows {set rows_right [expr {max($rows_right, $row_right($row))}]}
set ring_left [expr {-$ring_to_row - $tap_w / 2.0}]
set ring_right [expr {$rows_right + $ring_to_row + $tap_w / 2.0}]
set out_x [expr {$ring_right + $tap_w / 2.0 + $ring_to_column}]
set resistor_gp_x [expr {$out_x + 2 * $resistor_pitch}]
set resistor_gn_x [expr {$resistor_gp_x + $resistor_pitch}]

load theda_out_miller -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $miller_w l $miller_l nx 1 ny 1 doports 0]]
select top cell
set cap_box [box values]
set cap_h [expr {[lindex $cap_box 3] - [lindex $cap_box 1]}]
set cap_half_w [expr {[lindex $cap_box 2]}]

# The resistor stays a cell of its own, which carries its EXTBlock (Rppd.d: 0.18 um
# around the poly).
load theda_out_null -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    [list w $null_w l $null_l m 1 nx 1 guard 0 bar 0 doports 0]]
select top cell
set resistor_half_h [lindex [box values] 3]
set half_w [expr {$null_w / 2.0 + 0.18}]
set half_h [expr {$resistor_half_h + 0.18}]
mask_hint EXTBLOCK -$half_w -$half_h $half_w $half_h
# contact head centre from the resistor's centre
set resistor_end [expr {$null_l / 2.0 + 0.24}]

set cap_x [expr {$resistor_gn_x + $resistor_to_caps + $cap_half_w}]
set cap_gn_y [expr {$sub_bottom + $cap_h / 2.0}]
set cap_gp_y [expr {$cap_gn_y + $cap_h + $cap_space}]
set gap_y [expr {$cap_gn_y + ($cap_h + $cap_space) / 2.0}]
set resistor_gp_y [expr {$cap_gp_y + $cap_h / 2.0 - 1.0 - $resistor_half_h}]
set resistor_gn_y [expr {$cap_gn_y - $cap_h / 2.0 + 1.0 + $resistor_half_h}]

load theda_out_devices
foreach y [list $cap_gp_y $cap_gn_y] {
    box values 0 0 0 0
    getcell theda_out_miller child 0 0 parent [snap $cap_x] [snap $y]
}

# flatten so that implants and the thick-oxide marker merge across fingers
select top cell
flatten theda_out
load theda_out
select clear
foreach {x y} [list $resistor_gp_x $resistor_gp_y $resistor_gn_x $resistor_gn_y] {
    box values 0 0 0 0
    getcell theda_out_null child 0 0 parent [snap $x] [snap $y]
}

# rings
# An n-tap ring at VDD around the PMOS rows and a p-tap ring at VSS around the NMOS rows.
tap_ring p $ring_left $sub_bottom $ring_right $sub_top
lassign [tap_ring n $ring_left $well_bottom $ring_right $well_top] x1 y1 x2 y2
paint_box nwell [expr {$x1 - $well_over}] [expr {$y1 - $well_over}] \
    [expr {$x2 + $well_over}] [expr {$y2 + $well_over}]

# thick-oxide marker over both rings
# Magic grows the marker from each finger and tap, and on the longer rows it left slivers
# 0.13 um wide beside the ring sides (TGO.e, TGO.f). One hint box fills the whole area,
# 0.27 um beyond the rings' diffusion as the generated marker is.
mask_hint THKOX [expr {$ring_left - $tap_w / 2.0 - 0.27}] [expr {$sub_bottom - $tap_w / 2.0 - 0.27}] \
    [expr {$ring_right + $tap_w / 2.0 + 0.27}] [expr {$well_top + $tap_w / 2.0 + 0.27}]

# columns
set column_x {}
for {set i 0} {$i < [llength $west_columns]} {incr i} {
    lappend column_x [expr {$ring_left - $tap_w / 2.0 - $ring_to_column - $i * $column_pitch}]
}
set west_edge [expr {[lindex $column_x end] - $ring_to_column}]
array set column_at {}
foreach net $west_columns x $column_x {set column_at($net) $x}
set column_at(OUT) $out_x

# supply straps over the outer ring sides, joined to the rings every micron
set strap_left $west_edge
set strap_right [expr {$out_x + $ring_to_column}]
foreach {net y} [list VSS $sub_bottom VDD $well_top] {
    paint_box m3 $strap_left [expr {$y - $strap_w / 2.0}] $strap_right [expr {$y + $strap_w / 2.0}]
    paint_box m2 $ring_left [expr {$y - 0.15}] $ring_right [expr {$y + 0.15}]
    for {set x [expr {$ring_left + 0.5}]} {$x < $ring_right - 0.3} {set x [expr {$x + 1.0}]} {
        via_box via1 $x $y
        via_box via2 $x $y
    }
    set strap_y($net) $y
}

# straps and tracks
foreach {row kind fingers} $rows {
    array unset reach
    foreach point $row_points($row) {
        lassign $point net x y type
        set track $track_y($row,$net)
        if {$type eq "sd"} {
            paint_box m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$track + 0.15}]
            via_box via1 $x $y
        } else {
            set half [expr {$gate_strap_w / 2.0}]
            paint_box m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track + 0.15}]
        }
        via_box via2 $x $track
        lappend reach($net) $x
    }
    foreach net [array names reach] {
        set xs $reach($net)
        if {[info exists column_at($net)]} {lappend xs $column_at($net)}
        set xs [lsort -real $xs]
        set y $track_y($row,$net)
        paint_box m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $track_w / 2.0}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + $track_w / 2.0}]
    }
}

# GP and GN
# Both enter on the west edge, which faces theda_gm, 1.2 um apart as the Gm stage brings
# them, and run east between the rings to their nulling resistors.
set resistor_gp_low [expr {$resistor_gp_y - $resistor_end}]
set resistor_gn_high [expr {$resistor_gn_y + $resistor_end}]
foreach {net y x end_y} [list GP $gp_y $resistor_gp_x $resistor_gp_low GN $gn_y $resistor_gn_x $resistor_gn_high] {
    paint_box m3 $west_edge [expr {$y - $track_w / 2.0}] [expr {$x + 0.15}] [expr {$y + $track_w / 2.0}]
    set middle_y($net) $y
    via_box via3 $x $y
    paint_box m4 [expr {$x - $column_w / 2.0}] [expr {min($y, $end_y) - 0.15}] \
        [expr {$x + $column_w / 2.0}] [expr {max($y, $end_y) + 0.15}]
    via_stack m2 m4 $x $end_y
}

# columns joined to their tracks
foreach net [concat $west_columns OUT] {
    set x $column_at($net)
    set ys {}
    foreach {row kind fingers} $rows {
        if {[info exists track_y($row,$net)]} {
            lappend ys $track_y($row,$net)
            via_box via3 $x $track_y($row,$net)
        }
    }
    if {[info exists strap_y($net)]} {
        lappend ys $strap_y($net)
        via_box via3 $x $strap_y($net)
    }
    if {[info exists middle_y($net)]} {
        lappend ys $middle_y($net)
        via_box via3 $x $middle_y($net)
    }
    if {$net eq "OUT"} {lappend ys $gap_y}
    set ys [lsort -real $ys]
    set low [expr {[lindex $ys 0] - 0.15}]
    set high [expr {[lindex $ys end] + 0.15}]
    # a column with one track is a pin, long enough to land on
    if {$high - $low < 2.0} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 1.0}]
        set high [expr {$middle + 1.0}]
    }
    paint_box m4 [expr {$x - $column_w / 2.0}] $low [expr {$x + $column_w / 2.0}] $high
    set column_span($net) [list $low $high]
}

# OUT to the top plates
# TopMetal1 runs from the OUT column over the resistors and across the gap between the
# capacitors, joining both top plates, to the east edge.
set land_x [expr {$out_x + 1.2}]
paint_box m5 [expr {$out_x - 0.3}] [expr {$gap_y - 0.31}] [expr {$land_x + 0.31}] [expr {$gap_y + 0.31}]
via_box via4 $out_x $gap_y
via_stack m5 m6 $land_x $gap_y
set east_edge [expr {$cap_x + $cap_half_w + 2.0}]
paint_box m6 [expr {$land_x - 0.82}] [expr {$gap_y - $out_bar_h / 2.0}] \
    $east_edge [expr {$gap_y + $out_bar_h / 2.0}]

# resistor heads on the bottom plates
foreach {x y} [list $resistor_gp_x [expr {$resistor_gp_y + $resistor_end}] \
                    $resistor_gn_x [expr {$resistor_gn_y - $resistor_end}]] {
    via_stack m2 m5 $x $y
    paint_box m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$cap_x - $cap_half_w + 0.5}] [expr {$y + 0.5}]
}

# labels
# Ports are numbered in the subcircuit's order; the inner nets get plain labels for probes.
# Labels keep 0.3 um off the vias, since Magic moves a label on a via to the via's layer.
set ports {VDD VSS VBP VBPC VBN VBNC GP GN OUT EN_H EN_HB}
array set spot {}
foreach net $west_columns {
    set spot($net) [list $column_at($net) [expr {[lindex $column_span($net) 0] + 0.3}] m4]
}
foreach net {VDD VSS} {set spot($net) [list [expr {$west_edge + 1.0}] $strap_y($net) m3]}
foreach net {GP GN} {set spot($net) [list [expr {$west_edge + 0.2}] $middle_y($net) m3]}
set spot(OUT) [list [expr {$east_edge - 1.0}] $gap_y m6]
foreach {net row} {sn N3 sp P3 fnd N2} {
    set xs {}
    foreach point $row_points($row) {
        if {[lindex $point 0] eq $net} {lappend xs [lindex $point 1]}
    }
    set spot($net) [list [expr {[lindex [lsort -real $xs] 0] + 0.3}] $track_y($row,$net) m3]
}
set spot(c1) [list $cap_x [expr {$cap_gp_y + $cap_h / 4.0}] m5]
set spot(c2) [list $cap_x [expr {$cap_gn_y - $cap_h / 4.0}] m5]

set index 1
foreach net $ports {
    metal_label $net {*}$spot($net) $index
    incr index
}
foreach net {VFP VFN pa na sn sp fnd c1 c2} {
    metal_label $net {*}$spot($net)
}

# output
# Checked with signoff (kit DRC deck on one thread, Magic and netgen LVS, extraction).
# Antenna and density rules were not run.
print_size theda_out
save theda_out
gds write theda_out.gds
cd $root
quit -noprompt
