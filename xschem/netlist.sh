#!/bin/sh
# ------------------------------------------------------------------------------
# netlist.sh - xschem schematics to plain subcircuit netlists
# ------------------------------------------------------------------------------

here=$(cd "$(dirname "$0")" && pwd -P)
root=$(dirname "$here")
rcfile=$here/xschemrc
source_dir=$root/xschem
output_dir=$root/netlist

usage() {
    echo "usage: sh xschem/netlist.sh [-s SCHEMATIC_DIR] [-o OUTPUT_DIR] CELL..." >&2
    exit 2
}

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

while getopts s:o: option; do
    case $option in
        s) source_dir=$OPTARG ;;
        o) output_dir=$OPTARG ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[ $# -gt 0 ] || usage

# every schematic before any run
missing=0
for cell in "$@"; do
    if [ ! -f "$source_dir/$cell.sch" ]; then
        echo "netlist.sh: $cell: no schematic $source_dir/$cell.sch" >&2
        missing=1
    fi
done
[ $missing -eq 0 ] || exit 1

command -v xschem >/dev/null 2>&1 || fail "xschem not found"
[ -n "${HOME:-}" ] || fail "HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ] || fail "no xschemrc in $PDK_ROOT/sky130A/libs.tech/xschem"
mkdir -p "$HOME/.xschem" "$output_dir" || fail "cannot make $HOME/.xschem or $output_dir"

work=$(mktemp -d "${TMPDIR:-/tmp}/netlist.XXXXXX") || fail "no scratch folder"
trap 'rm -rf "$work"' EXIT

for cell in "$@"; do
    schematic=$source_dir/$cell.sch
    absolute=$(cd "$(dirname "$schematic")" && pwd -P)/$cell.sch
    case $absolute in
        "$root"/*) shown=${absolute#"$root"/} ;;
        *) shown=$absolute ;;
    esac

    # batch run
    # The kit's xschemrc opens a TCP port for bespice, which two runs side by
    # side would fight over, so it is cleared here.
    rm -f "$work/$cell.spice"
    xschem -n -s -q -x -r --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set bespice_listen_port {}; set undo_type memory' \
        -o "$work" -N "$cell.spice" "$schematic" \
        < /dev/null > "$work/$cell.log" 2>&1
    status=$?

    # xschem exits 0 on a missing symbol or a garbled file
    if [ $status -ne 0 ] || grep -E -i 'error|not found|missing|malformed|shorted' "$work/$cell.log" > /dev/null; then
        grep -E -i 'error|not found|missing|malformed|shorted' "$work/$cell.log" | sed "s/^/netlist.sh: $cell: /" >&2
        fail "$cell: xschem failed (exit $status)"
    fi
    [ -s "$work/$cell.spice" ] || fail "$cell: xschem wrote no netlist"
    if grep -F 'IS MISSING' "$work/$cell.spice" > /dev/null; then
        fail "$cell: symbol missing in the netlist"
    fi

    # relative paths, shape checks
    awk -v cell="$cell" -v shown="$shown" -v root="$root/" '
        NR == 1 {
            if ($0 !~ /^\*\* sch_path: /) { print "line 1 is not a sch_path comment" > "/dev/stderr"; bad = 1; exit }
            print "** sch_path: " shown
            print "** written by xschem/netlist.sh from the schematic above, not by hand"
            next
        }
        NR == 2 && ($1 != ".subckt" || $2 != cell || NF < 3) {
            print "line 2 is not .subckt " cell " with ports" > "/dev/stderr"; bad = 1; exit
        }
        /^\*\* (sch|sym)_path: / && index($0, root) == 14 {
            $0 = substr($0, 1, 13) substr($0, 14 + length(root))
        }
        /^[XxMmRrCc]/ { devices++ }
        NF > 0 { last = $0 }
        { print }
        END {
            if (bad) exit 1
            if (devices == 0) { print "no device lines" > "/dev/stderr"; exit 1 }
            if (last != ".ends") { print "last line is not .ends" > "/dev/stderr"; exit 1 }
        }' "$work/$cell.spice" > "$work/$cell.out" 2> "$work/$cell.err"
    if [ $? -ne 0 ]; then
        fail "$cell: $(cat "$work/$cell.err")"
    fi

    cp "$work/$cell.out" "$output_dir/.$cell.spice.tmp" &&
        mv -f "$output_dir/.$cell.spice.tmp" "$output_dir/$cell.spice" ||
        fail "$cell: cannot write $output_dir/$cell.spice"
    echo "netlist.sh: $cell: $output_dir/$cell.spice"
done
