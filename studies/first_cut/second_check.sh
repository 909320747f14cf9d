#!/usr/bin/env bash
# Times the second cycle of one runner folder with ngspice's own measures, for comparison with figures.json
set -euo pipefail
folder=$(realpath "${1:?usage: second_check.sh RUN_FOLDER VDD}")
vdd=${2:?usage: second_check.sh RUN_FOLDER VDD}
half=$(python3 -c "print($vdd / 2)")
work=$(mktemp -d)

# Replace the waveform dump by measures over the same cycle, the runner's +1 mV decision
sed -e "/^wrdata /c\\
meas tran t1 when v(clk)=$half rise=2\\
meas tran t2 when v(clk)=$half rise=3\\
meas tran q integ i(vsupply) from=\$\&t1 to=\$\&t2\\
meas tran tout when v(outp)=$half rise=1 td=\$\&t1\\
meas tran tval when v(valid)=$half rise=1 td=\$\&t1\\
let energy_fj = -$vdd * q * 1e15\\
let delay_ps = (max(tout, tval) - t1) * 1e12\\
echo \"energy_fj = \$\&energy_fj\"\\
echo \"delay_ps = \$\&delay_ps\"" "$folder/deck.sp" > "$work/deck.sp"

cd "$work"
ngspice -b deck.sp > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
grep -E '^(energy_fj|delay_ps) = [0-9.eE+-]+$' ngspice.log > figures.txt || true
[ "$(wc -l < figures.txt)" -eq 2 ] || { echo "second check: ngspice printed no figures, see $work/ngspice.log"; exit 1; }
cat figures.txt
python3 -c "import json,sys; c=json.load(open(sys.argv[1]))['cycles'][1]; print(f\"runner: energy_fj = {c['energy_fj']:.3f}, delay_ps = {c['delay_ps']:.3f}, decision {c['decision_mv']:+g} mV\")" "$folder/figures.json"
