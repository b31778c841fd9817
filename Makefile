PYTHON ?= python3
CONFIG := signoff/dunstrobe.toml
CORNER ?= tt

.PHONY: setup test lane model cal dcdl divider logic receiver slicer vref strobe driver signoff pending plots channels clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model cal dcdl divider: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic

receiver slicer vref strobe driver: setup
	$(PYTHON) bench/$@.py --corner $(CORNER) --folder build/run/$@/$(CORNER)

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
