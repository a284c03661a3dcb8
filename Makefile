# ==============================================================================
# Makefile               Benches, tests and sign-off of Bharal-Deskew
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
FREF    ?= 500
BUILD   := build

.PHONY: setup loop test signoff blocks plot clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	touch $@

# ------------------------------------------------------------------------------
# Closed loop at one corner
# ------------------------------------------------------------------------------
loop: setup
	$(PYTHON) -m benches.loop --corner $(CORNER) --fref-mhz $(FREF) \
	  --folder $(BUILD)/loop/$(CORNER)_$(FREF)

plot: setup
	$(PYTHON) doc/lock_transient.py $(BUILD)/loop/tt_500 doc/lock_transient.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/dll.toml

# ------------------------------------------------------------------------------
# Block design benches, one corner
# ------------------------------------------------------------------------------
blocks: setup
	for bench in vcdl cp pfd chk rx spine div4 decap; do \
	  $(PYTHON) -m benches.$$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf $(BUILD)
