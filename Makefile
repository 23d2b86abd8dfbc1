# Fast-wake 48 MHz PLL on IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all tools test unit signoff lock pending clean

all: tools

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# pending is printed whatever the verdict, and the verdict is the exit status
test: all unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# whole loop at one corner, with a plot of vctrl and the windowed output frequency
# signoff sim exits non-zero while the model row has no figure, so its verdict is
# printed but not taken; the plot fails on its own if the run left no waveform
lock: all
	-signoff sim $(CONFIG) pll_lock --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py build/signoff/pll.sim.pll_lock/spec/pll_lock/$(CORNER)/pll_lock.raw doc/lock_$(CORNER).png

clean:
	rm -rf build
