VENV := build/venv
PYTHON := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

CELLS := ia_opamp ia_ota_fd ia_amp trim_dac
BENCHES := opamp offset amp dac
LIBRARY := $(wildcard lufoc/*.py lufoc/primitives/*.py)
RENDERING := lufoc/netlist.py lufoc/devices.py lufoc/kit.py

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
DECKS := $(BENCHES:%=build/benches/%.sp)

.PHONY: all views signoff test clean

all: check signoff

views: $(NETLISTS) $(LAYOUTS) $(DECKS)

# install the library itself, with the packages that pyproject.toml lists
$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

build/netlist/%.spice: cells/%/schematic.spice.j2 cells/%/sizes.toml $(RENDERING) $(VENV)/ready
	$(PYTHON) -m lufoc.netlist $< $@ --sizes cells/$*/sizes.toml

build/gds/%.gds: cells/%/layout.py cells/%/sizes.toml cells/%/schematic.spice.j2 $(LIBRARY) $(VENV)/ready
	$(PYTHON) cells/$*/layout.py $@

# A cell that places other cells is rebuilt when one of them changes
build/gds/ia_amp.gds: $(wildcard cells/ia_opamp/* cells/ia_ota_fd/*)

build/benches/%.sp: benches/%.sp.j2 benches/stage1.j2 $(RENDERING) $(VENV)/ready
	$(PYTHON) -m lufoc.netlist $< $@

# The amp testbench takes its circuit from the macros of ia_amp.j2
build/benches/amp.sp: benches/ia_amp.j2

signoff: views
	signoff run signoff/lufoc.toml

# Every core runs tests, a test file to each worker, so that its fixtures are built once
CORES := $(shell env -u OMP_NUM_THREADS nproc)

test: $(VENV)/ready
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile tests

clean:
	rm -rf build

# Layout check of every cell that declares its matched groups
MATCHED := $(patsubst cells/%/match.toml,%,$(wildcard cells/*/match.toml))

.PHONY: check
check: $(MATCHED:%=build/gds/%.gds) $(VENV)/ready
	@failed=""; \
	for cell in $(MATCHED); do \
	    $(PYTHON) -m lufoc.check $$cell --gds build/gds/$$cell.gds --match cells/$$cell/match.toml || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "check: failed:$$failed"; exit 1; fi
