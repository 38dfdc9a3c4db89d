#!/usr/bin/env bash
# pin_study: which Metal1 datatypes name a net
set -euo pipefail

PY=${PY:-python3}
repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
LOCK=${LOCK:-}
CELL_FILE=linret/cells/pin_probe.py
MOVE=flow/move_label.py
TECH_FILE=linret/tech/sg13g2_hv.yaml
GDS=build/gds/pin_probe.gds
LOGS=build/signoff/gcram/cells/pin_probe
# The labels pin_probe draws: the ports G S VSS and the inner drain D, sorted by text.
DRAWN="D G S VSS"

die() { echo "pin_study: $*" >&2; exit 1; }
usage() {
    cat >&2 <<'EOF'
pin_study: usage: bash flow/pin_study.sh [TREE]
  TREE  a linret tree to copy (default: a fresh clone of this repository)
environment:
  PY    the Python that builds (default python3; a path must be absolute, because the
        runs are made in a copy of the tree)
  LOCK  a folder of locked sign-off files to copy into the tree (default: none; the
        tree's signoff/gcram.limits.toml is already the locked copy)
EOF
    exit 1
}

[[ $# -le 1 ]] || usage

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
[[ -f $MOVE ]] || die "the tree has no $MOVE"
if [[ -d $LOCK ]]; then
    rsync -rl --exclude pending "$LOCK"/ .
    lock="locked files copied"
else
    lock="no lock found; the tree's own limits stand"
fi
echo "pin_study: $origin; $lock"

"$PY" - "$TECH_FILE" <<'EOF' > "$work/purposes" || true
import sys, yaml
for purpose, (layer, datatype) in yaml.safe_load(open(sys.argv[1]))["layers"]["Metal1"].items():
    print(purpose, f"{layer}/{datatype}")
EOF
[[ -s $work/purposes ]] || die "no Metal1 purposes read from $TECH_FILE"
text_pair=$(awk '$1 == "text" { print $2 }' "$work/purposes")
[[ -n $text_pair ]] || die "Metal1 has no text purpose in $TECH_FILE"

# The top cell's labels of pin_probe, one a line: TEXT LAYER/TEXTTYPE X Y (um), sorted.
labels_of() {
    "$PY" - "$GDS" <<'EOF'
import sys
import gdstk
top, = gdstk.read_gds(sys.argv[1]).top_level()
for l in sorted(top.labels, key=lambda l: (l.text, tuple(l.origin))):
    print(l.text, f"{l.layer}/{l.texttype}", f"{l.origin[0]:.3f}", f"{l.origin[1]:.3f}")
EOF
}

# Builds the tree as drawn; pin_probe must carry the labels D G S VSS, each once on the text pair.
build() {
    "$PY" -m linret build > "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; die "build failed ($1)"; }
    labels_of > "$work/labels.drawn" || die "the labels of $GDS cannot be read ($1)"
    local want got
    want=$(for t in $DRAWN; do printf '%s %s ' "$t" "$text_pair"; done)
    got=$(awk '{ printf "%s %s ", $1, $2 }' "$work/labels.drawn")
    [[ $got == "$want" ]] || { cat "$work/labels.drawn" >&2; die "pin_probe as built does not carry the labels $DRAWN, each once on $text_pair"; }
}

# Moves LABEL of the built pin_probe to a pair, or removes it (--remove); nothing else may change.
move() {
    "$PY" "$MOVE" "$GDS" "$1" "$2" > "$work/move.log" 2>&1 || { cat "$work/move.log" >&2; die "moving the $1 label failed"; }
    if [[ $2 == --remove ]]; then
        awk -v t="$1" '$1 != t' "$work/labels.drawn" > "$work/labels.want"
    else
        awk -v t="$1" -v p="$2" '$1 == t { $2 = p } { print }' "$work/labels.drawn" > "$work/labels.want"
    fi
    labels_of > "$work/labels.moved" || die "the labels of $GDS cannot be read after the move"
    cmp -s "$work/labels.want" "$work/labels.moved" || die "moving the $1 label changed more than its layer/texttype"
}

# Runs LVS and prints: verdict | a device terminal's node in Magic's netlist | evidence line.
#   lvs TERMINAL [LABEL]   TERMINAL is gate or drain; LABEL the text drawn on that net, if any.
# signoff renames labels to labelNx in its flat copy, so the label is found there by position.
lvs() {
    local rc=0
    signoff run signoff/gcram.toml --only lvs < /dev/null > "$work/lvs.log" 2>&1 || rc=$?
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
    named = f"{node} (no label)"
print(f"{item['status'].upper()} | {named} | {evidence}")
EOF
}

echo
echo "G label on each Metal1 purpose, moved in the built GDS (ports G S VSS; pin shapes unchanged)"
echo "purpose | GDS pair | LVS pin_probe | gate node in Magic's netlist | line"
while read -r purpose pair; do
    build "G on $purpose"
    move G "$pair"
    row=$(lvs gate G)  # an assignment, so that a failed run stops the study
    echo "$purpose | $pair | $row"
done < "$work/purposes"

echo
echo "Inner drain label D (text only, no pin shape)"
echo "case | GDS pair | LVS pin_probe | drain node in Magic's netlist | line"
build "as drawn"
row=$(lvs drain D)
echo "D as drawn | $text_pair | $row"
[[ $row == *"3 ports match"* ]] || die "the tree as drawn does not match with 3 ports"
signoff extract signoff/gcram.toml pin_probe < /dev/null > "$work/extract.log" 2>&1 \
    || { cat "$work/extract.log" >&2; die "signoff extract failed"; }
echo "extracted netlist (as drawn): $(grep -m1 '^\.subckt' build/extracted/pin_probe.spice) / $(grep -m1 '^X0 ' build/extracted/pin_probe.spice)"

build "no D label"
move D --remove
row=$(lvs drain)
echo "control, D label removed | - | $row"
signoff extract signoff/gcram.toml pin_probe < /dev/null > "$work/extract.log" 2>&1 \
    || { cat "$work/extract.log" >&2; die "signoff extract failed (no D label)"; }
echo "extracted netlist (no D label): $(grep -m1 '^\.subckt' build/extracted/pin_probe.spice) / $(grep -m1 '^X0 ' build/extracted/pin_probe.spice)"
