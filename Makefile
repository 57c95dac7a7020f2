# ==============================================================================
#  Makefile  benches, tests and sign-off of guilloche
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/guilloche.toml
CORNER  ?= tt
RECORD  := doc/records

.PHONY: all setup test lock loop model logic vco pump divider ldo supply mismatch jitter switch \
        supply-full mismatch-fallback margins plots signoff clean

all: test

# ------------------------------------------------------------------------------
#  Set-up
# ------------------------------------------------------------------------------
setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	@for tool in ngspice iverilog vvp yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is needed"; exit 1; }; done

# ------------------------------------------------------------------------------
#  Unit tests of the measurement code
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
#  Benches at one corner (CORNER=tt by default)
# ------------------------------------------------------------------------------
# lock is the whole transistor loop from the logic's codes, run until the
# lock window has held for 16 cycles; CI runs the two-run form (loop).
lock: setup
	$(PYTHON) benches/loop.py --full --corner $(CORNER)

loop model vco pump divider ldo supply mismatch jitter switch: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic

# full ripple periods of the supply bench, recorded under doc/records
supply-full: setup
	@mkdir -p $(RECORD)
	$(PYTHON) benches/supply.py --full --corner $(CORNER) | tee $(RECORD)/supply-full-$(CORNER).txt

# fallback phase spacing under mismatch (ring A alone, seeds 1 to 10), recorded
# under doc/records and not run by CI. MISMATCH_START moves the window (ns).
MISMATCH_JOBS  ?= 2
MISMATCH_START ?= 5
MISMATCH_LATE  := $(if $(filter 5,$(MISMATCH_START)),,-start$(MISMATCH_START))
mismatch-fallback: setup
	$(PYTHON) doc/records/record.py \
	  --output $(RECORD)/mismatch-fallback-$(CORNER)$(MISMATCH_LATE).txt \
	  --title "ring A phase spacing under mismatch at $(CORNER)$(if $(MISMATCH_LATE), from $(MISMATCH_START) ns)" \
	  --seeds "1 to 10 and zero sigma, delvtrand of 15 mV sigma on every transistor" \
	  -- $(PYTHON) benches/mismatch.py --fallback --corner $(CORNER) --jobs $(MISMATCH_JOBS) \
	  $(if $(MISMATCH_LATE),--start $(MISMATCH_START))

# every bench at every corner with cwire at 0.15 fF and at 0.3 fF, written to
# doc/margins.md (MARGIN_JOBS benches at once; MARGIN_ARGS="--nominal
# build/signoff/guilloche" takes the single loads from the last sign-off run)
MARGIN_JOBS ?= 2
margins: setup
	$(PYTHON) benches/margins.py --jobs $(MARGIN_JOBS) $(MARGIN_ARGS)

# ------------------------------------------------------------------------------
#  Datasheet plots from the last sign-off run
# ------------------------------------------------------------------------------
plots: setup
	$(PYTHON) doc/plots/plots.py build/signoff/guilloche

# ------------------------------------------------------------------------------
#  Whole sign-off
# ------------------------------------------------------------------------------
signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
