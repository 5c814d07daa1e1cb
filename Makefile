PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: install library views test unit clean

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'

library: install
	$(PYTHON) -m sera build

views:
	$(PYTHON) -m sera build --publish cells

unit:
	$(PYTHON) -m pytest -q tests

test: install
	@bash scripts/timed pytest $(PYTHON) -m pytest -q tests
	@bash scripts/timed build $(PYTHON) -m sera build
	@bash scripts/timed extract $(SIGNOFF) extract signoff/sera.toml sera_fa_mirror_1 sera_fa_even_1 sera_fa_odd_1 sera_endcap
	@bash scripts/timed signoff $(SIGNOFF) run signoff/sera.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
