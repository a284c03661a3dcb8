# ==============================================================================
# Makefile               Benches, tests and sign-off of Bharal-Deskew
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
FREF    ?= 500
BUILD   := build
PDK_ROOT ?= /opt/pdk

# Benches run by hand show the progress of each transient; signoff's runs never do.
BENCH   := BENCH_PROGRESS=1 $(PYTHON)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: setup loop rearm test signoff blocks plot logic model range crossings pump wake standby \
        tables isf_check stage stage_range clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	touch $@

# ------------------------------------------------------------------------------
# Closed loop at one corner
# ------------------------------------------------------------------------------
loop: setup
	$(BENCH) -m benches.loop --corner $(CORNER) --fref-mhz $(FREF) \
	  --folder $(BUILD)/loop/$(CORNER)_$(FREF)

# the arming run with every band tabled and the bench's full settling time;
# make test runs it on band 1 with a shorter settling time
rearm: setup
	$(BENCH) -m benches.loop --corner tt --fref-mhz 600 --rearm --steps 50 \
	  --folder $(BUILD)/rearm

plot: setup
	$(PYTHON) doc/lock_transient.py $(BUILD)/loop/tt_500 doc/lock_transient.png
	$(PYTHON) doc/lock_transient.py $(BUILD)/loop/ss_600 doc/search_transient.png
	$(PYTHON) doc/jitter_by_source.py model/params doc/jitter_by_source.png

# ------------------------------------------------------------------------------
# Logic, model, range and pump at one corner
# ------------------------------------------------------------------------------
logic: setup
	$(BENCH) -m benches.logic --folder $(BUILD)/logic

model: setup
	$(BENCH) -m model.bench --corner $(CORNER) --folder $(BUILD)/model/$(CORNER)

range: setup
	$(BENCH) -m benches.range --corner $(CORNER) --folder $(BUILD)/range/$(CORNER)

# range bench at the four crossings of the corners, CROSSING_JOBS side by side with
# one ngspice run at a time in each, and the table doc/crossings.md with any failures
CROSSING_JOBS ?= 2
crossings: setup
	$(BENCH) -m benches.crossings --jobs $(CROSSING_JOBS) --folder $(BUILD)/crossings \
	  --table doc/crossings.md

pump: setup
	$(BENCH) -m benches.deck pump_enable --corner $(CORNER)
	$(BENCH) -m benches.deck pump_wake --corner $(CORNER) --fref-mhz 600
	$(BENCH) -m benches.deck pump_hold --corner $(CORNER)

# ------------------------------------------------------------------------------
# Standby and wake
# ------------------------------------------------------------------------------
wake: setup
	$(BENCH) -m benches.wake --corner $(CORNER) --fref-mhz $(FREF) \
	  --folder $(BUILD)/wake/$(CORNER)_$(FREF)

standby: setup
	$(BENCH) -m benches.standby_analog --corner $(CORNER) --folder $(BUILD)/standby_analog/$(CORNER)

# model tables committed for the model, the loop bench's band choice and the logic bench
tables: setup
	for corner in tt ff ss; do \
	  $(BENCH) -m model.bench --corner $$corner --folder $(BUILD)/model/$$corner \
	    --save model/params/$$corner.json || exit 1; done
	$(PYTHON) -m model.tb_tables model/params/tt.json model/params/ff.json model/params/ss.json \
	  --out tb/loop_tables.svh

# line stage jitter from the kick tables against a seeded-noise transient, tt only
isf_check: setup
	$(BENCH) -m model.isf_check --folder $(BUILD)/isf_check/tt

# ------------------------------------------------------------------------------
# Drawn line stage
# ------------------------------------------------------------------------------
# One stage and a row of eight: drawn, DRC, LVS, extraction and node loads
stage: setup
	$(PYTHON) layout/stage_schematic.py
	$(KLAYOUT) layout/dll_vcdl.py
	signoff run layout/dll_vcdl_stage.toml
	signoff extract layout/dll_vcdl_stage.toml dll_vcdl_stage dll_vcdl_row
	$(PYTHON) -m benches.stage_loads

# range bench on copies of the committed tree: "loads" has the extracted node
# loads in place of the wire estimates, "extracted" the extracted stage itself
STAGE_RANGE := $(BUILD)/stage_range/$(CORNER)
stage_range: stage
	for variant in loads extracted; do \
	  rm -rf $(STAGE_RANGE)/$$variant && mkdir -p $(STAGE_RANGE)/$$variant/tree || exit 1; \
	  git archive HEAD | tar -x -C $(STAGE_RANGE)/$$variant/tree || exit 1; \
	  swap=$$([ $$variant = extracted ] && echo --swap $(BUILD)/extracted/dll_vcdl_stage.spice); \
	  $(PYTHON) -m benches.stage_loads $$swap \
	    --write $(STAGE_RANGE)/$$variant/tree/spice/dll_vcdl.spice > /dev/null || exit 1; \
	  (cd $(STAGE_RANGE)/$$variant/tree && \
	    $(BENCH) -m benches.range --corner $(CORNER) --folder ../run) || exit 1; done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# CI reads the work counts of the tests' ngspice runs from their folders
test: setup
	$(PYTHON) -m pytest -q --basetemp=$(BUILD)/test tests

signoff: setup
	signoff run signoff/dll.toml

# ------------------------------------------------------------------------------
# Block design benches, one corner
# ------------------------------------------------------------------------------
blocks: setup
	for bench in vcdl cp pfd chk rx spine div4 decap buf_load; do \
	  $(BENCH) -m benches.$$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf $(BUILD)
