# Frast: `make` builds and signs off every cell, with a report in reports/;
# `make test` runs the tests (the same stages, each a test that fails on a miss).
PYTHON  ?= python3
PY312   ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION = 0.6.12
VENV_KPEX = .venv-kpex

.PHONY: all signoff test setup venv clean

all: signoff

signoff: setup
	$(PYTHON) -m frast.flow

# -s: the steps run in the background while the tests wait for them; their
# progress lines (each step's start and end, every tenth of a bench's runs)
# go straight to the log
test: setup
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

setup: venv
	$(PYTHON) -m pip install -q -r requirements.txt

# klayout-pex needs Python 3.12: it lives in a venv of its own.
venv: $(VENV_KPEX)/bin/kpex

$(VENV_KPEX)/bin/kpex:
	@test -x $(PY312) || { echo "error: Python 3.12 not found at $(PY312) (klayout-pex needs it); set PY312=..."; exit 2; }
	$(PY312) -m venv $(VENV_KPEX)
	$(VENV_KPEX)/bin/pip install -q klayout-pex==$(KPEX_VERSION)

clean:
	rm -rf build
