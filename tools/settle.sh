#!/usr/bin/env bash
# The settling bench at one corner, its plot, then its row verdicts
set -uo pipefail
corner=${1:?usage: settle.sh CORNER}
signoff=${SIGNOFF:-signoff}
python=${PYTHON:-python3}
folder=build/signoff/umaveld.sim.settling/spec/settling/$corner
log=build/settle_$corner.log

mkdir -p build
"$signoff" sim signoff/umaveld.toml settling --corner "$corner" | tee "$log"
status=${PIPESTATUS[0]}

# signoff sim exits 1 both for a missed row and for a run that failed. Only a row that reads
# "missed" was measured and missed. A row "not measured", or exit 1 with no missed row, means a run broke.
verdicts=$(grep '^row ' "$log")
broken=""
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
    broken="signoff sim exited with $status"
elif [ -z "$verdicts" ]; then
    broken="signoff sim judged no row"
elif grep -q '^row [^,]*, not measured' <<<"$verdicts"; then
    broken="a row was not measured"
elif [ "$status" -eq 1 ] && ! grep -q '^row [^,]*, missed' <<<"$verdicts"; then
    broken="signoff sim exited with 1 and no row was missed"
fi
if [ -n "$broken" ]; then
    echo "settle.sh: error: the settling bench did not run at $corner: $broken; see $log" >&2
    exit 1
fi

"$python" tools/plot_settling.py "$folder" "doc/settling_$corner.png" || exit 1

echo "== settling at $corner, row verdicts"
echo "$verdicts"
