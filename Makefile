PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
ODEWEAR := $(VENV)/bin/odewear
# the cores that the run may use
JOBS ?= $(shell nproc)

NETLISTS := pair por
LAYOUTS := pair

.PHONY: all setup packages netlists layouts build signoff figures test clean restored slope study hand dips dips-extracted

all: build signoff

# debian packages
packages:
	@if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv patch rsync >/dev/null; \
	fi

$(VENV)/done: pyproject.toml
	@$(PYTHON) -m venv --help >/dev/null 2>&1 || $(MAKE) packages
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

setup: packages $(VENV)/done

# netlists and layouts are always remade, so that a build is from source
netlists: $(VENV)/done
	for cell in $(NETLISTS); do $(ODEWEAR) netlist sizing/$$cell.toml -o cells/$$cell.spice || exit 1; done
	$(ODEWEAR) parts sizing/por.toml --schematics cells

layouts: $(VENV)/done
	for cell in $(LAYOUTS); do $(ODEWEAR) layout sizing/$$cell.toml -o build/gds/$$cell.gds || exit 1; done
	$(ODEWEAR) parts sizing/por.toml --layouts build/gds
	$(ODEWEAR) route --layouts build/gds --schematics cells

build: netlists layouts

signoff: build
	signoff run signoff/por.toml -j $(JOBS)
	$(MAKE) figures

# the project's own bench figures, read from the run that signoff just made
figures: $(VENV)/done
	$(ODEWEAR) figures build/signoff/por

# trip with the resistor's temperature coefficient restored, and at half the sweep slope
restored: $(VENV)/done
	$(ODEWEAR) restored --workers $(JOBS)

slope: $(VENV)/done
	$(ODEWEAR) slope --workers $(JOBS)

# the dip bench's seven cases at tt_27, ss_m40, fs_m40 and ff_125
dips: $(VENV)/done
	$(ODEWEAR) dips --workers $(JOBS)

# the short dips at the four -40 C corners and the long ones at fs_m40, on the drawn parts as signoff extracts them
dips-extracted: layouts
	signoff extract signoff/por.toml
	$(ODEWEAR) dips --extracted build/extracted --workers $(JOBS)

# threshold study of the candidate topologies, and the chosen block's hand estimate
study: $(VENV)/done
	$(ODEWEAR) study

hand: $(VENV)/done
	$(ODEWEAR) study --hand

# the tests read the device tables of every corner
test: $(VENV)/done build/lut/stamp
	$(PY) -m pytest -q -n $(JOBS)

clean:
	rm -rf build

# the router's time and wire length on its test cells and on a por-sized case
.PHONY: route
route: $(VENV)/done
	$(ODEWEAR) route --benchmark

# the project's own guard ring check, on the layouts already built
.PHONY: check-rings
check-rings: $(VENV)/done
	$(ODEWEAR) check-rings build/gds

# device tables, remade when the kit's models, the corner list or the unit devices change
PDK ?= sky130A
KIT_MODELS := $(wildcard $(addprefix $(PDK_ROOT)/$(PDK)/libs.tech/combined/,sky130.lib.spice continuous/*.spice corners/*.spice corners/*/*.spice rescap/*.spice))

.PHONY: tables bench bench-op

tables: build/lut/stamp

build/lut/stamp: signoff/por.limits.toml sizing/units.toml $(KIT_MODELS) odewear/kit.py $(addprefix odewear/spice/,runner.py log.py rails.py) odewear/tables.py | $(VENV)/done
	$(ODEWEAR) tables -o build/lut --workers $(JOBS)
	touch $@

# the equations against ngspice's windowed trip sweep in batch sessions, and the operating point of one batch
# session against one ngspice process a candidate
bench: build/lut/stamp
	$(ODEWEAR) bench --workers $(JOBS)

bench-op: $(VENV)/done
	$(ODEWEAR) bench op

# the least-area search on the equations, then its best candidates in ngspice, the chosen one written to
# sizing/por.toml and cells/por.spice
.PHONY: size
size: build/lut/stamp
	@start=$$(date +%s); \
	$(ODEWEAR) search --workers $(JOBS) && $(ODEWEAR) choose --workers $(JOBS) && \
	echo "make size: $$(( $$(date +%s) - start )) s with JOBS=$(JOBS)"

# hand-equation figures of the committed sizing at every corner, from the device tables
.PHONY: predict
predict: build/lut/stamp
	$(ODEWEAR) predict sizing/por.toml --workers $(JOBS)

# the equations' trips against ngspice's on the five sizings of tests/cases/proof.toml
.PHONY: proof mc
proof: build/lut/stamp
	$(ODEWEAR) proof --workers $(JOBS)

# 500 fixed-seed mismatch samples of the trip bench at tt_27 on the schematic, with a histogram in build/mc
mc: $(VENV)/done
	$(ODEWEAR) mc --workers $(JOBS)
