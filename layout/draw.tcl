# Drawing procedures shared by the THEDA layout scripts (Magic, IHP SG13G2)

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# vias
# A via is painted as a 0.2 um square, which holds one cut. Stacked vias get a pad on
# every metal between, for the minimum area.
proc via_box {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set metal_layers {m1 m2 m3 m4 m5 m6}
set via_layers {via1 via2 via3 via4 via5}

proc via_stack {from to x y} {
    global metal_layers via_layers
    set low [lsearch -exact $metal_layers $from]
    set high [lsearch -exact $metal_layers $to]
    if {$low < 0 || $high < 0 || $low >= $high} {error "no via stack from $from to $to"}
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        paint_box [lindex $metal_layers $level] [expr {$x - 0.15}] [expr {$y - 0.25}] \
            [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set via [lindex $via_layers $level]
        if {$via eq "via5"} {
            # TopVia1 takes a 0.62 um square and a 1.64 um square of TopMetal1 around it
            paint_box m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            via_box $via $x $y
        }
    }
}

# unit fingers
# The kit's procedures always draw at the origin, so every finger type is a cell of its
# own, placed by instance and flattened before the wiring is painted. Source and drain
# get no Metal2 strip; the gate contact is on top. unit_box holds each cell's diffusion
# relative to its origin.
array set unit_name {}
array set unit_box {}

proc unit_cell {prefix kind w l} {
    global unit_name unit_box
    set key $kind,$w,$l
    if {[info exists unit_name($key)]} {return $unit_name($key)}
    set name ${prefix}_${kind}_w[string map {. p} $w]_l[string map {. p} $l]
    if {$kind eq "p"} {
        set draw sg13_hv_pmos_draw
        set diff hvpdiff
    } else {
        set draw sg13_hv_nmos_draw
        set diff hvndiff
    }
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::[string map {_draw _defaults} $draw]] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0]]
    sg13g2::$draw $params
    box values -100 -100 100 100
    select area $diff
    set unit_box($key) [select bbox]
    select clear
    set unit_name($key) $name
    return $name
}

# taps
# A tap line is 0.4 um of diffusion under 0.3 um of Metal1 with one row of contacts.
set tap_w 0.4
set tap_metal_w 0.3

proc tap_line {kind x1 y1 x2 y2} {
    global tap_w tap_metal_w
    if {$kind eq "n"} {
        set contact hvnsc
        set diff hvnsd
    } else {
        set contact hvpsc
        set diff hvpsd
    }
    paint_box $diff $x1 $y1 $x2 $y2
    set inset [expr {($tap_w - $tap_metal_w) / 2.0}]
    paint_box m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set inset [expr {($tap_w - 0.16) / 2.0}]
    paint_box $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# ring on the centre lines x1 x2 y1 y2; returns its outer edge
proc tap_ring {kind x1 y1 x2 y2} {
    global tap_w
    set half [expr {$tap_w / 2.0}]
    tap_line $kind [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    tap_line $kind [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    tap_line $kind [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    tap_line $kind [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    return [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]
}

# labels
# A port gets its index in the subcircuit's order; an inner net gets a plain label.
proc metal_label {net x y layer {index 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# centroid of a list of {x y} points, printed for the log
proc print_centroid {group member points} {
    set sx 0
    set sy 0
    foreach point $points {
        set sx [expr {$sx + [lindex $point 0]}]
        set sy [expr {$sy + [lindex $point 1]}]
    }
    set count [llength $points]
    puts [format "centroid %s %s: %d fingers at %.3f %.3f" $group $member $count \
        [expr {$sx / $count}] [expr {$sy / $count}]]
}

# bounding box of the edit cell and its size, printed for the log
proc print_size {cell} {
    select top cell
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
}

# mask hint
# Magic writes a layer that it cannot make (EXTBlock over rppd, 111/0) from a mask hint on
# the edit cell. The hint is set in internal units, and Magic writes only its first box,
# so a cell gets one and is placed as often as needed.
proc mask_hint {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    units internal
    property MASKHINTS_$layer [box values]
    units microns
}
