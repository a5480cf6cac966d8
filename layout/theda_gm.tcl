# THEDA Gm stage (theda_gm): placement, taps and wiring, written to build/layout/theda_gm.gds

# sizes
set finger_w 10
set quad_l 5
set long_l 10
set cascode_l 2
set finger_space 0.23
set track_pitch_min 0.6
set track_pitch_max 1.2
set track_w 0.3
set track_first 0.5
set column_pitch 0.6
set column_w 0.3
set tap_w 0.4
set tap_metal_w 0.3
set row_to_strip 0.85
set strip_to_row 0.8
set ring_to_row 0.75
set well_over 0.62
# Half wells on different nets need 1.8 um of p-well between them, and every well
# reaches 0.62 um past its fingers.
set quad_gap 3.2
set quad_half_gap 3.2
set nmos_to_quad 1.8
# A p-tie sits 0.62 um outside a well (NW.f1), which reaches 0.62 um past its fingers or
# its n-tap ring, and wells on different nets stay 1.8 um apart (NW.b1).
set quad_to_tie 1.6
set tie_to_tap 1.8

drc off
undo disable
set root [pwd]
file mkdir [file join $root build layout]
cd [file join $root build layout]
source [file join $root layout draw.tcl]

# unit fingers
# The kit's procedures always draw at the origin, so every finger type is a cell of
# its own, placed by instance and flattened before the wiring is painted. Source and
# drain get no Metal2 strip, because a 10 um strip beside the gate strap coupled every
# drain to its own gate; each contact column reaches its track through one via.
array set unit_bottom {}

proc finger_cell {kind l} {
    global unit_box unit_bottom finger_w
    set name [unit_cell theda_gm $kind $finger_w $l]
    set unit_bottom($kind$l) [lindex $unit_box($kind,$finger_w,$l) 1]
    return $name
}

# rows
# A finger is {L drain gate source}. Left and right contacts alternate between drain
# and source along a row, so neighbours are mirror images. A dummy's gate is a tie.
proc finger_width {l} {return [expr {$l + 0.68}]}

proc segment_width {fingers} {
    global finger_space
    set total 0
    foreach finger $fingers {
        set total [expr {$total + [finger_width [lindex $finger 0]] + $finger_space}]
    }
    return [expr {$total - $finger_space}]
}

set finger_places {}
array set row_bottom {}
array set row_points {}
array set row_extent {}
set row_order {}

proc place_row {row kind y segments} {
    global row_bottom row_points row_extent row_order unit_bottom
    global finger_space finger_w finger_places
    lappend row_order $row
    set row_bottom($row) $y
    set row_points($row) {}
    set xmin 1e9
    set xmax -1e9
    foreach {x0 fingers} $segments {
        set x $x0
        set flip 1
        foreach finger $fingers {
            lassign $finger l drain gate source
            set width [finger_width $l]
            set centre [expr {$x + $width / 2.0}]
            set cell [finger_cell $kind $l]
            set origin [expr {$y - $unit_bottom($kind$l)}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [snap $centre] [snap $origin]
            if {$flip} {
                set left $source
                set right $drain
            } else {
                set left $drain
                set right $source
            }
            lappend row_points($row) [list $left [expr {$x + 0.15}] sd]
            if {$drain eq $gate && $gate eq $source} {
                lappend row_points($row) [list $gate $centre tie]
            } else {
                lappend row_points($row) [list $gate $centre gate]
            }
            lappend finger_places [list $drain $gate $source $centre [expr {$y + $finger_w / 2.0}]]
            lappend row_points($row) [list $right [expr {$x + $width - 0.15}] sd]
            set flip [expr {1 - $flip}]
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x + $width)}]
            set x [expr {$x + $width + $finger_space}]
        }
    }
    set row_extent($row) [list $xmin $xmax]
}

proc centred {fingers} {
    return [list [expr {-[segment_width $fingers] / 2.0}] $fingers]
}

proc quad_halves {left right} {
    global quad_gap
    return [list [expr {-$quad_gap / 2.0 - [segment_width $left]}] $left \
                 [expr {$quad_gap / 2.0}] $right]
}

# finger lists
proc repeat {count finger} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out $finger}
    return $out
}

proc pattern {string a b {c {}}} {
    set out {}
    foreach letter [split $string ""] {
        lappend out [dict get [list A $a B $b C $c] $letter]
    }
    return $out
}

set dvdd [list $long_l VDD VDD VDD]
set dvss [list $long_l VSS VSS VSS]

# tails, one stack level a row, tail 1 as A and tail 2 as B
set p1 [concat [list $dvdd] [pattern ABBAABBAABBA "$long_l t1 VBP t1s1" "$long_l t2 VBP t2s1"] [list $dvdd]]
set p2 [concat [list $dvdd] [pattern ABBAABBAABBA "$long_l t1s1 VBP t1s2" "$long_l t2s1 VBP t2s2"] [list $dvdd]]
set p3 [concat [list $dvdd] [pattern ABBAABBAABBA "$long_l t1s2 VBP VDD" "$long_l t2s2 VBP VDD"] [list $dvdd]]

# tail cascodes with their own dummies
set p4 [concat [list $dvdd] \
    [pattern ABBA "$long_l S1 VBPC t1" "$long_l S2 VBPC t2"] [list $dvdd]]

# turn-round diode between GP source halves A and B, one stack level at a time
set trc [list $long_l TR VBPC trs]
set gpc [list $cascode_l GP VBPO gps]
set pg [concat [repeat 4 $trc] [list $dvdd] \
    [pattern ACBBCA "$long_l gps TR gpa" "$long_l gps TR gpb" "$long_l trs TR tr1"] \
    [pattern ACBBCA "$long_l gpa TR VDD" "$long_l gpb TR VDD" "$long_l tr1 TR VDD"] \
    [list $dvdd] [repeat 8 $gpc]]

# quad: sub-rows a and b of each half well give M?A and M?B one centroid
proc quad_row {rowpattern a b well} {
    global quad_l
    set dummy [list $quad_l $well $well $well]
    return [concat [list $dummy] [pattern $rowpattern $a $b] [list $dummy]]
}
set m1a [list $quad_l X INP S1]
set m1b [list $quad_l Y INN S1]
set m2a [list $quad_l Y FB S2]
set m2b [list $quad_l X REF S2]
set w1a [quad_row ABBAABBAAB $m1a $m1b S1]
set w1b [quad_row BAABBAABBA $m1a $m1b S1]
set w2a [quad_row ABBAABBAAB $m2a $m2b S2]
set w2b [quad_row BAABBAABBA $m2a $m2b S2]

# X mirror: diode and output interleaved, cascodes at the row ends
set nx [concat [list [list $long_l TR VBNC xo] [list $long_l X VBNC xs] $dvss] \
    [pattern ABBA "$long_l xs X xd1" "$long_l xo X xo1"] \
    [pattern ABBA "$long_l xd1 X xd2" "$long_l xo1 X xo2"] \
    [pattern ABBA "$long_l xd2 X VSS" "$long_l xo2 X VSS"] \
    [list $dvss [list $long_l Y VBNC ys]] [repeat 2 [list $cascode_l GN VBNO gns]]]

# Y mirror: diode between output halves A and B
set ny [concat [list $dvss] \
    [pattern ACBBCA "$long_l gns Y yoa1" "$long_l gns Y yob1" "$long_l ys Y yd1"] \
    [pattern ACBBCA "$long_l yoa1 Y yoa2" "$long_l yob1 Y yob2" "$long_l yd1 Y yd2"] \
    [pattern ACBBCA "$long_l yoa2 Y VSS" "$long_l yob2 Y VSS" "$long_l yd2 Y VSS"] [list $dvss]]

# vertical plan, bottom to top
set strips {}
proc strip {net kind y} {
    global strips
    lappend strips [list $net $kind $y]
}

foreach {kind l} [list p $quad_l p $long_l p $cascode_l n $long_l n $cascode_l] {
    finger_cell $kind $l
}

load theda_gm_devices -silent
set y 0
set pg_bottom_strip $y
strip VDD n $y
set y [expr {$y + $strip_to_row}]
place_row PG p $y [centred $pg]
set y [expr {$y + $finger_w + $row_to_strip}]
set pg_top_strip $y
strip VDD n $y

set y [expr {$pg_top_strip + $tie_to_tap}]
set nmos_bottom_strip $y
strip VSS p $y
set y [expr {$y + $strip_to_row}]
foreach {row fingers} [list NX $nx NY $ny] {
    place_row $row n $y [centred $fingers]
    set y [expr {$y + $finger_w + $row_to_strip}]
    strip VSS p $y
    set nmos_top_strip $y
    set y [expr {$y + $strip_to_row}]
}

set y [expr {$nmos_top_strip + $nmos_to_quad}]
place_row Q4 p $y [quad_halves $w2b $w1b]
set y [expr {$y + $finger_w + $row_to_strip}]
set quad_strip_low $y
set y [expr {$y + $strip_to_row}]
place_row Q3 p $y [quad_halves $w2a $w1a]
set y [expr {$y + $finger_w + $quad_half_gap}]
place_row Q2 p $y [quad_halves $w1b $w2b]
set y [expr {$y + $finger_w + $row_to_strip}]
set quad_strip_high $y
set y [expr {$y + $strip_to_row}]
place_row Q1 p $y [quad_halves $w1a $w2a]
set quad_top [expr {$y + $finger_w}]
set quad_tie_top [expr {$quad_top + $quad_to_tie}]

set vdd_bottom_strip [expr {$quad_tie_top + $tie_to_tap}]
strip VDD n $vdd_bottom_strip
set y [expr {$vdd_bottom_strip + $strip_to_row}]
foreach {row fingers} [list P4 $p4 P1 $p1 P2 $p2 P3 $p3] {
    place_row $row p $y [centred $fingers]
    set y [expr {$y + $finger_w + $row_to_strip}]
    strip VDD n $y
    set vdd_top_strip $y
    set y [expr {$y + $strip_to_row}]
}

# centroids of the matched groups, printed for the log
proc centroid {group member test} {
    global finger_places
    set count 0
    set sx 0
    set sy 0
    foreach place $finger_places {
        lassign $place drain gate source x y
        if {[eval $test]} {
            incr count
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
    }
    puts [format "centroid %s %s: %d fingers at %.3f %.3f" $group $member $count \
        [expr {$sx / $count}] [expr {$sy / $count}]]
}

proc stack_test {gate pattern} {
    return [list expr "\$gate eq \"$gate\" && (\[string match $pattern \$drain\] || \[string match $pattern \$source\])"]
}

foreach net {INP INN FB REF} {
    centroid quad $net [list expr "\$gate eq \"$net\""]
}
foreach tail {t1 t2} {
    centroid tail $tail [list expr "\[string match $tail* \$drain\] || \[string match $tail* \$source\]"]
}
centroid X-mirror diode [stack_test X xd*]
centroid X-mirror output [stack_test X xo*]
centroid Y-mirror diode [stack_test Y yd*]
centroid Y-mirror output-A [stack_test Y yoa*]
centroid Y-mirror output-B [stack_test Y yob*]
centroid turn-round diode [stack_test TR tr1]
centroid turn-round GP-A [stack_test TR gpa]
centroid turn-round GP-B [stack_test TR gpb]

# flatten so that implants and the thick-oxide marker merge across fingers
select top cell
flatten theda_gm
load theda_gm
select clear

# wells and taps
proc row_span {rows} {
    global row_extent
    set xmin 1e9
    set xmax -1e9
    foreach row $rows {
        lassign $row_extent($row) a b
        set xmin [expr {min($xmin, $a)}]
        set xmax [expr {max($xmax, $b)}]
    }
    return [list $xmin $xmax]
}

# ring sides plus a strip between every two rows
proc tap_ladder {kind rows ybottom ytop} {
    global tap_w ring_to_row strips
    lassign [row_span $rows] xmin xmax
    set half [expr {$tap_w / 2.0}]
    set left [expr {$xmin - $ring_to_row}]
    set right [expr {$xmax + $ring_to_row}]
    foreach item $strips {
        lassign $item net strip_kind y
        if {$strip_kind ne $kind || $y < $ybottom - 0.01 || $y > $ytop + 0.01} continue
        tap_line $kind [expr {$left - $half}] [expr {$y - $half}] \
            [expr {$right + $half}] [expr {$y + $half}]
    }
    tap_line $kind [expr {$left - $half}] [expr {$ybottom - $half}] \
        [expr {$left + $half}] [expr {$ytop + $half}]
    tap_line $kind [expr {$right - $half}] [expr {$ybottom - $half}] \
        [expr {$right + $half}] [expr {$ytop + $half}]
    return [list [expr {$left - $half}] [expr {$ybottom - $half}] \
                 [expr {$right + $half}] [expr {$ytop + $half}]]
}

foreach {rows ybottom ytop} [list {P1 P2 P3 P4} $vdd_bottom_strip $vdd_top_strip \
                                  PG $pg_bottom_strip $pg_top_strip] {
    lassign [tap_ladder n $rows $ybottom $ytop] x1 y1 x2 y2
    paint_box nwell [expr {$x1 - $well_over}] [expr {$y1 - $well_over}] \
        [expr {$x2 + $well_over}] [expr {$y2 + $well_over}]
}
tap_ladder p {NX NY} $nmos_bottom_strip $nmos_top_strip

# substrate ring around the quad, on the top strip of the NMOS ladder
lassign [row_span {Q1 Q2 Q3 Q4}] xmin xmax
set half [expr {$tap_w / 2.0}]
set left [expr {$xmin - $quad_to_tie}]
set right [expr {$xmax + $quad_to_tie}]
foreach x [list $left $right] {
    tap_line p [expr {$x - $half}] [expr {$nmos_top_strip - $half}] \
        [expr {$x + $half}] [expr {$quad_tie_top + $half}]
}
tap_line p [expr {$left - $half}] [expr {$quad_tie_top - $half}] \
    [expr {$right + $half}] [expr {$quad_tie_top + $half}]

# quad half wells, each with its own tap strip between its two sub-rows
foreach {upper lower strip_y} [list Q1 Q2 $quad_strip_high Q3 Q4 $quad_strip_low] {
    set half [expr {$tap_w / 2.0}]
    set ytop [expr {$row_bottom($upper) + $finger_w}]
    set ybot $row_bottom($lower)
    set xinner [expr {$quad_gap / 2.0}]
    lassign $row_extent($upper) xmin xmax
    foreach {a b} [list $xmin -$xinner $xinner $xmax] {
        paint_box nwell [expr {$a - $well_over}] [expr {$ybot - $well_over}] \
            [expr {$b + $well_over}] [expr {$ytop + $well_over}]
        tap_line n $a [expr {$strip_y - $half}] $b [expr {$strip_y + $half}]
    }
}

# columns on Metal4
# Each is {net rows strip_ys}; rows empty means every row that holds the net.
set column_list [list \
    [list S1 {Q1 Q2 P4} [list $quad_strip_high]] \
    [list S2 {Q3 Q4 P4} [list $quad_strip_low]] \
    [list X {} {}] \
    [list VDD {P1 P2 P3 P4 PG} {}] \
    [list INP {} {}] \
    [list t1 {} {}] [list t1s1 {} {}] [list t1s2 {} {}] \
    [list INN {} {}] \
    [list TR {} {}] [list VBPC {} {}] [list ys {} {}] \
    [list FB {} {}] \
    [list gns {} {}] [list VBP {} {}] [list t2 {} {}] \
    [list REF {} {}] \
    [list t2s1 {} {}] [list t2s2 {} {}] \
    [list VSS {NX NY} {}] \
    [list Y {} {}] \
    [list S2 {Q1 Q2 P4} [list $quad_strip_high]] \
    [list S1 {Q3 Q4 P4} [list $quad_strip_low]]]

# strips of the two ladders join their own supply column
foreach item $strips {
    lassign $item net kind y
    set index [lsearch -index 0 $column_list $net]
    set column [lindex $column_list $index]
    lset column 2 [concat [lindex $column 2] [list $y]]
    lset column_list $index $column
}

set column_count [llength $column_list]
set column_x {}
for {set i 0} {$i < $column_count} {incr i} {
    lappend column_x [expr {($i - ($column_count - 1) / 2.0) * $column_pitch}]
}

# the quad strips need their columns over their own half well
foreach i [list 0 1 [expr {$column_count - 2}] [expr {$column_count - 1}]] {
    set x [lindex $column_x $i]
    if {abs($x) < $quad_gap / 2.0 + 0.5} {
        error "column [lindex $column_list $i 0] at $x misses its quad well"
    }
}

# tracks on Metal3
# Gate tracks sit at the top of each row, beside the gate contacts, and the others fill
# the row from the bottom, so a gate strap crosses few tracks. Within each group the nets
# go in the order below, gates from the top down. The mirror gates X, Y and TR then take
# the top track of their rows, and in the quad the tail node runs between X and Y with the
# inputs 5.5 um above them.
set track_order {X S1 S2 TR INP INN FB REF VBP VDD t1 t1s1 t1s2 t2 t2s1 t2s2 Y}
array set track_y {}
foreach row $row_order {
    array unset kinds
    foreach point $row_points($row) {
        lassign $point net x type
        lappend kinds($net) $type
    }
    set ranked {}
    foreach net [array names kinds] {
        set rank [lsearch -exact $track_order $net]
        if {$rank < 0} {set rank [expr {[llength $track_order] / 2}]}
        set top [expr {[lsearch -exact $kinds($net) gate] >= 0}]
        lappend ranked [list $top $rank $net]
    }
    set ranked [lsort -index 1 -integer [lsort -index 2 $ranked]]
    set nets [llength $ranked]
    set room [expr {$finger_w - 0.4 - $track_first}]
    set pitch $track_pitch_min
    if {$nets > 1} {
        set pitch [expr {max($track_pitch_min, min($track_pitch_max, $room / ($nets - 1)))}]
        set pitch [expr {floor($pitch / 0.01) * 0.01}]
    }
    if {($nets - 1) * $pitch > $room} {
        error "row $row needs $nets tracks"
    }
    set low 0
    set high 0
    foreach item $ranked {
        lassign $item top rank net
        if {$top} {
            set offset [expr {$room - $high * $pitch}]
            incr high
        } else {
            set offset [expr {$low * $pitch}]
            incr low
        }
        set track_y($row,$net) [expr {$row_bottom($row) + $track_first + $offset}]
    }
}

# gate straps
# An M2 strap runs from each gate contact down to its gate track.
foreach row $row_order {
    set y $row_bottom($row)
    foreach point $row_points($row) {
        lassign $point net x type
        if {$type ne "sd"} {
            paint_box m2 [expr {$x - 0.15}] [expr {$track_y($row,$net) - 0.15}] \
                [expr {$x + 0.15}] [expr {$y + $finger_w + 0.1}]
        }
    }
}

# columns reaching each row, by net
array set row_columns {}
array set column_span {}
for {set i 0} {$i < $column_count} {incr i} {
    lassign [lindex $column_list $i] net rows strip_ys
    set x [lindex $column_x $i]
    if {$rows eq ""} {
        foreach row $row_order {
            if {[info exists track_y($row,$net)]} {lappend rows $row}
        }
    }
    set ys $strip_ys
    foreach row $rows {
        if {![info exists track_y($row,$net)]} {error "net $net has no track in $row"}
        lappend row_columns($row,$net) $x
        lappend ys $track_y($row,$net)
        via_box via3 $x $track_y($row,$net)
    }
    foreach y $strip_ys {
        via_box via1 $x $y
        via_box via2 $x $y
        via_box via3 $x $y
        paint_box m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        paint_box m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
    set ys [lsort -real $ys]
    set column_span($i) [list $x [lindex $ys 0] [lindex $ys end]]
    paint_box m4 [expr {$x - $column_w / 2.0}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + $column_w / 2.0}] [expr {[lindex $ys end] + 0.15}]
}

foreach row $row_order {
    array unset reach
    foreach point $row_points($row) {
        lassign $point net x type
        set y $track_y($row,$net)
        lappend reach($net) $x
        via_box via2 $x $y
        if {$type eq "sd"} {
            via_box via1 $x $y
            paint_box m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    foreach net [array names reach] {
        set xs $reach($net)
        if {[info exists row_columns($row,$net)]} {set xs [concat $xs $row_columns($row,$net)]}
        set xs [lsort -real $xs]
        set y $track_y($row,$net)
        paint_box m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $track_w / 2.0}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + $track_w / 2.0}]
    }
}

# labels
# Ports are numbered in the subcircuit's order; the inner nets get plain labels for probes.
set ports {VDD VSS VBP VBPC VBN VBNC VBPO VBNO INP INN FB REF GP GN}
set probes {S1 S2 X Y TR gps gns t1 t1s1 t1s2 t2 t2s1 t2s2 xs xd1 xd2 xo xo1 xo2 ys yd1 yd2 yoa1 yoa2 yob1 yob2 trs tr1 gpa gpb}

proc label_spot {net} {
    global column_list column_span row_order track_y row_points
    set index [lsearch -index 0 $column_list $net]
    if {$index >= 0} {
        lassign $column_span($index) x y1 y2
        return [list $x [expr {($y1 + $y2) / 2.0}] m4]
    }
    foreach row $row_order {
        if {[info exists track_y($row,$net)]} {
            foreach point $row_points($row) {
                if {[lindex $point 0] eq $net} {
                    return [list [expr {[lindex $point 1] - 0.12}] $track_y($row,$net) m3]
                }
            }
        }
    }
    return {}
}

# GP and GN pins
# Both leave on the east edge, which faces theda_out, as Metal4 bars 1.2 um apart between
# the turn-round well and the NMOS ladder: GP at (111.685, 11.95) and GN at (111.685, 13.15),
# on the edge at x = 111.835 um.
select top cell
set pin_x [expr {[lindex [box values] 2] + 0.4}]
set pin_middle [expr {($pg_top_strip + $nmos_bottom_strip) / 2.0}]
array set pin_spot [list GP [list $pin_x [expr {$pin_middle - 0.6}] m4] \
                         GN [list $pin_x [expr {$pin_middle + 0.6}] m4]]
foreach {net row} {GP PG GN NX} {
    set xs {}
    foreach point $row_points($row) {
        if {[lindex $point 0] eq $net} {lappend xs [lindex $point 1]}
    }
    set y $track_y($row,$net)
    set pin_y [lindex $pin_spot($net) 1]
    paint_box m3 [expr {[lindex [lsort -real $xs] end] - 0.15}] [expr {$y - $track_w / 2.0}] \
        [expr {$pin_x + 0.15}] [expr {$y + $track_w / 2.0}]
    via_box via3 $pin_x $y
    paint_box m4 [expr {$pin_x - 0.15}] [expr {min($y, $pin_y) - 0.15}] \
        [expr {$pin_x + 0.15}] [expr {max($y, $pin_y) + 0.15}]
}

# VBN reaches no device in this stage, so its pin is a short stub beside the column bus.
set stub_x [expr {[lindex $column_x end] + 2 * $column_pitch}]
set stub_y [expr {$row_bottom(Q1) + $finger_w / 2.0}]
paint_box m4 [expr {$stub_x - 0.15}] [expr {$stub_y - 0.5}] [expr {$stub_x + 0.15}] [expr {$stub_y + 0.5}]
set pin_spot(VBN) [list $stub_x $stub_y m4]

set index 1
foreach net $ports {
    if {[info exists pin_spot($net)]} {
        set spot $pin_spot($net)
    } else {
        set spot [label_spot $net]
    }
    lassign $spot x y layer
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    select area label
    port make $index
    select clear
    incr index
}
foreach net $probes {
    lassign [label_spot $net] x y layer
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

# output
# Checked with signoff (kit DRC deck on one thread, Magic and netgen LVS, extraction).
# Antenna and density rules were not run.
select top cell
set bbox [box values]
set area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}]
puts [format "theda_gm: %.2f x %.2f um, %.0f um2" \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] $area]
save theda_gm
gds write theda_gm.gds
cd $root
quit -noprompt
