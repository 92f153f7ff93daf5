#!/bin/sh
# ------------------------------------------------------------------------------
# make_tables.sh : design-point run tables for the CI comparison
# ------------------------------------------------------------------------------
# Run from the repository root. The tables hold the widths of widths.tcl, and
# doe analyse refuses them once cells/sram8t/sizes.tcl holds other widths.

set -e
here=tests/cases/doe/sram8t_point
rm -rf build/doe/sram8t_point
mkdir -p "$HOME/.xschem"
PDK=ihp-sg13g2 bin/doe study studies/sram8t_point.tcl -workers "${1:-8}"
for plan in screening hypercube heldout hypercube_added1 hypercube_added2; do
    cp "build/doe/sram8t_point/${plan}_runs.csv" "$here/"
done
cp build/doe/sram8t_point/widths.tcl "$here/"
