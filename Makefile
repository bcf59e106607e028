PYTHON ?= python3
VENV := .venv
CONFIG := signoff/sram16x16.toml

GENERATED := spice/sram_array.spice benches/macro.sp benches/standby.sp benches/margin.sp \
	benches/retention.sp benches/energy.sp benches/power_up.sp

.PHONY: all generate macro signoff check clean

all: macro

generate: $(GENERATED)

spice/sram_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py -o $@

benches/macro.sp benches/standby.sp benches/margin.sp benches/retention.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --folder benches

# the energy bench copies the macro's netlist with its supply split by block
benches/energy.sp benches/power_up.sp &: scripts/gen_energy.py scripts/gen_benches.py spice/sram16x16.spice
	$(PYTHON) scripts/gen_energy.py --folder benches

# the whole macro writes and reads its pattern at the typical corner
macro: generate
	signoff sim $(CONFIG) macro --corner tt

signoff: generate
	signoff run $(CONFIG)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

check: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build $(VENV)
