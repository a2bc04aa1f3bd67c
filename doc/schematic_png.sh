#!/usr/bin/env bash
# ==============================================================================
# schematic_png.sh             renders the ota1 and int1_sc sheets to PNG
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# Needs xschem, rsvg-convert (librsvg2-bin) and ImageMagick (imagemagick).
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
XSCHEMRC="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
mkdir -p "$HOME/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ------------------------------------------------------------------------------
# Sheets and render widths (px)
# ------------------------------------------------------------------------------

declare -A width=(
    [ota1]=2400
    [int1_sc]=3600
)

# xschem fits the sheet into a fixed page, so the PNG is trimmed afterwards
for cell in "${!width[@]}"; do
    xschem -q -x --rcfile "$XSCHEMRC" --tcl 'set dark_colorscheme 0' \
        --svg --plotfile "$work/$cell.svg" "cells/$cell.sch" > "$work/$cell.log" 2>&1
    test -s "$work/$cell.svg"
    rsvg-convert -b white -w "${width[$cell]}" "$work/$cell.svg" -o "$work/$cell.png"
    convert "$work/$cell.png" -trim +repage -bordercolor white -border 20 \
        -colors 32 "PNG8:doc/schematic_$cell.png"
    echo "doc/schematic_$cell.png"
done
