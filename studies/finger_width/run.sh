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
    folder=$root/build/finger_width/w$width

    # a copy of the sources with ARRAY's finger width changed, one run folder for each width
    rm -rf "$folder"
    mkdir -p "$folder"
    cp -r "$root"/gonsa "$root"/layout "$root"/signoff "$folder"/
    sed -i "s/finger_width: float = [0-9.]*/finger_width: float = $width/" "$folder"/gonsa/pair.py
    cd "$folder"

    echo "W_f = $width um"
    if ! PYTHONPATH=$folder "$python" -m gonsa layout > layout.txt 2>&1; then
        echo "  layout: $(tail -n 1 layout.txt)"
        cd "$root"
        continue
    fi
    echo "  layout: $(tail -n 1 layout.txt)"
    PYTHONPATH=$folder "$python" -m gonsa schematic --cell input_pair --out build/schematic > schematic.txt 2>&1
    PYTHONPATH=$folder "$python" -m gonsa check-layout build/layout/input_pair.gds > check.txt 2>&1 || true
    echo "  $(tail -n 1 check.txt)"
    signoff run signoff/csa.toml --only drc,lvs > signoff.txt 2>&1 || true
    grep -E "^(PASS|FAIL) " signoff.txt | sed 's/^/  /'
    cd "$root"
done
