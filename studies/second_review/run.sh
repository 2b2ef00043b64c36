#!/bin/sh
set -eu
[ $# -eq 4 ] || { echo "usage: run.sh DECK CORNER TEMP SUPPLY" >&2; exit 2; }

deck=$1
corner=$2
temp=$3
supply=$4

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
name=$(basename "$deck" .sp)_${corner}_${temp}C_${supply}V
folder=$root/build/second_review/$name
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# one run folder for each deck and corner
rm -rf "$folder"
mkdir -p "$folder"
cp "$kit/spinit" "$folder/.spiceinit"
cp "$here/$deck" "$folder/"

# corner, temperature and supply
{
    echo ".lib $kit/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param supply=$supply"
} > "$folder/corner.inc"

cd "$folder"
ngspice -b "$deck" > run.log 2>&1 || { echo "$name: ngspice failed, see $folder/run.log" >&2; exit 1; }
if grep -qi "error" run.log; then
    echo "$name: ngspice reported an error, see $folder/run.log" >&2
    exit 1
fi
echo "$name"
grep -v "^$" run.log | grep -E "^(resistor|result)" || { echo "$name: no result lines in run.log" >&2; exit 1; }
