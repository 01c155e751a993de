PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
TYPICAL_RUNS ?= build/typical
TYPICAL_BENCHES := blocks divider pump loop
BLOCKS_RUN ?= $(TYPICAL_RUNS)/blocks/spec/blocks/tt
LOOP_RUN ?= $(TYPICAL_RUNS)/loop/spec/loop/tt
SETTLE_RUNS ?= build/settle
CORNER ?= tt

.PHONY: all venv typical plots lock-plots loop-settle check test signoff clean layout layout-plot

# the plots are drawn even where a bench missed a row at tt, and the target then fails
all: venv layout
	@status=0; $(MAKE) --no-print-directory typical || status=1; \
	$(MAKE) --no-print-directory plots || status=1; exit $$status

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# every bench runs, and the target fails at the end if any failed or missed a row
typical: venv layout
	@failed=""; for bench in $(TYPICAL_BENCHES); do \
		echo "signoff sim signoff/pll.toml $$bench --corner tt -j $(JOBS) --out $(TYPICAL_RUNS)/$$bench"; \
		signoff sim signoff/pll.toml $$bench --corner tt -j $(JOBS) --out $(TYPICAL_RUNS)/$$bench || failed="$$failed $$bench"; \
	done; if [ -n "$$failed" ]; then echo "typical: failed or missed a row at tt:$$failed"; exit 1; fi

# tuning and lock plots from the typical runs; doc/lock_CORNER.png stays with lock-plots' whole-deck settling runs
plots: venv
	$(RUN) -m kazan.plots --from $(BLOCKS_RUN) doc/tuning_tt.png
	$(RUN) -m kazan.benches.loop --plot-bench $(LOOP_RUN) doc/lock_bench_tt.png

# whole transistor deck from the preset to settling, about 25 minutes of CPU a corner
loop-settle: venv
	signoff sim signoff/pll.toml loop --corner $(CORNER) -j 1 --out $(SETTLE_RUNS)/$(CORNER)
	$(RUN) -m kazan.benches.loop --settle $(SETTLE_RUNS)/$(CORNER)/spec/loop/$(CORNER)

# phase noise by source at the worst corner, from a blocks run that went through the noise part
NOISE_RUN ?= build/signoff/pll/spec/blocks/ss_hot

.PHONY: phase-noise-plot
phase-noise-plot: venv
	$(RUN) -m kazan.benches.noise --plot $(NOISE_RUN) doc/phase_noise.png

lock-plots: venv
	@for corner in tt ss_hot ff_cold; do \
		$(RUN) -m kazan.benches.loop --plot $(SETTLE_RUNS)/$$corner/spec/loop/$$corner doc/lock_$$corner.png || exit 1; done

# prescaler layout from the kit's device generators in Magic
layout: build/layout/prescaler.gds

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# magic -dnull exits 0 when its script fails, so a layout counts as built only if Magic wrote a new GDS
build/layout/%.gds: layout/%.tcl
	@[ -n "$(PDK_ROOT)" ] && [ -f "$(MAGIC_RC)" ] || { echo "layout: the kit's Magic rc file $(MAGIC_RC) is missing; set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	@status=0; magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@:.gds=.log) 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
		echo "layout: Magic exited with $$status and wrote no $@ from $<; from $(@:.gds=.log):" >&2; \
		grep -i -m 3 "error\|invalid command" $(@:.gds=.log) >&2 || tail -n 5 $(@:.gds=.log) >&2; rm -f $@; exit 1; fi

layout-plot: build/layout/prescaler.gds
	$(PYTHON_EXE) layout/plot.py build/layout/prescaler.gds doc/prescaler_layout.png

# datasheet tables and tuning plots from the run folders that make check leaves
DATASHEET_RUNS ?= build/signoff/pll
DATASHEET_PRESCALER ?= build/signoff/prescaler
DATASHEET_LOGIC ?= $(DATASHEET_RUNS)/spec/logic/tt

.PHONY: datasheet versions
datasheet: venv
	$(RUN) -m kazan.datasheet --runs $(DATASHEET_RUNS) --prescaler $(DATASHEET_PRESCALER) --logic $(DATASHEET_LOGIC) --out doc/datasheet

versions: venv
	$(RUN) -m kazan.versions --out doc/datasheet/versions.txt

test: venv
	$(RUN) -m pytest -q

# every configuration runs, and the target fails at the end if any failed
signoff: venv layout
	@failed=""; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || failed="$$failed $$config"; done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: test
	@echo "pending items (signoff/pending):"; cat signoff/pending
	@$(MAKE) --no-print-directory signoff

# each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.rst
# the divider's cells hold no resistor or capacitor of the kit, so at crossings of the passives alone it is at a sign-off corner
DIVIDER_CROSSINGS := ss_cold,ff_hot_low
CROSSINGS := $(DIVIDER_CROSSINGS),ss_hot_passives_low,ff_cold_passives_high,ss_cold_passives_low,ff_hot_low_passives_high
CROSSING_BENCHES := vco output bias pump pump_ends pump_hold pump_release
DIVIDER_CROSSING_BENCHES := divider divider_margin
CROSSING_RUNS ?= build/crossings

.PHONY: crossings
crossings: venv layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 1 --out $(CROSSING_RUNS)/$$bench || status=1; \
	done; for bench in $(DIVIDER_CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(DIVIDER_CROSSINGS) -j 1 --out $(CROSSING_RUNS)/$$bench || status=1; \
	done; exit $$status

clean:
	rm -rf build
