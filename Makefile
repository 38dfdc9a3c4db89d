# linret: `make` sets up .venv and builds every cell; `make check` is what CI runs.
PYTHON_BASE ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff run signoff/gcram.toml

.PHONY: all venv gds test drc lvs pex png check clean
all: gds

# Only the dependencies go into the venv; linret itself runs from this tree
# (python -m linret), so a patched copy of the tree builds its own code.
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON_BASE) -c \
	  "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

venv: $(VENV)/ready

gds: venv
	$(PY) -m linret build

test: venv
	$(PY) -m pytest -q

drc lvs pex: gds
	$(SIGNOFF) --only $@

# Small committed views of the layouts, for readers of docs/.
png: gds
	$(PY) flow/png.py build/gds/gc3t.gds docs/gc3t.png
	$(PY) flow/png.py build/gds/pin_probe.gds docs/pin_probe.png

# Tests, every cell, then sign-off whole; each step's time goes to the log.
check: venv
	@t=$$(date +%s); $(MAKE) --no-print-directory test || exit 1; echo "check: tests took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory gds || exit 1; echo "check: build took $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(SIGNOFF) || exit 1; echo "check: signoff run took $$(( $$(date +%s) - t )) s"

clean:
	rm -rf build
