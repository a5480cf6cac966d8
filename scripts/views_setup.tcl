# netgen setup for the xschem views: the kit's rules, made stricter

source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# The kit merges parallel and series devices, ignores ng and allows 1 % on sizes. We match
# device by device instead, with ng, and sizes to 1e-4, so that a split or merged device or a
# changed finger count shows up as drift.
# Still treated as equal: source and drain of a MOS swapped, the two ends of an rppd swapped,
# w and l of a cap_cmim exchanged (the kit compares area and perimeter), m=1 against no m,
# the rppd b parameter, and all net and instance names.

foreach circuit {-circuit1 -circuit2} {
    set cells [cells list -all $circuit]

    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        if {[lsearch $cells $device] < 0} continue
        property "$circuit $device" parallel disable
        property "$circuit $device" add {ng integer 0}
        property "$circuit $device" tolerance {w 1e-4} {l 1e-4}
    }

    if {[lsearch $cells rppd] >= 0} {
        property "$circuit rppd" parallel disable
        property "$circuit rppd" series disable
        property "$circuit rppd" tolerance {w 1e-4} {l 1e-4}
    }

    if {[lsearch $cells cap_cmim] >= 0} {
        property "$circuit cap_cmim" parallel disable
        property "$circuit cap_cmim" tolerance {area 1e-4} {perimeter 1e-4}
    }

    # wire-load estimates are plain C elements
    if {[lsearch $cells c] >= 0} {
        property "$circuit c" parallel disable
        property "$circuit c" tolerance {value 1e-4}
    }
}
