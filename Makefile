# linret build, tests and sign-off
PYTHON_BASE ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff run signoff/gcram.toml
# The primitives' example cells (linret.prim.examples), as signoff/gcram.toml lists them.
PRIM_EXAMPLES := mirror_nmos_1to4_w2_l0p6_dum pair_pmos_abba_w2_l1 pair_pmos_abba_w2_l1_ptapring \
                 array_pmos_1x1_w1_l0p5_ntapring array_nmos_2x2_w1_l0p5_dum pair_nmos_ab_ba_w2_l0p5 \
                 mirror_nmos_1to4_w2_l0p6_dum_ntapring array_nmos_2x2_w1_l0p5_dum_ptapring

.PHONY: all venv gds test ringcheck rulecheck drc lvs pex sim png check clean
all: gds

# The pinned dependencies, then linret itself as a development install of this
# tree (setuptools' develop, which needs no package beyond the venv's own), so
# that .venv/bin/linret runs from any folder. The make targets run
# `python -m linret` from the tree's root, which imports the tree's own code
# first: a patched copy of the tree (a sign-off fault) builds its own code.
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV) linret.egg-info
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON_BASE) -c \
	  "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	$(PY) -c "import setuptools; setuptools.setup()" --quiet develop --no-deps
	touch $@

venv: $(VENV)/ready

gds: venv
	$(PY) -m linret build
	$(PY) -m linret array --cell gc3t --rows 16 --cols 16 --placement tests/cases/array16.csv
	$(PY) -m linret array --cell gc3t --rows 4 --cols 4 --placement tests/cases/array4_mirror.csv
	$(PY) -m linret tile --placement tests/cases/array16.csv

test: venv
	$(PY) -m pytest -q

# The tile's guard rings, by linret's own check
ringcheck: gds
	$(PY) flow/ringcheck.py build/gds/gcram16.gds

rulecheck: gds
	$(PY) flow/rulecheck.py

drc lvs pex: gds
	$(SIGNOFF) --only $@

# The pattern bench at tt's four ends on the extracted tile; the retention bench joins it once it exists
sim: gds
	signoff sim signoff/gcram.toml pattern --corner tt

# Small committed views of the layouts, for readers of docs/.
png: gds
	$(PY) flow/png.py build/gds/gc3t.gds docs/gc3t.png
	$(PY) flow/png.py build/gds/gc3t_cs3.gds docs/gc3t_cs3.png
	$(PY) flow/png.py build/gds/pin_probe.gds docs/pin_probe.png
	for cell in wdrv rbl_pre sense_inv column gc3t_array4 gcram16; do $(PY) flow/png.py build/gds/$$cell.gds docs/$$cell.png || exit 1; done
	for cell in $(PRIM_EXAMPLES); do $(PY) flow/png.py build/gds/$$cell.gds docs/primitives/$$cell.png || exit 1; done

# Tests, every cell, the ring and rule checks, then sign-off whole; each step's time goes to the log.
check: venv
	@t=$$(date +%s); $(MAKE) --no-print-directory test || exit 1; echo "check: tests took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory gds || exit 1; echo "check: build took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(PY) flow/ringcheck.py build/gds/gcram16.gds || exit 1; echo "check: ringcheck took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(PY) flow/rulecheck.py || exit 1; echo "check: rulecheck took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(SIGNOFF) || exit 1; echo "check: signoff run took $$(( $$(date +%s) - t )) s"

clean:
	rm -rf build
