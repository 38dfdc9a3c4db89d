#!/usr/bin/env bash
# pin_study: which Metal1 datatypes carry a label that names a net, judged by LVS on pin_probe.
#
# Usage: bash flow/pin_study.sh [TREE]
#   TREE  a linret tree to copy (default: a fresh clone of this repository)
# Environment:
#   PY    the Python that builds (default python3)
#   LOCK  a folder of locked sign-off files to copy into the tree (default: none; the
#         tree's signoff/gcram.limits.toml is already the locked copy)
#
# For each Metal1 purpose of the tech file, the G label of pin_probe is moved to that
# purpose, the cells are built and `signoff run signoff/gcram.toml --only lvs` judges them;
# one row is printed per run. Then the tree as drawn (the inner drain label D on 8/25)
# shows that the text label names D without making it a port, and a control without the
# D label shows where the drain's name in the extracted netlist comes from.
# Runs are in series in one temporary tree. A build or sign-off run that cannot run stops
# the study with a non-zero exit: a crash is no result.
set -euo pipefail

PY=${PY:-python3}
repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
LOCK=${LOCK:-}
CELL_FILE=linret/cells/pin_probe.py
TECH_FILE=linret/tech/sg13g2_hv.yaml
LOGS=build/signoff/gcram/cells/pin_probe

die() { echo "pin_study: $*" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
tree=$work/tree

if [[ $# -ge 1 ]]; then
    [[ -f $1/$CELL_FILE ]] || die "$1 is not a linret tree (no $CELL_FILE)"
    rsync -a --exclude build --exclude .venv "$1"/ "$tree"/
    origin="copy of $1"
else
    git clone -q "$repo" "$tree"
    origin="clone of $(git -C "$repo" rev-parse HEAD)"
fi
command -v signoff > /dev/null || die "signoff is not on the PATH"
cd "$tree"
if [[ -d $LOCK ]]; then
    rsync -rl --exclude pending "$LOCK"/ .
    lock="locked files copied"
else
    lock="no lock found; the tree's own limits stand"
fi
cp "$CELL_FILE" "$work/pin_probe.py.drawn"
echo "pin_study: $origin; $lock"

# The G label line as drawn; every run rewrites this line alone.
G_LINE='c.label("G", "Metal1", gate[0] + inset, gate[1] + inset)'
D_LINE='c.label("D", "Metal1", drain[0] + inset, drain[1] + inset)'
grep -qF "$G_LINE" "$CELL_FILE" || die "the G label line is not in $CELL_FILE"
grep -qF "$D_LINE" "$CELL_FILE" || die "the D label line is not in $CELL_FILE"

set_g_purpose() {
    cp "$work/pin_probe.py.drawn" "$CELL_FILE"
    "$PY" - "$CELL_FILE" "$G_LINE" "$1" <<'EOF'
import sys
path, line, purpose = sys.argv[1:]
text = open(path).read()
assert text.count(line) == 1, "the G label line is not unique"
open(path, "w").write(text.replace(line, line[:-1] + f', purpose="{purpose}")'))
EOF
    [[ $(diff "$work/pin_probe.py.drawn" "$CELL_FILE" | grep -c '^[<>]') == 2 ]] \
        || die "rewriting the G label changed more than its line"
}

drop_d_label() {
    cp "$work/pin_probe.py.drawn" "$CELL_FILE"
    grep -vF "$D_LINE" "$work/pin_probe.py.drawn" > "$CELL_FILE"
}

build() {
    "$PY" -m linret build > "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; die "build failed ($1)"; }
}

# Runs LVS and prints: verdict | a device terminal's node in Magic's netlist | evidence line.
#   lvs TERMINAL [LABEL]   TERMINAL is gate or drain; LABEL the text drawn on that net, if any.
# signoff renames labels to labelNx in its flat copy, so the label is found there by position.
lvs() {
    local rc=0
    signoff run signoff/gcram.toml --only lvs > "$work/lvs.log" 2>&1 || rc=$?
    if [[ $rc -ne 0 && $rc -ne 1 ]]; then
        cat "$work/lvs.log" >&2; die "signoff exited $rc"
    fi
    [[ -f build/signoff/gcram/report.json ]] || die "signoff wrote no report"
    grep -q "SCRIPT FINISHED" "$LOGS/extract.log" 2>/dev/null || die "Magic's extraction of pin_probe did not finish"
    "$PY" - "$LOGS" "$@" <<'EOF'
import json, sys
import gdstk

logs, terminal, label = (sys.argv[1:] + [""])[:3]
items = json.load(open("build/signoff/gcram/report.json"))["checks"]["lvs"]["items"]
item = next((i for i in items if i["name"] == "pin_probe"), None)
if item is None or item["status"] not in ("pass", "fail"):
    sys.exit(f"pin_study: no LVS verdict for pin_probe: {item}")
verdict = f"signoff: {item['status']} pin_probe: {item['text']}"

# Magic's device line: X0 drain gate source body model ...
device = next(l.split() for l in open(f"{logs}/flat.spice") if l.startswith("X0 "))
node = device[{"drain": 1, "gate": 2}[terminal]]
evidence = verdict
if label:
    def labels(path):
        return [l for c in gdstk.read_gds(path).top_level() for l in c.labels]
    (x, y), = [l.origin for l in labels("build/gds/pin_probe.gds") if l.text == label]
    alias = next(l.text for l in labels(f"{logs}/flat.gds")
                 if abs(l.origin[0] - x) < 1e-4 and abs(l.origin[1] - y) < 1e-4)
    named = f"{node} (the {label} label)" if node == alias else f"{node} (unnamed)"
    moving = [l.strip() for l in open(f"{logs}/extract.log") if l.startswith(f'Moving label "{alias}"')]
    if moving and item["status"] == "pass":
        evidence = moving[0]
else:
    named = f"{node} (no label drawn)"
print(f"{item['status'].upper()} | {named} | {evidence}")
EOF
}

echo
echo "G label on each Metal1 purpose (ports G S VSS; pin shapes unchanged)"
echo "purpose | GDS pair | LVS pin_probe | gate node in Magic's netlist | line"
"$PY" - "$TECH_FILE" <<'EOF' > "$work/purposes" || true
import sys, yaml
for purpose, (layer, datatype) in yaml.safe_load(open(sys.argv[1]))["layers"]["Metal1"].items():
    print(purpose, f"{layer}/{datatype}")
EOF
[[ -s $work/purposes ]] || die "no Metal1 purposes read from $TECH_FILE"
while read -r purpose pair; do
    set_g_purpose "$purpose"
    build "G on $purpose"
    row=$(lvs gate G)  # an assignment, so that a failed run stops the study
    echo "$purpose | $pair | $row"
done < "$work/purposes"

echo
echo "Inner drain label D (text only, no pin shape)"
echo "case | GDS pair | LVS pin_probe | drain node in Magic's netlist | line"
cp "$work/pin_probe.py.drawn" "$CELL_FILE"
build "as drawn"
row=$(lvs drain D)
echo "D as drawn | 8/25 | $row"
[[ $row == *"3 ports match"* ]] || die "the tree as drawn does not match with 3 ports"
signoff extract signoff/gcram.toml pin_probe > "$work/extract.log" 2>&1 \
    || { cat "$work/extract.log" >&2; die "signoff extract failed"; }
echo "extracted netlist (as drawn): $(grep -m1 '^\.subckt' build/extracted/pin_probe.spice) / $(grep -m1 '^X0 ' build/extracted/pin_probe.spice)"

drop_d_label
build "no D label"
row=$(lvs drain)
echo "control, no D label | - | $row"
signoff extract signoff/gcram.toml pin_probe > "$work/extract.log" 2>&1 \
    || { cat "$work/extract.log" >&2; die "signoff extract failed (no D label)"; }
echo "extracted netlist (no D label): $(grep -m1 '^\.subckt' build/extracted/pin_probe.spice) / $(grep -m1 '^X0 ' build/extracted/pin_probe.spice)"
