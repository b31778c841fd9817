PYTHON ?= python3
CONFIG := signoff/dunstrobe.toml
CORNER ?= tt

.PHONY: setup test lane model cal dcdl divider mismatch logic receiver slicer vref strobe driver signoff pending plots channels clean

setup:
	@missing=0; \
	for tool in ngspice iverilog vvp yosys signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; missing=1; }; \
	done; \
	if command -v ngspice >/dev/null; then \
		version=$$(ngspice -v 2>&1 | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -n 1); \
		[ "$${version:-0}" -ge 45 ] || { echo "setup: ngspice is version $${version:-unknown}, not 45 or later"; missing=1; }; \
	fi; \
	if command -v iverilog >/dev/null; then \
		version=$$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9][0-9]*\).*/\1/p' | head -n 1); \
		[ "$${version:-0}" -ge 12 ] || { echo "setup: iverilog is version $${version:-unknown}, not 12 or later"; missing=1; }; \
	fi; \
	if command -v ngspice >/dev/null; then \
		library=$$(dirname $$(dirname $$(command -v ngspice)))/lib/ngspice; \
		for file in ivlng.so libvvp.so; do \
			[ -f "$$library/$$file" ] || { echo "setup: $$library has no $$file, which d_cosim's Icarus interface needs: build Icarus Verilog 12 or later with --enable-libvvp and put its libvvp.so beside ngspice's ivlng.so"; missing=1; }; \
		done; \
	fi; \
	if command -v yosys >/dev/null && ! yosys -Q -T -p 'help read_slang' 2>&1 | grep -q 'read_slang \['; then \
		echo "setup: yosys has no read_slang command"; missing=1; \
	fi; \
	if [ -z "$$PDK_ROOT" ]; then \
		echo "setup: PDK_ROOT is not set"; missing=1; \
	else \
		for file in models/osdi/bsimcmg.osdi models/ngspice/7nm_TT.pm models/ngspice/7nm_SS.pm \
				models/ngspice/7nm_FF.pm netlist/asap7sc7p5t_28_R.sp; do \
			[ -f "$$PDK_ROOT/asap7/$$file" ] || { echo "setup: the ASAP7 kit has no $$PDK_ROOT/asap7/$$file"; missing=1; }; \
		done; \
	fi; \
	if ! $(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then \
		echo "setup: $(PYTHON) is not Python 3.11 or later"; missing=1; \
	elif ! $(PYTHON) -c 'import pathlib, sys, sysconfig; sys.exit(sys.prefix == sys.base_prefix and pathlib.Path(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED").exists())'; then \
		echo "setup: $(PYTHON) is the system's Python, which refuses pip. Set PYTHON to a venv's python3."; missing=1; \
	fi; \
	exit $$missing
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model cal dcdl divider mismatch: setup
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
