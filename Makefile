# Ocelx build: `make` draws and characterises every cell and writes every view,
# `make check` runs the tests and the sign-off. Jobs run on every core.

MAKEFLAGS += --jobs=$(shell nproc)

# numpy's BLAS starts a thread a core when it is imported, which costs every short job CPU time
# although nothing here uses it
export OPENBLAS_NUM_THREADS := 1

VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CELLS := ocx_inv_x1 ocx_buf_x2 ocx_tap ocx_tie ocx_fill_x1 ocx_fill_x2 ocx_c2_x1 ocx_c2r_x1 ocx_c3_x1 \
	ocx_c2t_x1 ocx_gc2_x1 ocx_mutex_x1 ocx_hsctl_x1
VIEW_WRITERS := ocelx/lef.py ocelx/verilog.py ocelx/libertyfile.py ocelx/datasheet.py
GENERATOR := $(filter-out $(VIEW_WRITERS),$(wildcard ocelx/*.py ocelx/cells/*.py)) ocelx/rules.toml ocelx/sizes.toml
WRITER := ocelx/characterise/liberty.py ocelx/characterise/loadlimit.py
CHARACTERISER := $(filter-out $(WRITER),$(wildcard ocelx/characterise/*.py))
TIMED := ocx_inv_x1 ocx_buf_x2 ocx_c2_x1 ocx_c2r_x1 ocx_c3_x1 ocx_c2t_x1 ocx_gc2_x1 ocx_mutex_x1 ocx_hsctl_x1
TABLES := ocx_inv_x1.A ocx_buf_x2.A ocx_c2_x1.A ocx_c2_x1.B ocx_c2r_x1.A ocx_c2r_x1.B ocx_c2r_x1.RN \
	ocx_c3_x1.A ocx_c3_x1.B ocx_c3_x1.C ocx_c2t_x1.A ocx_c2t_x1.BN ocx_c2t_x1.BP \
	ocx_gc2_x1.A ocx_gc2_x1.B ocx_gc2_x1.E ocx_mutex_x1.R1 ocx_mutex_x1.R2 \
	ocx_hsctl_x1.walk
CONSTRAINTS := ocx_c2r_x1.recovery_A ocx_c2r_x1.removal_A ocx_c2r_x1.recovery_B ocx_c2r_x1.removal_B \
	ocx_gc2_x1.setup_A ocx_gc2_x1.hold_A ocx_gc2_x1.setup_B ocx_gc2_x1.hold_B
PULSES := ocx_c2r_x1.pulse_RN ocx_gc2_x1.pulse_E
LEAKAGE := $(TIMED:%=%.leakage) ocx_tie.leakage
CORNERS := tt ss
LIBERTY := build/liberty/ocelx_tt_3p30V_25C.lib build/liberty/ocelx_ss_3p00V_125C.lib

.PHONY: all gds lef extracted liberty verilog datasheets block reports sizing views check tests signoff-run cost clean

all: gds lef extracted liberty verilog datasheets block build/hsctl_env.vvp

$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

# Layout
gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(GENERATOR) | $(VENV)/done
	$(PYTHON) -m ocelx gds $* --out build/gds

# Abstracts
lef: build/lef/ocelx_site.lef $(CELLS:%=build/lef/%.lef) build/lef/ocelx.lef

build/lef/ocelx_site.lef: $(GENERATOR) ocelx/lef.py | $(VENV)/done
	$(PYTHON) -m ocelx site --out build/lef

build/lef/%.lef: build/gds/%.gds cells/%.cdl ocelx/lef.py
	$(PYTHON) -m ocelx lef $* --out build/lef

build/lef/ocelx.lef: build/lef/ocelx_site.lef $(CELLS:%=build/lef/%.lef)
	$(PYTHON) -m ocelx library --out build/lef

# Extracted netlists, which the characteriser simulates, and the kit's inverter for comparison. The
# controller comes first, so that the jobs of its walk, the longest, can start first.
extracted: build/extracted/ocx_hsctl_x1.spice $(TIMED:%=build/extracted/%.spice) build/extracted/ocx_tie.spice \
	build/extracted/sg13g2_inv_1.spice

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/ocelx.toml $*

# Characterisation, one ngspice process a job. The walk of ocx_hsctl_x1 is the longest table, so
# two jobs share its slew rows and a third joins them. The longest jobs are listed first, so that
# make starts them first.
SPLIT := ocx_hsctl_x1.walk
SPLIT_ROWS := rows0-3 rows4-6
PARTS := $(foreach job,$(SPLIT),$(SPLIT_ROWS:%=$(job).%))
JOBS := $(foreach job,$(PARTS) $(CONSTRAINTS) $(PULSES) $(TABLES) $(LEAKAGE),$(foreach corner,$(CORNERS),build/char/$(corner)/$(job).json))

define corner_rules
build/char/$(1)/%.json: $$(CHARACTERISER) signoff/ocelx.limits.toml | $$(VENV)/done
	$$(PYTHON) -m ocelx.characterise $$(if $$(filter $$*,$$(LEAKAGE)),leakage,$$(if $$(filter $$*,$$(CONSTRAINTS)),constraint,$$(if $$(filter $$*,$$(PULSES)),pulse,table))) $$* $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

define split_rules
build/char/$(1)/$(2).json: $(SPLIT_ROWS:%=build/char/$(1)/$(2).%.json)
	$$(PYTHON) -m ocelx.characterise join $(2) $(1) $(SPLIT_ROWS)
endef
$(foreach corner,$(CORNERS),$(foreach job,$(SPLIT),$(eval $(call split_rules,$(corner),$(job)))))

$(foreach corner,$(CORNERS),$(foreach job,$(TABLES) $(PARTS) $(CONSTRAINTS) $(LEAKAGE) $(PULSES),$(eval build/char/$(corner)/$(job).json: build/extracted/$(firstword $(subst ., ,$(job))).spice)))

# CPU time of every characterisation job, largest first
cost:
	$(PYTHON) -m ocelx.characterise cost

liberty: $(LIBERTY)

# Each corner's file needs every corner, because an output's max_capacitance holds at all of them
build/liberty/ocelx_tt_3p30V_25C.lib: $(JOBS) $(WRITER) $(CELLS:%=build/lef/%.lef)
	$(PYTHON) -m ocelx.characterise liberty tt --lef build/lef --out $@

build/liberty/ocelx_ss_3p00V_125C.lib: $(JOBS) $(WRITER) $(CELLS:%=build/lef/%.lef)
	$(PYTHON) -m ocelx.characterise liberty ss --lef build/lef --out $@

# Verilog models, with delays from the tt Liberty
verilog: build/verilog/ocelx.v

build/verilog/ocelx.v: build/liberty/ocelx_tt_3p30V_25C.lib ocelx/verilog.py ocelx/libertyfile.py
	$(PYTHON) -m ocelx.verilog $< --out $@

# Datasheets, from Liberty, LEF, CDL and the layouts, and the mutex's metastability from its report
RESOLUTION := doc/reports/mutex_resolution.toml

datasheets: build/datasheets/done

build/datasheets/done: $(LIBERTY) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.cdl) \
		ocelx/datasheet.py $(RESOLUTION)
	$(PYTHON) -m ocelx.datasheet --out build/datasheets --resolution $(RESOLUTION)
	touch $@

# Routed block. The stream depends on the cell layouts, and the place and route on the
# committed LEF only, so `make -o build/block/6_final.def block` streams new cells into the
# same placement. Another netlist of our cells routes with its own NETLIST, TOP, ROWS of
# SITES and output folder BLOCK on the command line.
NETLIST := block/ocelx_pipe.v
TOP := ocelx_pipe
ROWS := 3
SITES := 251
BLOCK := build/block

block: $(BLOCK)/6_final.gds

# The settings file changes only when the settings do, so that new ones place and route again
$(BLOCK)/settings: FORCE
	@mkdir -p $(BLOCK)
	@echo '$(NETLIST) $(TOP) $(ROWS) $(SITES)' | cmp -s - $@ || echo '$(NETLIST) $(TOP) $(ROWS) $(SITES)' > $@

FORCE:

$(BLOCK)/6_final.def $(BLOCK)/6_final.odb &: block/flow.tcl block/checks.tcl $(NETLIST) $(BLOCK)/settings lef/ocelx.lef lib/ocelx_tt_3p30V_25C.lib
	NETLIST=$(NETLIST) TOP=$(TOP) ROWS=$(ROWS) SITES=$(SITES) BLOCK=$(BLOCK) \
		openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -20 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.def block/stream.py lef/ocelx.lef $(CELLS:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) block/stream.py $(BLOCK)/6_final.def $@

# Leakage report beside the kit's inverter, and the mutex's metastability, which takes minutes
# of two cores
reports: doc/reports/leakage.md doc/reports/kit_comparison.md doc/reports/mutex_resolution.md

# Sizing sweep for standby leakage. It takes every core for minutes, so neither
# `all` nor `check` runs it.
sizing: | $(VENV)/done extracted
	$(PYTHON) -m benches.sizing
	$(PYTHON) -m benches.sizing report

build/extracted/sg13g2_inv_1.spice:
	signoff extract signoff/ocelx.toml sg13g2_inv_1

doc/reports/leakage.md: benches/leakage.py benches/leakage_report.py build/extracted/ocx_inv_x1.spice build/extracted/sg13g2_inv_1.spice | $(VENV)/done
	$(PYTHON) -m benches.leakage_report

# The bench writes the TOML summary beside its report. Only the report has a rule, so that the
# datasheets, which read the summary, never run the bench from `make`.
doc/reports/mutex_resolution.md: benches/resolution.py benches/drive.py $(CHARACTERISER) \
		build/extracted/ocx_mutex_x1.spice build/extracted/ocx_inv_x1.spice | $(VENV)/done
	$(PYTHON) -m benches.resolution

doc/reports/kit_comparison.md: benches/kit_comparison.py benches/leakage.py benches/leakage_report.py build/extracted/ocx_inv_x1.spice build/extracted/sg13g2_inv_1.spice lef/ocx_inv_x1.lef | $(VENV)/done
	$(PYTHON) -m benches.kit_comparison

# Environment of the hsctl bench, which ngspice loads through d_cosim
build/hsctl_env.vvp: benches/hsctl_env.v
	@mkdir -p $(@D)
	iverilog -Wall -o $@ $<

# Copy rebuilt views over the committed ones
views: lef liberty verilog datasheets
	cp build/lef/*.lef lef/
	cp $(LIBERTY) lib/
	cp build/verilog/ocelx.v verilog/
	mkdir -p doc/datasheets
	cp build/datasheets/*.md build/datasheets/*.svg doc/datasheets/

# The tests and the sign-off run side by side, because neither keeps two cores busy alone
check: tests signoff-run

tests: all
	$(PYTHON) -m pytest -q

signoff-run: all
	signoff run signoff/ocelx.toml

clean:
	rm -rf build/gds build/lef build/extracted build/char build/liberty build/verilog build/datasheets build/block build/signoff \
		build/hsctl_env.vvp
