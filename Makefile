PYTHON ?= python3
comma := ,
VENV := .venv
PY := $(VENV)/bin/python
# the design: make SPEC=path/to/spec.toml size, then make SIZES=... NETDIR=... GDSDIR=... for its views
SPEC ?= specs/dac8.toml
SIZES ?= specs/dac8_sizes.json
NETDIR ?= netlist
GDSDIR ?= build/gds
# the designs besides SPEC's on which make model-check compares the model with ngspice
CHECK_CASES ?= $(sort $(wildcard tests/cases/model_*.json))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# the cells are those that signoff judges: its [library] cells, then each [[cell]]
CONFIG := signoff/dac8.toml
CELLS := $(shell $(PYTHON) -c 'import sys, tomllib; config = tomllib.load(open(sys.argv[1], "rb")); print(*config["library"]["cells"], *(cell["name"] for cell in config.get("cell", [])))' $(CONFIG))
ifeq ($(strip $(CELLS)),)
$(error make: no cells read from $(CONFIG))
endif
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice) $(NETDIR)/conditions.spice
GDS := $(CELLS:%=$(GDSDIR)/%.gds)

.PHONY: all venv size netlist rebuilt layout extracted wires wire-compare test pytest signoff model-check crossings \
	designs space lock clean

all: netlist layout extracted

venv: $(VENV)/.done

# the pinned packages; then prista.pth puts this folder on the venv's path and .venv/bin/prista
# runs prista's main, as an editable install would, without asking a registry for build tools
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(PY) -c 'import site, sys; open(site.getsitepackages()[0] + "/prista.pth", "w").write(sys.argv[1] + "\n")' $(CURDIR)
	printf '#!%s\nimport sys\nfrom prista.__main__ import main\nsys.exit(main())\n' $(abspath $(PY)) > $(VENV)/bin/prista
	chmod +x $(VENV)/bin/prista
	touch $@

# sizes from the specification; run by hand, then make
size: $(VENV)/.done
	$(VENV)/bin/prista size $(SPEC)

netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZES) prista/cells.py prista/kit.py prista/netlist.py $(VENV)/.done
	$(VENV)/bin/prista netlist $(SIZES) --out $(NETDIR)

# a second copy for signoff's rebuilt check against the committed netlists
rebuilt: $(VENV)/.done
	$(VENV)/bin/prista netlist $(SIZES) --out build/netlist

layout: $(GDS)

# Each cell is drawn by layout/CELL.tcl, but for those below, which share
# another cell's script. Every cell is remade when the library lib.tcl or
# mos.tcl changes, although the strings' scripts do not read mos.tcl.
script.tgate_out := tgate
script.input_inverter := inverter
script = layout/$(or $(script.$(1)),$(1)).tcl

# the leaves that each cell reads
$(GDSDIR)/bit_buffers.gds: $(GDSDIR)/inverter.gds $(GDSDIR)/input_inverter.gds
$(GDSDIR)/selection.gds: $(GDSDIR)/tgate.gds $(GDSDIR)/nand2.gds $(GDSDIR)/nor2.gds
$(GDSDIR)/output.gds: $(GDSDIR)/tgate_out.gds $(GDSDIR)/nand2.gds $(GDSDIR)/nor2.gds
$(GDSDIR)/dac8.gds: $(GDSDIR)/main_string.gds $(GDSDIR)/selection.gds $(GDSDIR)/interp_string.gds $(GDSDIR)/output.gds $(GDSDIR)/bit_buffers.gds
# interp_string takes its lengths from prista.cells, so it needs the venv
$(GDSDIR)/interp_string.gds: prista/cells.py prista/kit.py $(VENV)/.done

# one Magic run a cell, in a folder of its own beside GDSDIR (build/layout for build/gds); SIZES and
# GDSDIR may be absolute or relative. A cell that cannot be drawn prints the script's one line
# (layout: CELL: reason) and the path of Magic's log, not the log itself
# PYTHONPATH puts this tree's prista ahead of the one that the venv's prista.pth names, which in a
# fault's copy of the project is the original
LAYOUT_WORK = $(patsubst $(CURDIR)/%,%,$(abspath $(GDSDIR)/../layout))
.SECONDEXPANSION:
$(GDSDIR)/%.gds: $$(call script,$$*) layout/lib.tcl layout/mos.tcl $(SIZES)
	@test -n "$(PDK_ROOT)" && test -f "$(MAGICRC)" || { echo "make: PDK_ROOT does not hold sky130A's magicrc ($(MAGICRC))" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "make: magic is not on PATH" >&2; exit 1; }
	@echo "magic: $* from $(SIZES)"
	@rm -f $@
	@rm -rf $(LAYOUT_WORK)/$*
	@mkdir -p $(GDSDIR) $(LAYOUT_WORK)/$*
	@cd $(LAYOUT_WORK)/$* && PYTHONPATH=$(CURDIR) PRISTA_ROOT=$(CURDIR) PRISTA_SIZES=$(abspath $(SIZES)) PRISTA_CELL=$* \
		PRISTA_GDS=$(abspath $@) $(MAGIC) $(CURDIR)/$< </dev/null >magic.out 2>&1 \
		|| { grep '^layout: ' magic.out >&2 || tail -n 30 magic.out >&2; \
		     echo "make: $* not drawn; Magic's log is $(LAYOUT_WORK)/$*/magic.out" >&2; rm -f $(abspath $@); exit 1; }
	@test -s $@ || { echo "make: $* drawn empty ($@)" >&2; exit 1; }

# Magic's extraction of dac8 with the fingers of each transistor joined, which the benches simulate
extracted: build/extracted/dac8_merged.spice

build/extracted/dac8_merged.spice: $(GDSDIR)/dac8.gds $(NETLISTS) prista/merge.py $(VENV)/.done
	signoff extract $(CONFIG) dac8 -D bench_netlist= -D gds=$(GDSDIR) -D netlists=$(NETDIR)
	$(PY) -m prista.merge build/extracted/dac8.spice $@

# Magic's extraction of dac8 with wire resistance, and from it a netlist with the resistance of
# WIRE_NETS alone: the strings' references and taps, the buses into the interpolating string,
# its taps and vout
WIRE_NETS ?= vrefp vrefn t[0-9]* bottom top i[0-9]* vout
wires: build/extracted/dac8_wires.spice

build/extracted/rc/dac8.spice: $(GDSDIR)/dac8.gds $(NETLISTS)
	signoff extract signoff/dac8_rc.toml dac8 -D gds=$(GDSDIR) -D netlists=$(NETDIR) --to build/extracted/rc

build/extracted/dac8_wires.spice: build/extracted/rc/dac8.spice prista/wires.py prista/merge.py $(VENV)/.done
	$(PY) -m prista.wires $< build/extracted/rc/dac8_wires.spice $(foreach net,$(WIRE_NETS),'$(net)') --reduce 8
	$(PY) -m prista.merge build/extracted/rc/dac8_wires.spice $@

# static and the full-scale steps at tt on the bench netlist, on the netlist with the wire resistance
# of WIRE_NETS and on Magic's whole extraction with wire resistance, side by side; the last takes
# about 40 minutes, most of it the static run
WIRE_RUNS := bench=build/extracted/dac8_merged.spice wires=build/extracted/dac8_wires.spice \
	magic_rc=build/extracted/rc/dac8.spice
wire-compare: extracted wires
	mkdir -p build/wires
	for run in $(WIRE_RUNS); do \
		name=$${run%%=*}; \
		/usr/bin/time -f "$$name: %e s" signoff sim signoff/wires.toml static fullscale --corner tt --samples 0 \
			-j $(JOBS) -D bench_netlist=$${run#*=} --out build/wires/$$name > build/wires/$$name.log || exit 1; \
	done
	$(PY) -m prista.compare $(foreach run,$(WIRE_RUNS),$(firstword $(subst =, ,$(run)))=build/wires/$(firstword $(subst =, ,$(run))))

# the layout tests read the built GDS
pytest: $(VENV)/.done layout
	$(PY) -m pytest -q tests

# the sizing model against ngspice at tt, on the design of SPEC and the designs in tests/cases
model-check: $(VENV)/.done
	$(PY) -m prista.check $(SPEC) $(CHECK_CASES)

# static, settle and fft on the extracted dac8 at the three crossings of the design review, which no
# row of the specification names, the static bench also at the supplies and temperatures of the
# rows that add them; JOBS runs at once
JOBS ?= 2
crossings: extracted
	signoff sim signoff/crossings.toml static settle fft --corner ss_m40,ff_125_1v62,ff_rhigh --samples 0 \
		-j $(JOBS) -D variant=-crossings --out build/crossings

# the whole sign-off, then pex of dac8 with wire resistance, which no bench simulates
signoff: rebuilt layout extracted
	signoff run $(CONFIG)
	signoff run signoff/dac8_rc.toml --only pex

# The designs of tests/cases that stress the layout generators, each drawn in build/designs/NAME and
# judged by drc, lvs and pex under a name of its own (build/signoff/dac8-NAME), so that dac8's report
# stays; make designs runs them all, make test the one that differs from dac8 in the most cells' sizes
# by drc and lvs. The corners of prista size's search space (prista/space.py) go the same way with
# make space, into build/space/NAME, by drc and lvs.
DESIGNS := vref1 dnl025 iref30
TEST_DESIGN := dnl025
SPACE := least most wide_decoders wide_tree
CHECKS ?= drc,lvs,pex
designs: $(DESIGNS:%=design-%)
space: $(SPACE:%=space-%)

# $(call judge,SIZES,FOLDER,CHECKS,NAME): draw SIZES into FOLDER and judge it as dac8-NAME
define judge
	$(MAKE) --no-print-directory netlist layout SIZES=$(1) NETDIR=$(2)/netlist GDSDIR=$(2)/gds
	signoff run $(CONFIG) --only $(3) -D variant=-$(4) -D netlists=$(2)/netlist -D gds=$(2)/gds -D bench_netlist=
endef

design-%: $(VENV)/.done
	$(call judge,tests/cases/spec_$*_sizes.json,build/designs/$*,$(CHECKS),$*)

build/space/%_sizes.json: prista/space.py prista/size.py $(VENV)/.done
	mkdir -p build/space
	$(PY) -m prista.space build/space

space-%: build/space/space_%_sizes.json
	$(call judge,$<,build/space/$*,drc$(comma)lvs,space_$*)

test: pytest signoff
	$(MAKE) --no-print-directory design-$(TEST_DESIGN) CHECKS=drc,lvs

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
