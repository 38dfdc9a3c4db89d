#!/usr/bin/env bash
# Deliberate test bug: moves pin_probe's G label in the built GDS from text (8/25)
# to noqrc (8/28), which names no net. LVS of pin_probe must fail.
set -euo pipefail
cd "$(dirname "$0")/../.."
.venv/bin/python flow/move_label.py build/gds/pin_probe.gds G 8/28
