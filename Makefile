PYTHON ?= python3
CONFIG := signoff/dunstrobe.toml
CORNER ?= tt

.PHONY: setup test lane cal dcdl divider signoff pending plots channels clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

cal dcdl divider: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channels: setup
	$(PYTHON) budget/link_budget.py

plots: setup
	$(PYTHON) budget/link_budget.py --plot

signoff: setup
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
