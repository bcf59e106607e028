PYTHON ?= python3
VENV := .venv
CONFIG := signoff/sram16x16.toml

GENERATED := spice/sram_array.spice benches/macro.sp benches/energy.sp benches/standby.sp \
	benches/margin.sp benches/retention.sp

.PHONY: all generate layout macro signoff check clean

all: macro

generate: $(GENERATED)

spice/sram_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py -o $@

benches/macro.sp benches/energy.sp benches/standby.sp benches/margin.sp benches/retention.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --folder benches

layout: build/sram_array.gds

build/sram_array.gds: layout/sram_array.py scripts/gen_array.py
	$(PYTHON) layout/sram_array.py -o $@

# the whole macro writes and reads its pattern at the typical corner, on the extracted array
macro: generate layout
	signoff sim $(CONFIG) macro --corner tt

signoff: generate layout
	signoff run $(CONFIG)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

check: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build $(VENV)
