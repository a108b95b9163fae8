#!/bin/sh
# ------------------------------------------------------------------------------
# netlist.sh - testbench schematics to plain ngspice decks
# ------------------------------------------------------------------------------

here=$(cd "$(dirname "$0")" && pwd -P)
root=$(dirname "$here")
rcfile=$root/xschem/xschemrc
source_dir=$root/benches
output_dir=$root/benches

usage() {
    echo "usage: sh benches/netlist.sh [-s SCHEMATIC_DIR] [-o OUTPUT_DIR] BENCH..." >&2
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
for bench in "$@"; do
    if [ ! -f "$source_dir/tb_$bench.sch" ]; then
        echo "netlist.sh: $bench: no schematic $source_dir/tb_$bench.sch" >&2
        missing=1
    fi
done
[ $missing -eq 0 ] || exit 1

command -v xschem >/dev/null 2>&1 || fail "xschem not found"
[ -n "${HOME:-}" ] || fail "HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$rcfile" ] || fail "no $rcfile"
mkdir -p "$HOME/.xschem" "$output_dir" || fail "cannot make $HOME/.xschem or $output_dir"

work=$(mktemp -d "${TMPDIR:-/tmp}/benches.XXXXXX") || fail "no scratch folder"
trap 'rm -rf "$work"' EXIT

for bench in "$@"; do
    schematic=$source_dir/tb_$bench.sch
    absolute=$(cd "$(dirname "$schematic")" && pwd -P)/tb_$bench.sch
    case $absolute in
        "$root"/*) shown=${absolute#"$root"/} ;;
        *) shown=$absolute ;;
    esac
    description=$(sed -n "s/^\* tb_$bench\.sch - //p" "$schematic" | head -n 1)
    [ -n "$description" ] || fail "$bench: no banner line '* tb_$bench.sch - ...' in $shown"

    # batch run
    # The kit's xschemrc opens a TCP port for bespice, which two runs side by
    # side would fight over, so it is cleared here.
    rm -f "$work/$bench.spice"
    xschem -n -s -q -x -r --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 0; set bespice_listen_port {}; set undo_type memory' \
        -o "$work" -N "$bench.spice" "$schematic" \
        < /dev/null > "$work/$bench.log" 2>&1
    status=$?

    # xschem exits 0 on a missing symbol or a garbled file
    if [ $status -ne 0 ] || grep -E -i 'error|not found|missing|malformed|shorted' "$work/$bench.log" > /dev/null; then
        grep -E -i 'error|not found|missing|malformed|shorted' "$work/$bench.log" | sed "s/^/netlist.sh: $bench: /" >&2
        fail "$bench: xschem failed (exit $status)"
    fi
    [ -s "$work/$bench.spice" ] || fail "$bench: xschem wrote no netlist"
    if grep -F 'IS MISSING' "$work/$bench.spice" > /dev/null; then
        fail "$bench: symbol missing in the netlist"
    fi

    # banner, cells dropped
    # The sign-off run supplies every cell from netlist/, so the subcircuits
    # that xschem expands below the testbench are left out of the deck.
    awk -v bench="$bench" -v shown="$shown" -v description="$description" '
        NR == 1 {
            if ($0 !~ /^\*\* sch_path: /) { print "line 1 is not a sch_path comment" > "/dev/stderr"; bad = 1; exit }
            rule = "* ------------------------------------------------------------------------------"
            print "** sch_path: " shown
            print rule
            print "* " bench ".spice - " description
            print rule
            print "** written by benches/netlist.sh from the schematic above, not by hand"
            next
        }
        /^\*\*\.ends$/ { print; cells = 1; next }
        cells && /^\.(GLOBAL|global|end)( |$)/ { cells = 0 }
        cells { if ($1 == ".subckt") dropped++; next }
        /^\.subckt / { print "a .subckt inside the testbench" > "/dev/stderr"; bad = 1; exit }
        /^XDUT / { duts++ }
        NF > 0 { last = $0 }
        { print }
        END {
            if (bad) exit 1
            if (duts != 1) { print "expected one XDUT line, found " duts + 0 > "/dev/stderr"; exit 1 }
            if (last != ".end") { print "last line is not .end" > "/dev/stderr"; exit 1 }
        }' "$work/$bench.spice" > "$work/$bench.out" 2> "$work/$bench.err"
    if [ $? -ne 0 ]; then
        fail "$bench: $(cat "$work/$bench.err")"
    fi

    cp "$work/$bench.out" "$output_dir/.$bench.spice.tmp" &&
        mv -f "$output_dir/.$bench.spice.tmp" "$output_dir/$bench.spice" ||
        fail "$bench: cannot write $output_dir/$bench.spice"
    echo "netlist.sh: $bench: $output_dir/$bench.spice"
done
