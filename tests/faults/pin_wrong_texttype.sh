#!/usr/bin/env bash
# Deliberate test bug: moves the G label of pin_probe, in the built GDS, from the
# Metal1 text datatype (8/25) to noqrc (8/28), a datatype that names no net (the
# pin study). The writer refuses a label off its metal's text pair, so no change
# to the source can plant this; the move is made after `make gds`. LVS of
# pin_probe must fail.
set -euo pipefail
cd "$(dirname "$0")/../.."
.venv/bin/python flow/move_label.py build/gds/pin_probe.gds G 8/28
