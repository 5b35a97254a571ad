PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/porvex_cal_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
TOOLS := ngspice verilator iverilog vvp magic openroad yosys signoff $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

.PHONY: all tools layout layout-png demo datasheet switching soak powerup test test-own clean

all: $(COSIM)

# TOOLS AND KIT
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "make: $$tool is not installed"; exit 1; }; \
	done
	@iverilog -V 2>&1 | grep -Eq 'version (1[3-9]|[2-9][0-9])' || \
	  { echo "make: the benches need Icarus Verilog 13 or later, found: $$(iverilog -V 2>&1 | head -1)"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || \
	  { echo "make: the sky130A kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice || \
	  { echo "make: sky130_fd_sc_hd is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# CALIBRATION LOGIC FOR D_COSIM
# vlnggen names the library after its first .v argument and takes no paths with options,
# so it runs on copies in the build folder.
$(COSIM): rtl/porvex_cal.sv rtl/porvex_cal_cosim.v | tools
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp rtl/porvex_cal_cosim.v rtl/porvex_cal.sv $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen porvex_cal_cosim.v porvex_cal.sv > vlnggen.log 2>&1 || \
	  { tail -30 vlnggen.log; echo "make: vlnggen failed"; exit 1; }
	@test -f $@ || { echo "make: vlnggen wrote no $@"; exit 1; }

# LAYOUT
# Every script is run each time, so a planted layout fault always reaches the cells
layout: | tools
	@mkdir -p $(BUILD)/layout
	@for script in layout/*.tcl; do \
	  cell=$$(basename $$script .tcl); \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null > $(BUILD)/layout/$$cell.log 2>&1 || \
	    { tail -20 $(BUILD)/layout/$$cell.log; echo "make: magic failed on $$script"; exit 1; }; \
	  test -f $(BUILD)/layout/$$cell.mag || { echo "make: $$script wrote no $(BUILD)/layout/$$cell.mag"; exit 1; }; \
	  echo "layout: $(BUILD)/layout/$$cell.mag"; \
	done

# LAYOUT PLOTS
# doc/porvex_core_layout.png and doc/porvex_dac_layout.png come from here
PYTHON_EXE ?= /opt/eda/bin/python3
layout-png: layout
	signoff extract signoff/porvex_core.toml porvex_core
	signoff extract signoff/porvex_dac.toml porvex_dac
	$(PYTHON_EXE) tools/render_layout.py $(BUILD)/extracted/porvex_core.gds doc/porvex_core_layout.png 600
	$(PYTHON_EXE) tools/render_layout.py $(BUILD)/extracted/porvex_dac.gds doc/porvex_dac_layout.png 1000

# DEMO
# The demo configuration adds a waveform dump to the top bench
demo: $(COSIM) layout
	rm -rf $(BUILD)/demo
	signoff sim bench/targets.toml top --corner tt --out $(BUILD)/demo
	$(PYTHON) tools/plot_demo.py $(BUILD)/demo/spec/top/tt/waveform.txt $(BUILD)/demo/porvex_demo.png
	@echo "demo: $(BUILD)/demo/porvex_demo.png"

# DATASHEET PLOTS
# From the sign-off run that make test leaves and the demo run
datasheet: | tools
	test -f $(BUILD)/signoff/porvex/spec/model/tt/porvex_model.tab || { echo "make: run make test first"; exit 1; }
	test -f $(BUILD)/demo/spec/top/tt/waveform.txt || { echo "make: run make demo first"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --run $(BUILD)/signoff/porvex --demo $(BUILD)/demo/spec/top/tt/waveform.txt \
	  --out doc/datasheet

# SWITCHING TIME
# Period split at code 16 from runs with C_T and 1.5 C_T, at tt, ss_hot and ff_cold
switching: tools
	$(PYTHON) tools/switching_time.py --dir $(BUILD)/switching

# SOAK
# 1,000 recalibrations of the model at each of three corner tables while the temperature
# ramps between -40 and 85 C, a ramp taking about 80 runs. The tables come from the model
# bench at those corners, or from the sign-off run that TABLES_FROM names
# (make soak TABLES_FROM=build/signoff/porvex), and the record goes to doc/soak.
SOAK_CORNERS := tt ss_cold ff_hot
SOAK_RUNS := 1000
SOAK_CORES ?= 2
comma := ,
TABLES_FROM ?=
soak: layout | tools
	rm -rf $(BUILD)/soak
	mkdir -p $(BUILD)/soak doc/soak
	@if [ -z "$(TABLES_FROM)" ]; then \
	  echo "soak: model tables at $(SOAK_CORNERS) on $(SOAK_CORES) cores"; \
	  signoff sim signoff/porvex.toml model --corner $(subst $(eval) ,$(comma),$(SOAK_CORNERS)) -j $(SOAK_CORES) \
	    --out $(BUILD)/soak/model > $(BUILD)/soak/model.log 2>&1; \
	fi
	@for corner in $(SOAK_CORNERS); do \
	  mkdir -p $(BUILD)/soak/tables/$$corner; \
	  cp $(or $(TABLES_FROM),$(BUILD)/soak/model)/spec/model/$$corner/porvex_model.tab $(BUILD)/soak/tables/$$corner/ || \
	    { tail -20 $(BUILD)/soak/model.log 2>/dev/null; echo "make: no model table at $$corner"; exit 1; }; \
	done
	iverilog -g2012 -o $(BUILD)/soak/soak.vvp rtl/porvex_cal.sv model/porvex_model.sv bench/soak.sv
	@seed=1; for corner in $(SOAK_CORNERS); do \
	  echo "soak: $(SOAK_RUNS) runs at $$corner, seed $$seed"; \
	  vvp -n $(BUILD)/soak/soak.vvp +porvex_table=$(BUILD)/soak/tables/$$corner/porvex_model.tab \
	    +seed=$$seed +runs=$(SOAK_RUNS) +ramp_us=250 +log=doc/soak/$$corner.csv > /dev/null || exit 1; \
	  seed=$$((seed + 1)); \
	done
	$(PYTHON) tools/soak_report.py --expected $(SOAK_RUNS) --command "make soak$(if $(TABLES_FROM), TABLES_FROM=$(TABLES_FROM))" \
	  $(foreach corner,$(SOAK_CORNERS),--runs $(corner)=doc/soak/$(corner).csv) \
	  --summary doc/soak/summary.md --histogram doc/soak/histogram.png

# POWER-UP AT EVERY CORNER
# The sign-off holds the powerup bench at tt only, because a whole search on transistors takes
# about 7 X a corner (13 CPU minutes at tt where X is 113 s). This runs it at every corner, one core each.
POWERUP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
POWERUP_CORES ?= 5
powerup: $(COSIM) layout
	rm -rf $(BUILD)/powerup
	signoff sim signoff/porvex.toml powerup --corner $(POWERUP_CORNERS) -j $(POWERUP_CORES) --out $(BUILD)/powerup

# TESTS
# The whole circuit's configuration takes most of the CPU time, and its planted faults share
# its cores three ways, so in the faults the DAC fault runs its five model runs two at a time
# and leaves the other cores idle. With six cores or more the other configurations start once
# its spec check has ended, on all but two cores, so they fill those. More runs than cores
# made single runs up to twice as slow, so they never start earlier. With fewer cores every
# configuration runs alone in turn.
MAIN_CONFIG := signoff/porvex.toml
SIDE_CONFIGS := $(filter-out $(LIMITS) $(MAIN_CONFIG),$(CONFIGS))
CORES := $(shell nproc)
test: $(COSIM) layout test-own
	@test -f $(MAIN_CONFIG) || { echo "make: no $(MAIN_CONFIG)"; exit 1; }
	@rm -f $(BUILD)/signoff-main.log $(BUILD)/signoff-main.status $(BUILD)/signoff-side.log
	@if [ $(CORES) -ge 6 ]; then \
	  echo "== signoff run $(MAIN_CONFIG)"; \
	  ( PYTHONUNBUFFERED=1 signoff run $(MAIN_CONFIG); echo $$? > $(BUILD)/signoff-main.status ) | tee $(BUILD)/signoff-main.log & main=$$!; \
	  until grep -Eq '^(PASS|FAIL|OPEN) +spec ' $(BUILD)/signoff-main.log 2>/dev/null || ! kill -0 $$main 2>/dev/null; do \
	    sleep 10; \
	  done; \
	  ( for config in $(SIDE_CONFIGS); do \
	      echo "== signoff run -j $$(($(CORES) - 2)) $$config"; \
	      signoff run -j $$(($(CORES) - 2)) $$config || exit 1; \
	    done ) > $(BUILD)/signoff-side.log 2>&1 & side=$$!; \
	  wait $$main; \
	  wait $$side; side_status=$$?; \
	  cat $(BUILD)/signoff-side.log; \
	  [ "$$(cat $(BUILD)/signoff-main.status 2>/dev/null)" = 0 ] && [ $$side_status -eq 0 ] || exit 1; \
	else \
	  for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	  done; \
	fi
	@echo "== bench run times"
	@$(PYTHON) tools/bench_times.py $(foreach config,$(filter-out $(LIMITS),$(CONFIGS)),$(BUILD)/signoff/$(basename $(notdir $(config))))
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test-own: tools
	$(PYTHON) tests/test_switching_time.py
	$(PYTHON) tests/run_cases.py
	bash tests/test_logic_benches.sh
	$(PYTHON) tests/test_model_bench.py

clean:
	rm -rf $(BUILD)
