#!/usr/bin/env bash
# Times one run folder of run.py with ngspice's own measures, for comparison with results.txt
set -euo pipefail
folder=$(realpath "${1:?usage: second_check.sh RUN_FOLDER}")
work=$(mktemp -d)
cp "$folder"/*.spice "$work"

# Replace the waveform dump by measures over the measured phase
sed -i '/^wrdata /c\
meas tran start when v(clk)=0.6 rise=2\
meas tran stop when v(clk)=0.6 fall=2\
meas tran valid_up when v(valid)=0.6 rise=1 td=$&start\
let split = abs(v(xcomparator.x) - v(xcomparator.y))\
meas tran decided when split=0.1 rise=last\
meas tran valid_peak max v(valid) from=$&start to=$&stop\
let undecided_for_ps = (decided - start) * 1e12\
let valid_before_split_ps = (decided - valid_up) * 1e12\
echo "undecided_for_ps = $&undecided_for_ps"\
echo "valid_before_split_ps = $&valid_before_split_ps"' "$work/valid_metastable.spice"

cd "$work"
ngspice -b valid_metastable.spice > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
grep -E '^(undecided_for_ps|valid_before_split_ps) = [0-9.eE+-]+$|^valid_peak ' ngspice.log > figures.txt || true
[ "$(wc -l < figures.txt)" -eq 3 ] || { echo "second check: ngspice printed no figures, see $work/ngspice.log"; exit 1; }
cat figures.txt
