PYTHON ?= python3
VENV := .venv
CONFIG := signoff/sram16x16.toml

GENERATED := spice/sram_array.spice benches/macro.sp benches/energy.sp benches/standby.sp \
	benches/margin.sp benches/retention.sp benches/write_mismatch.sp

.PHONY: all generate macro signoff check clean

all: macro

generate: $(GENERATED)

spice/sram_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py -o $@

benches/macro.sp benches/energy.sp benches/standby.sp benches/margin.sp benches/retention.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --folder benches

benches/write_mismatch.sp: scripts/gen_write_mismatch.py scripts/gen_benches.py scripts/gen_array.py
	$(PYTHON) scripts/gen_write_mismatch.py -o $@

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
