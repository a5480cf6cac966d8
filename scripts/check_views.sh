#!/usr/bin/env bash
# Netlist every xschem view and match it against its subcircuit in cells/ with netgen
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "${1:-$here/..}" && pwd)
out=$root/build/views
top=theda
kit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech

# tools and kit
for tool in xschem netgen; do
    command -v "$tool" >/dev/null 2>&1 || { echo "views: $tool not found"; exit 1; }
done
for file in "$kit/xschem/xschemrc" "$kit/netgen/ihp-sg13g2_setup.tcl"; do
    [ -f "$file" ] || { echo "views: $file not found (PDK_ROOT=${PDK_ROOT:-unset})"; exit 1; }
done

# xschem in batch can exit 1 without a netlist when HOME has no .xschem folder
export HOME=${HOME:-$out/home}
mkdir -p "$HOME/.xschem" "$out/ref"

# a MOS written without ng is one finger, the model default, so the reference gets ng=1 there
normalize() {
    sed -E '/^[xX][^ ]* .* sg13_hv_[np]mos( |$)/{/ ng=/!s/[[:space:]]*$/ ng=1/}' "$@"
}

# one run at a time: parallel starts can also cut a hierarchical netlist short
netlist_view() {
    (cd "$out" && xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out" -N "$1.spice" "$root/xschem/$1.sch") > "$out/$1.xschem.log" 2>&1 \
        && grep -qi "^\.subckt $1 " "$out/$1.spice" \
        && [ "$(grep -ci '^\.subckt ' "$out/$1.spice")" = "$(grep -ci '^\.ends' "$out/$1.spice")" ]
}

names() {
    awk '/^[xXcCrRmM]/ { print tolower($1) }' "$1" | LC_ALL=C sort
}

cells=()
for file in "$root"/cells/*.spice; do
    name=$(basename "$file" .spice)
    [ "$name" = "$top" ] || cells+=("$name")
done

status=0
for cell in "${cells[@]}" "$top"; do
    view=$root/xschem/$cell.sch
    netlist=$out/$cell.spice
    ref=$out/ref/$cell.spice
    report=$out/$cell.report

    if [ ! -f "$view" ]; then
        echo "$cell: no view $view"
        status=1
        continue
    fi

    # reference: the top is read together with every block it instantiates
    if [ "$cell" = "$top" ]; then
        for block in "${cells[@]}"; do normalize "$root/cells/$block.spice"; done > "$ref"
        normalize "$root/cells/$top.spice" >> "$ref"
    else
        normalize "$root/cells/$cell.spice" > "$ref"
    fi

    # xschem started many times within a second now and then exits 1 with nothing written,
    # so a failed run is tried once more after a pause
    rm -f "$netlist" "$report"
    if ! netlist_view "$cell" && ! { sleep 1; netlist_view "$cell"; }; then
        echo "$cell: xschem wrote no complete netlist, see $out/$cell.xschem.log"
        status=1
        continue
    fi
    grep 'IS MISSING' "$netlist" | sed "s/^\*/$cell: xschem:/"

    netgen -batch lvs "$netlist $cell" "$ref $cell" "$here/views_setup.tcl" "$report" \
        > "$out/$cell.netgen.log" 2>&1 < /dev/null
    if [ ! -s "$report" ]; then
        echo "$cell: netgen wrote no report, see $out/$cell.netgen.log"
        status=1
        continue
    fi

    if grep -q '^Final result: Circuits match uniquely' "$report" \
        && ! grep -qE 'Property errors were found|do not match' "$report"; then
        echo "$cell: match"
    else
        echo "$cell: MISMATCH, see $report"
        grep -E ' vs\. |Mismatch|circuit1:|no matching|has no matching|do not match|Property errors|Final result' \
            "$report" | head -n 30 | sed 's/^/    /'
        status=1
    fi

    # instance names are not part of the match, so they are only reported
    view_only=$(LC_ALL=C comm -23 <(names "$netlist") <(names "$ref") | xargs)
    cells_only=$(LC_ALL=C comm -13 <(names "$netlist") <(names "$ref") | xargs)
    [ -z "$view_only$cells_only" ] \
        || echo "$cell: note, instance names differ (view: ${view_only:-none}; cells: ${cells_only:-none})"
done

exit $status
