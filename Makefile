PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIZES := specs/dac8_sizes.json
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := tgate tgate_out inverter input_inverter nand2 nor2 main_string
NETLISTS := $(CELLS:%=netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv size netlist rebuilt layout test pytest signoff model-check lock clean

all: netlist layout

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# sizes from the specification; run by hand, then make
size: $(VENV)/.done
	$(PY) -m prista size specs/dac8.toml

netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZES) prista/cells.py prista/kit.py prista/netlist.py $(VENV)/.done
	$(PY) -m prista netlist $(SIZES)

# a second copy for signoff's rebuilt check against the committed netlists
rebuilt: $(VENV)/.done
	$(PY) -m prista netlist $(SIZES) --out build/netlist

layout: $(GDS)

build/gds/tgate.gds build/gds/tgate_out.gds: SCRIPT = layout/tgate.tcl
build/gds/inverter.gds build/gds/input_inverter.gds: SCRIPT = layout/inverter.tcl
build/gds/main_string.gds: SCRIPT = layout/main_string.tcl
build/gds/nand2.gds: SCRIPT = layout/nand2.tcl
build/gds/nor2.gds: SCRIPT = layout/nor2.tcl
build/gds/tgate.gds build/gds/tgate_out.gds: layout/mos.tcl layout/tgate.tcl
build/gds/inverter.gds build/gds/input_inverter.gds: layout/mos.tcl layout/inverter.tcl
build/gds/main_string.gds: layout/main_string.tcl
build/gds/nand2.gds: layout/mos.tcl layout/nand2.tcl
build/gds/nor2.gds: layout/mos.tcl layout/nor2.tcl

# one Magic run a cell, in a folder of its own
build/gds/%.gds: $(SIZES)
	rm -f $@
	rm -rf build/layout/$*
	mkdir -p build/gds build/layout/$*
	cd build/layout/$* && PRISTA_ROOT=$(CURDIR) PRISTA_SIZES=$(CURDIR)/$(SIZES) PRISTA_CELL=$* \
		PRISTA_GDS=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/$(SCRIPT) </dev/null >magic.out 2>&1 \
		|| { tail -n 30 magic.out; rm -f $(CURDIR)/$@; exit 1; }
	test -s $@

pytest: $(VENV)/.done
	$(PY) -m pytest -q tests

# the sizing model against ngspice at tt on the committed netlists
model-check: $(VENV)/.done
	$(PY) -m prista.check specs/dac8.toml

signoff: rebuilt layout
	signoff run signoff/dac8.toml

test: pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
