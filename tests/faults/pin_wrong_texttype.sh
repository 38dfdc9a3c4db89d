#!/usr/bin/env bash
# Deliberate test bug: moves the tile's DIN[3] pin label in the built GDS from
# Metal2 text (10/25) to Metal2 noqrc (10/28), a datatype that names no net.
# LVS of gcram16 must fail.
set -euo pipefail
cd "$(dirname "$0")/../.."
.venv/bin/python flow/move_label.py build/gds/gcram16.gds "DIN[3]" 10/28
