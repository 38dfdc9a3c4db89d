#!/usr/bin/env bash
# review_runs: ngspice runs of the second review
set -euo pipefail

die() { echo "review_runs: $*" >&2; exit 1; }
usage() {
    cat >&2 <<'EOF'
review_runs: usage: bash flow/review_runs.sh RUNDIR
  RUNDIR    a folder outside the repository, made if missing; it receives the built cell
            (build/), the decks, the kit's .spiceinit, one log per deck and runs.txt
            (commit, ngspice and kit versions, wall time of each run)
environment:
  PDK_ROOT  the kit is $PDK_ROOT/ihp-sg13g2 (required)
  PY        the Python that builds the cell (default .venv/bin/python of this repository)
  JOBS      decks run at once (default 4, at most 4); every deck sets one thread
EOF
    exit 1
}

[[ $# -eq 1 && -n $1 ]] || usage
repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
PY=${PY:-$repo/.venv/bin/python}
JOBS=${JOBS:-4}
[[ $JOBS =~ ^[1-4]$ ]] || die "JOBS must be 1 to 4, not '$JOBS'"

[[ -n ${PDK_ROOT:-} ]] || die "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2
spiceinit=$kit/libs.tech/ngspice/.spiceinit
[[ -f $spiceinit ]] || die "no ngspice .spiceinit under \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
command -v ngspice > /dev/null || die "ngspice is not on the PATH"
command -v git > /dev/null || die "git is not on the PATH"
command -v "$PY" > /dev/null || die "no Python at $PY (set PY)"

rundir=$(realpath -m "$1")
case $rundir/ in
    "$repo"/*) die "RUNDIR $rundir is inside the repository" ;;
esac
mkdir -p "$rundir"

decks=(case1_read_sampling case1_ff case4_we_hold case4_ff_cold
       case3_write_before_hold case3_hold_step)

(cd "$repo" && "$PY" -m linret cell gc3t --out "$rundir/build") || die "the gc3t build failed"
cell=$rundir/build/spice/gc3t.spice
grep -qi '^\.subckt gc3t ' "$cell" || die "no gc3t subcircuit in $cell"

cp "$repo"/benches/review/*.sp "$cell" "$spiceinit" "$rundir"/
cd "$rundir"
sed 's/mos_tt$/mos_ff/' case1_read_sampling.sp > case1_ff.sp
sed -e 's/mos_tt$/mos_ff/' -e 's/^\.temp 125/.temp -40/' \
    -e 's/^\.param vdd=3.0/.param vdd=3.6/' case4_we_hold.sp > case4_ff_cold.sp
grep -q 'mos_ff$' case1_ff.sp || die "case1_ff: the sed left the library line at mos_tt"
grep -q 'mos_ff$' case4_ff_cold.sp && grep -q '^\.temp -40$' case4_ff_cold.sp \
    && grep -q '^\.param vdd=3.6$' case4_ff_cold.sp \
    || die "case4_ff_cold: the sed did not set mos_ff, -40 degC and 3.6 V"

run_deck() {
    local deck=$1 start=$SECONDS rc=0
    PDK=ihp-sg13g2 ngspice -b "$deck.sp" > "$deck.log" 2>&1 || rc=$?
    echo "$rc" > "$deck.rc"
    echo $((SECONDS - start)) > "$deck.seconds"
}

run_wave() {
    local deck
    for deck in "$@"; do
        while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n || true; done
        echo "review_runs: $deck started"
        run_deck "$deck" &
    done
    wait
}

# Case 1 first, because case 3 and case 4 time against its critical level
for deck in "${decks[@]}"; do rm -f "$deck.rc" "$deck.seconds" "$deck.log"; done
run_wave case1_read_sampling case1_ff case3_hold_step
crit1=$(sed -n 's/^crit1_20ns = \([-+]\{0,1\}[0-9][0-9.eE+-]*\) V$/\1/p' case1_read_sampling.log)
[[ $(cat case1_read_sampling.rc) == 0 && -n $crit1 ]] || die "case 1 printed no crit1_20ns (case1_read_sampling.log)"
echo "review_runs: case 1 gives crit1_20ns = $crit1 V"

# Write case 1's level into the decks that time a stored 1, then run them
for deck in case3_write_before_hold case4_we_hold case4_ff_cold; do
    sed -i "s/^set crit1 = from_case1\$/set crit1 = $crit1/" "$deck.sp"
done
run_wave case3_write_before_hold case4_we_hold case4_ff_cold

{
    echo "commit: $(git -C "$repo" describe --always --dirty --abbrev=40)"
    echo "ngspice: $(ngspice -v | grep -m1 -o 'ngspice-[^ ]*')"
    echo "kit changelog: $(grep -m1 '^## \[' "$kit/CHANGELOG.md" || echo 'none')"
    echo "kit cornerMOShv.lib: $(grep -m1 -o 'Revision: *[0-9]*' \
        "$kit/libs.tech/ngspice/models/cornerMOShv.lib" || echo 'no revision line')"
    for deck in "${decks[@]}"; do
        echo "$deck: exit $(cat "$deck.rc"), $(cat "$deck.seconds") s"
    done
} > runs.txt
cat runs.txt

figure='^[a-z][a-z0-9_]* = '
valued='^[a-z][a-z0-9_]* = [-+]?[0-9][0-9.eE+-]* [A-Za-z/]+$'
failed=()
for deck in "${decks[@]}"; do
    if [[ $(cat "$deck.rc") != 0 ]]; then
        failed+=("$deck: ngspice exited $(cat "$deck.rc")")
    elif ! grep -qE "$figure" "$deck.log"; then
        failed+=("$deck: no figures")
    elif grep -E "$figure" "$deck.log" | grep -qvE "$valued"; then
        failed+=("$deck: figure without a value: $(grep -E "$figure" "$deck.log" \
            | grep -vE "$valued" | tr '\n' ' ')")
    fi
done

for deck in case3_write_before_hold case4_we_hold case4_ff_cold; do
    set_level=$(sed -n 's/^set crit1 = //p' "$deck.sp")
    [[ -n $crit1 && $set_level == "$crit1" ]] \
        || failed+=("$deck: times against crit1 = $set_level V; case 1 printed '$crit1' V")
done

# Say where case 3's hold ended before a cell crossed
for cell in a b c; do
    if grep -qx "bound_$cell = 1 flag" case3_write_before_hold.log; then
        echo "review_runs: case 3's cell $cell holds past the window; ret_$cell is a lower bound"
    fi
done

if (( ${#failed[@]} )); then
    printf 'review_runs: FAILED %s\n' "${failed[@]}" >&2
    exit 1
fi
echo "review_runs: ${#decks[@]} decks ran; logs in $rundir"
