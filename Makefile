PYTHON3 ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
EXTRACTED = sera_fa_mirror_1 sera_fa_even_1 sera_fa_odd_1 sera_fa_mirror_2 sera_fa_minterm_1 sera_ha_1 sera_inv_1 sera_endcap sera_biasfeed sera_rca4

.PHONY: install library views liberty datasheets block block-timing adder8 test unit clean

# project environment
# signoff/sera.toml runs the fault builds as .venv/bin/python, so the folder name is fixed.
$(PYTHON):
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || \
	  { echo "make: sera needs Python 3.11 or newer, and $(PYTHON3) is missing or older (set PYTHON3=...)"; exit 1; }
	@$(PYTHON3) -c 'import ensurepip, venv' 2>/dev/null || \
	  { echo "make: $(PYTHON3) cannot create a virtual environment (on Debian, apt-get install python3-venv)"; exit 1; }
	@bash scripts/timed venv $(PYTHON3) -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

$(VENV)/installed: pyproject.toml | $(PYTHON)
	@bash scripts/timed install $(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	@touch $@

install: $(VENV)/installed
	@for module in klayout.db pytest; do \
	  $(PYTHON) -c "import $$module" 2>/dev/null || \
	    { echo "make: $(PYTHON) cannot import $$module (remove $(VENV) and run make library again)"; exit 1; }; \
	done

library: install
	$(PYTHON) -m sera build

views: install
	$(PYTHON) -m sera build --publish cells

# liberty at every corner into lib/, from the extracted netlists; the verilog delays follow it, and the arrays'
# timing models with the slices' context liberty, timed in the extracted sera_rca4
liberty: install
	$(PYTHON) -m sera build
	$(SIGNOFF) extract signoff/sera.toml $(EXTRACTED)
	$(PYTHON) -m sera characterise -j $(JOBS)
	mkdir -p lib && cp build/lib/*.lib lib/
	$(PYTHON) -m sera build --publish cells
	$(PYTHON) -m sera.macromodel --out cells -j $(JOBS)
	$(PYTHON) -m sera datasheets

# a page and a layout picture for every cell into doc/datasheets/, from the Liberty in lib/
datasheets: install
	$(PYTHON) -m sera build
	$(PYTHON) -m sera datasheets

# routed block of every row cell, into build/block/
block: install
	$(PYTHON) -m sera build
	bash blocks/routed/build.sh
	$(PYTHON) -m sera.biascheck build/block/sera_routed.gds

# carry paths of the routed block by OpenSTA at every corner against the chain bench, into blocks/routed/timing.md
block-timing: install
	$(PYTHON) -m sera build
	bash blocks/routed/build.sh
	$(SIGNOFF) extract signoff/sera.toml $(EXTRACTED)
	$(PYTHON) -m sera.blocktiming

# macro block of sera_rca8 and its kit-gate twin, each through the OpenROAD flow scripts into build/adder8/
adder8: install
	$(PYTHON) -m sera build
	bash blocks/adder8/build.sh sera kit

unit: install
	$(PYTHON) -m pytest -q tests

test: install
	@bash scripts/timed pytest $(PYTHON) -m pytest -q tests
	@bash scripts/timed build $(PYTHON) -m sera build
	@bash scripts/timed extract $(SIGNOFF) extract signoff/sera.toml $(EXTRACTED)
	@bash scripts/timed characterise $(PYTHON) -m sera characterise -j $(JOBS)
	@bash scripts/timed macromodel $(PYTHON) -m sera.macromodel --liberty build/lib --views build/cells -j $(JOBS)
	@bash scripts/timed datasheets $(PYTHON) -m sera datasheets --lef build/cells --out build/datasheets
	@bash scripts/timed block bash blocks/routed/build.sh
	@bash scripts/timed biascheck $(PYTHON) -m sera.biascheck build/block/sera_routed.gds
	@bash scripts/timed guard-trial $(PYTHON) scripts/guard_trial.py build/gds/sera_rca4.gds sera_rca4
	@bash scripts/timed block-timing $(PYTHON) -m sera.blocktiming --folder build/timing --report build/timing/timing.md
	@bash scripts/timed adder8-flows bash blocks/adder8/build.sh sera kit
	@bash scripts/timed signoff $(SIGNOFF) run signoff/sera.toml
	@bash scripts/timed adder8-equiv $(PYTHON) scripts/adder8_equiv.py build/adder8/sera/final/1_2_yosys.v
	@bash scripts/timed signoff-adder8-sera $(SIGNOFF) run signoff/adder8.toml
	@bash scripts/timed signoff-adder8-kit $(SIGNOFF) run signoff/adder8.toml -D variant=kit
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
