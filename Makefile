# manystage

# every drawn cell, the cells with capacitor banks and tubs, and the sign-off configurations
CELLS := doubler_stage spdt inv nand2 nor2 invg nor2g delay schmitt dffr clkgen select
RING_CELLS := doubler_stage spdt
CONFIGS := doubler_stage spdt logic clkgen select
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

# python3 -m runs the package of this folder, also in signoff's patched copies
PY := python3
STEP = /usr/bin/time -f "step $@: %e s, peak %M kB"
JOBS ?= $(shell nproc)

.PHONY: all venv size netlists gds rings antenna sim pump2 signoff run pytest fresh test pending clean

all: run

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

size:
	$(STEP) $(PY) -m manystage.cli size

netlists:
	$(STEP) $(PY) -m manystage.cli netlist

gds:
	for cell in $(CELLS); do $(STEP) $(PY) -m manystage.cli layout $$cell || exit 1; done

rings:
	for cell in $(RING_CELLS); do $(STEP) $(PY) rules/rings.py --require-mim --require-tub build/gds/$$cell.gds || exit 1; done

# the kit's antenna deck on every drawn cell, through the kit's runner, a run folder each
antenna:
	$(STEP) $(PY) rules/antenna.py --out build/antenna $(CELLS:%=build/gds/%.gds)

# the stage bench, and pump2's steady bench on its schematic until pump2 is drawn
sim: netlists
	$(STEP) $(PY) -m manystage.cli sim --bench stage --corners mos_tt,mos_ss,mos_ff -j $(JOBS)
	$(STEP) $(PY) -m manystage.cli sim --bench steady --corners mos_tt --out build/sim_pump2

# every built bench of pump2 at the three corners, on its schematic
pump2: netlists
	$(STEP) $(PY) -m manystage.cli sim --bench steady,ripple,efficiency --corners mos_tt,mos_ss,mos_ff -j $(JOBS) --out build/sim_pump2

signoff: netlists gds
	for config in $(CONFIGS); do $(STEP) signoff run signoff/$$config.toml || exit 1; cat build/signoff/$$config/spec/table.md; done

run: venv
	$(MAKE) size signoff pump2

pytest: venv
	$(STEP) $(PY) -m pytest -q

# committed views must equal what the generators write
fresh: venv
	$(STEP) $(PY) -m manystage.cli size
	$(PY) -m manystage.cli netlist
	git diff --exit-code -- cells sizing

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: venv
	$(MAKE) pytest fresh sim gds rings antenna signoff pending

clean:
	rm -rf build spec
