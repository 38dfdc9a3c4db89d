#!/usr/bin/env bash
# Step-cap study of the pattern bench
set -euo pipefail
cd "$(dirname "$0")/.."
if [ $# -lt 1 ]; then
    echo "usage: flow/step_cap.sh RUNDIR [ROWS] [CORNER]" >&2
    exit 2
fi
study=$(realpath -m "$1")
rows=${2:-0,15}
corner=${3:-ss}
caps=(0.01 0.1 0.2 0.5 1)
if [ -e "$study" ] && [ -n "$(ls -A "$study")" ]; then
    echo "step_cap: $study is not empty" >&2
    exit 2
fi
mkdir -p "$study"

# Write one deck and one configuration a cap
for cap in "${caps[@]}"; do
    tag=${cap/./p}
    .venv/bin/python -m linret.post.pattern --deck --rows "$rows" --tmax "$cap" > "$study/cap_$tag.sp"
    cat > "$study/cap_$tag.toml" <<TOML
include = "signoff/gcram.toml"
name = "step_cap_$tag"

[[bench]]
name = "cap_$tag"
deck = "$study/cap_$tag.sp"
post = ".venv/bin/python -m linret.post.pattern --rows $rows"
minutes = 120
TOML
done

# Run every cap at once, one core each
for cap in "${caps[@]}"; do
    tag=${cap/./p}
    echo "step_cap: cap $cap ns at $corner, rows $rows"
    signoff sim "$study/cap_$tag.toml" "cap_$tag" --corner "$corner" > "$study/cap_$tag.out" 2>&1 &
done
status=0
for job in $(jobs -p); do wait "$job" || status=1; done

# Keep each run's figures and data beside its log
for cap in "${caps[@]}"; do
    tag=${cap/./p}
    run=build/signoff/step_cap_$tag.sim.cap_$tag/spec/cap_$tag/$corner
    mkdir -p "$study/$tag"
    cp "$run"/*.dat "$run"/run.log "$study/$tag/" 2>/dev/null || { echo "step_cap: no run in $run" >&2; status=1; }
    grep -h "analysis time\|timepoints\|iterations" "$run/run.log" || true
done
[ $status -eq 0 ] || { echo "step_cap: a run failed; see $study/*.out" >&2; exit 1; }
vdd=$(sed -n "s/^\.param vdd=//p" "build/signoff/step_cap_0p01.sim.cap_0p01/spec/cap_0p01/$corner/run.sp" | tail -1)
.venv/bin/python -m linret.study.step_cap "$study" --rows "$rows" --vdd "$vdd"
