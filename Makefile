# ==============================================================================
#  Makefile  benches, tests and sign-off of guilloche
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/guilloche.toml
CORNER  ?= tt

.PHONY: all setup test lock vco pump divider loop signoff clean

all: test

# ------------------------------------------------------------------------------
#  Set-up
# ------------------------------------------------------------------------------
setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@command -v ngspice >/dev/null || { echo "ngspice is needed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is needed"; exit 1; }

# ------------------------------------------------------------------------------
#  Unit tests of the measurement code
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
#  Benches at one corner (CORNER=tt by default)
# ------------------------------------------------------------------------------
lock: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop: lock

vco pump divider: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
#  Whole sign-off
# ------------------------------------------------------------------------------
signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
