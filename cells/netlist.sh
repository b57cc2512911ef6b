#!/bin/sh
# Cell netlister

set -eu

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# Check arguments
if [ $# -ne 2 ]; then
    echo "usage: cells/netlist.sh CELL OUT" >&2
    exit 2
fi
cell=$1
out=$2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# Locate inputs
root=$(cd "$(dirname "$0")/.." && pwd)
schematic="$root/cells/$cell/$cell.sch"
rcfile="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile"

# Prepare output
mkdir -p "$(dirname "$out")"
outdir=$(cd "$(dirname "$out")" && pwd)
outname=$(basename "$out")
rm -f "$out"
echo "netlist $cell -> $out"

# Some batch runs exit 1 without a netlist when $HOME/.xschem is missing, so
# create it first.
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"

# Run xschem
export XSCHEM_USER_LIBRARY_PATH="$root/cells"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! xschem -n -s -q -x \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        --rcfile "$rcfile" \
        -o "$outdir" -N "$outname" \
        "$schematic" >"$log" 2>&1; then
    cat "$log" >&2
    fail "xschem failed on $cell"
fi

# Check result
if [ ! -s "$out" ]; then
    cat "$log" >&2
    fail "xschem wrote no netlist to $out"
fi
grep -q "^\.subckt $cell " "$out" || fail "no .subckt $cell in $out"
