# Fast-wake 48 MHz PLL on IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all tools test unit signoff lock pending clean crossings ramps lockdet model-long stop-cases

all: tools layout lockdet

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is missing"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

# VCO core drawing, rebuilt every time because the script takes a second
.PHONY: layout
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/vco_core.py build/layout/vco_core.gds

# lock detector: gate netlist on the kit's typical Liberty, and its transistor netlist
# over the kit's stdcell SPICE for the off-current bench
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

lockdet: build/lockdet/lockdet_synth.v build/lockdet/lockdet.spice

build/lockdet/lockdet_synth.v: rtl/lockdet.sv flow/lockdet_synth.tcl
	@mkdir -p build/lockdet
	yosys -q -l build/lockdet/yosys.log -c flow/lockdet_synth.tcl

build/lockdet/lockdet.spice: build/lockdet/lockdet_synth.v tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $@ --top lockdet \
	  --cells-spice $(STDCELL)/spice/sg13g2_stdcell.spice --cells-verilog $(STDCELL)/verilog/sg13g2_stdcell.v \
	  --rename ready=ready_raw --power vdd_sw --ground vss

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# Every configuration in signoff/ runs whatever the others gave. With four cores or
# more the small ones run beside pll.toml on one core each and their logs follow
# its own; with fewer they run one after another. pending is printed whatever the
# verdict, and any failed run fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# one simulation a core that this process may use (nproc follows the CPU affinity)
JOBS ?= $(shell nproc)

test: all unit
	@mkdir -p build/test; status=0; \
	if [ $(JOBS) -ge 4 ]; then \
	  for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/test/$$name.status; \
	    ( signoff run -j 1 $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	  done; \
	  echo "=== signoff run $(CONFIG)"; \
	  signoff run -j $$(( $(JOBS) - $(words $(SIDE_CONFIGS)) )) $(CONFIG) || status=1; \
	  wait; \
	  for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); echo "=== signoff run $$config"; cat build/test/$$name.log; \
	    test "$$(cat build/test/$$name.status 2>/dev/null)" = 0 || status=1; \
	  done; \
	else \
	  for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; signoff run -j $(JOBS) $$config || status=1; \
	  done; \
	fi; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# whole loop at one corner, with a plot of vctrl and the windowed output frequency
# signoff sim exits non-zero while the model row has no figure, so its verdict is
# printed but not taken; the plot fails on its own if the run left no waveform
lock: all
	-signoff sim $(CONFIG) pll_lock --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py build/signoff/pll.sim.pll_lock/spec/pll_lock/$(CORNER)/pll_lock.raw doc/lock_$(CORNER).png

clean:
	rm -rf build

# Every block's shortest bench and the whole loop at the two crossings of the ranges,
# outside CI. Each bench runs to its end even where a row misses, since the record
# keeps failures too; doc/crossings.md is written from the runs' tables.
CROSSING_CORNERS := slow_bcs,fast_wcs
CROSSING_BENCHES := bias_enable bias_startup ring_supply cp_buffer loop_pm pll_lock

crossings: all
	@mkdir -p build/crossings
	@printf 'include = ["signoff/pll.toml", "signoff/corners/crossings.toml"]\n' > build/crossings/all.toml
	-for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings/all.toml $$bench --corner $(CROSSING_CORNERS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1; \
	done
	-signoff sim build/crossings/all.toml vco_tune --corner $(CROSSING_CORNERS) --out build/crossings/vco_tune \
	  > build/crossings/vco_tune.log 2>&1
	$(PYTHON) tools/record.py --title "Crossings of the ranges" --command "make crossings" --note $(RECORD_NOTE) \
	  build/crossings doc/crossings.md $(CROSSING_BENCHES) vco_tune

RECORD_NOTE := "The VCO core is simulated from its extracted layout (capacitance only) and every other block from its schematic, although signoff's row lines say \"on the schematic\"."

# whole macro from a supply ramp with en already high, outside CI
RAMP_CORNERS := tt,slow

ramps: all
	@mkdir -p build/ramps
	@printf '%s\n' 'include = "signoff/pll.toml"' \
	  '[[bench]]' 'name = "pll_ramp_1us"' 'command = "python3 tools/pll_lock.py --ramp 1e-6"' \
	  'cell = ["bias", "refbuf", "pfd", "cp", "lpf", "vco_ctrl", "vco_core", "div4", "stop", "lockdet_pwr"]' 'minutes = 60' \
	  '[[bench]]' 'name = "pll_ramp_100us"' 'command = "python3 tools/pll_lock.py --ramp 100e-6"' \
	  'cell = ["bias", "refbuf", "pfd", "cp", "lpf", "vco_ctrl", "vco_core", "div4", "stop", "lockdet_pwr"]' 'minutes = 300' \
	  > build/ramps/ramps.toml
	-for bench in pll_ramp_1us pll_ramp_100us; do \
	  signoff sim build/ramps/ramps.toml $$bench --corner $(RAMP_CORNERS) --out build/ramps/$$bench \
	    > build/ramps/$$bench.log 2>&1; \
	done
	$(PYTHON) tools/record.py --title "Whole macro from a supply ramp" --command "make ramps" --note $(RECORD_NOTE) \
	  build/ramps doc/ramps.md pll_ramp_1us pll_ramp_100us

# clock stop through supply dips and on the ring's floor current, outside CI; two
# corners run at once
STOP_JOBS ?= 2
STOP_DIP_CORNERS := tt,slow,fast
STOP_FLOOR_CORNERS := tt,slow
STOP_POST := python3 tools/measure.py stop stop.dat

stop-cases: all
	@mkdir -p build/stop_cases
	@printf '%s\n' 'include = "signoff/pll.toml"' \
	  '[[bench]]' 'name = "stop_dip"' 'deck = "benches/stop_dip.sp"' 'post = "$(STOP_POST) --cases dip"' 'minutes = 40' \
	  '[[bench]]' 'name = "stop_dip_pending"' 'deck = "benches/stop_dip_pending.sp"' 'post = "$(STOP_POST) --cases dip"' \
	  'minutes = 60' '# the search for the last clk_out fall ends on a failed measure by design' 'may_fail = ["tfall"]' \
	  '[[bench]]' 'name = "stop_floor"' 'deck = "benches/stop_floor.sp"' 'post = "$(STOP_POST) --cases en"' 'minutes = 40' \
	  '[[spec]]' 'name = "dip_min_pulse"' 'figure = "stop_dip.min_pulse_pct"' 'min = 40' 'unit = "%"' \
	  '[[spec]]' 'name = "dip_restart"' 'figure = "stop_dip.wrong_state"' 'max = 0' \
	  '[[spec]]' 'name = "dip_lockout"' 'figure = "stop_dip.missed_lockouts"' 'max = 0' \
	  '[[spec]]' 'name = "dip_phase_coverage"' 'figure = "stop_dip.phase_gap_pct"' 'max = 25' 'unit = "%"' \
	  '[[spec]]' 'name = "dip_pending_min_pulse"' 'figure = "stop_dip_pending.min_pulse_pct"' 'min = 40' 'unit = "%"' \
	  '[[spec]]' 'name = "dip_pending_asleep"' 'figure = "stop_dip_pending.wrong_state"' 'max = 0' \
	  '[[spec]]' 'name = "dip_pending_cases"' 'figure = "stop_dip_pending.pending_stops"' 'min = 4' \
	  '[[spec]]' 'name = "floor_min_pulse"' 'figure = "stop_floor.min_pulse_pct"' 'min = 40' 'unit = "%"' \
	  '[[spec]]' 'name = "floor_asleep"' 'figure = "stop_floor.wrong_state"' 'max = 0' \
	  '[[spec]]' 'name = "floor_late_margin"' 'figure = "stop_floor.late_margin_ns"' 'min = 0' 'unit = "ns"' \
	  '[[spec]]' 'name = "floor_phase_coverage"' 'figure = "stop_floor.phase_gap_pct"' 'max = 25' 'unit = "%"' \
	  > build/stop_cases/stop.toml
	-for bench in stop_dip stop_dip_pending; do \
	  signoff sim build/stop_cases/stop.toml $$bench --corner $(STOP_DIP_CORNERS) -j $(STOP_JOBS) --out build/stop_cases/$$bench \
	    > build/stop_cases/$$bench.log 2>&1; \
	done
	-signoff sim build/stop_cases/stop.toml stop_floor --corner $(STOP_FLOOR_CORNERS) -j $(STOP_JOBS) --out build/stop_cases/stop_floor \
	  > build/stop_cases/stop_floor.log 2>&1
	$(PYTHON) tools/record.py --title "Clock stop through supply dips and on the floor current" --command "make stop-cases" \
	  --note $(RECORD_NOTE) build/stop_cases doc/stop_cases.md stop_dip stop_dip_pending stop_floor

# long record of the real-number model at every corner's committed parameters, outside CI
model-long:
	$(PYTHON) tools/model_long.py build/model_long doc/model_long.md
