#!/bin/bash
# usage: studies/finger_width/run.sh [W_f ...], from the repository's root with .venv built
set -euo pipefail

root=$PWD
python=$root/.venv/bin/python
widths=("$@")
if [ ${#widths[@]} -eq 0 ]; then
    widths=(2.5 3 4 5 6 7 8)
fi

for width in "${widths[@]}"; do
    # one run folder for each width, with its own copy of the configuration that names build/
    folder=$root/build/finger_width/w$width
    rm -rf "$folder"
    mkdir -p "$folder"
    cp -r "$root"/signoff "$folder"/

    echo "W_f = $width um"
    if ! "$python" -m gonsa layout --finger-width "$width" --out "$folder"/build/layout > "$folder"/layout.txt 2>&1; then
        echo "  layout: $(tail -n 1 "$folder"/layout.txt)"
        continue
    fi
    echo "  layout: $(tail -n 1 "$folder"/layout.txt)"
    "$python" -m gonsa schematic --cell input_pair --finger-width "$width" --out "$folder"/build/schematic \
        > "$folder"/schematic.txt 2>&1
    "$python" -m gonsa check-layout "$folder"/build/layout/input_pair.gds > "$folder"/check.txt 2>&1 || true
    echo "  $(tail -n 1 "$folder"/check.txt)"
    (cd "$folder" && signoff run signoff/csa.toml --only drc,lvs > signoff.txt 2>&1) || true
    grep -E "^(PASS|FAIL) " "$folder"/signoff.txt | sed 's/^/  /'
done
