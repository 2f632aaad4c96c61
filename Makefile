# lusgen build
VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(abspath $(VENV))/bin/python,python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/r2r_dac8.toml
SOURCES := $(shell find lusgen -name '*.py')
# the sizing reads the drawn switch cells for its area estimate
SIZING_SOURCES := $(SOURCES) signoff/r2r_dac8.limits.toml signoff/r2r_dac8_bipolar.limits.toml

# signed-off cells
CELLS := r2r_ladder8 sw_term $(foreach bit,0 1 2 3 4 5 6 7,sw_bit$(bit)) r2r_dac8 r2r_dac8_rc
VARIANT_TABLE := lusgen/variants.toml

.PHONY: draw-cells setup all sizing netlists schematics layout gds variants check-variants supply-current extract views check-layout check-vref-third check-vref-third-extracted check-switch-timing check-summing-node opamp-bode check-benches check-recompute check-model time-bank-op wires signoff datasheet mc400 test clean

all: sizing netlists schematics layout gds variants

# lusgen itself is not installed, so that a patched copy of the tree imports its own sources
setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement requirements.txt

sizing: build/sizing.json

# The sizing takes each ngspice run whose deck is unchanged from build/sizing_runs, and leaves
# build/sizing.json as it was where the sizing is unchanged, so that nothing after it is made again.
build/sizing.json: build/sizing.stamp ;

build/sizing.stamp: $(SIZING_SOURCES)
	@mkdir -p build
	$(PYTHON) -m lusgen.sizing --json build/sizing.json --report build/sizing.md
	@touch $@

netlists: build/netlists.stamp

build/netlists.stamp: build/sizing.json $(SOURCES)
	$(PYTHON) -m lusgen.build --sizing build/sizing.json --build build
	@touch $@

# xschem views, checked against the committed ones, and their netlists
XSCHEM := xschem -x -q -n -s --rcfile xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem/home
SHEETS := r2r_dac8 opamp5v tb_linearity tb_settling tb_glitch tb_multiplier tb_opamp_ac tb_opamp_swing tb_opamp_offset
# sheets netlisted as a .subckt into build/spice for LVS, the others as testbench decks
SUBCKT_SHEETS := r2r_dac8 opamp5v
# benches of the block's resistance view, the xschem benches with r2r_dac8_rc as the device
RC_BENCHES := linearity settling

# xschem writes no netlist when HOME has no .xschem folder, so it gets a home of its own.
# A missing symbol shows in the netlist as IS MISSING and an unlabelled pin as a net numbered by xschem.
schematics:
	$(PYTHON) -m lusgen.views.xschem --out xschem --sizing build/sizing.json
	@git rev-parse --is-inside-work-tree > /dev/null 2>&1 || \
	    { echo "error: this tree is no git work tree, so xschem/ cannot be checked against the committed views"; exit 1; }
	@git diff --exit-code --stat HEAD -- xschem && test -z "$$(git ls-files --others --exclude-standard -- xschem)" || \
	    { echo "error: xschem/ differs from the committed views, so commit what lusgen.views.xschem wrote"; exit 1; }
	@mkdir -p $(XSCHEM_HOME)/.xschem build/spice build/benches
	@for sheet in $(SHEETS); do \
	    case " $(SUBCKT_SHEETS) " in *" $$sheet "*) folder=build/spice subckt=1;; *) folder=build/benches subckt=0;; esac; \
	    netlist=build/xschem/$$sheet.spice log=build/xschem/$$sheet.log; \
	    rm -f $$netlist $$folder/$$sheet.spice; \
	    echo "xschem: $$sheet"; \
	    HOME=$(XSCHEM_HOME) $(XSCHEM) --tcl "set top_is_subckt $$subckt" -o $(CURDIR)/build/xschem -N $$sheet.spice \
	        xschem/$$sheet.sch > $$log 2>&1 < /dev/null || \
	        { cat $$log; echo "error: xschem failed on $$sheet, see $$log and $$netlist"; exit 1; }; \
	    if grep -i "error" $$log; then echo "error: xschem reported an error on $$sheet, see $$log"; exit 1; fi; \
	    test -s $$netlist || { echo "error: xschem wrote no netlist of $$sheet, see $$log"; exit 1; }; \
	    if grep -E "IS MISSING|\bnet[0-9]+\b" $$netlist; then \
	        echo "error: $$netlist has a missing symbol or an unlabelled pin"; exit 1; fi; \
	    mv $$netlist $$folder/$$sheet.spice; \
	done
	@for bench in $(RC_BENCHES); do \
	    deck=build/benches/tb_$$bench.spice rc=build/benches/tb_$${bench}_rc.spice; \
	    sed 's/ r2r_dac8$$/ r2r_dac8_rc/' $$deck > $$rc; \
	    test "$$(grep -c ' r2r_dac8_rc$$' $$rc)" = 1 || { echo "error: $$deck has no one instance of r2r_dac8"; exit 1; }; \
	    echo "wrote $$rc"; \
	done

# Each cell is drawn by its own rule, after the subcells that its layout reads: lusgen.build writes
# the rules (build/mag/order.mk and build/mag/variants.mk) and leaves a script unchanged as a file
# where its text is unchanged, so that a cell whose script and subcells are unchanged is not drawn
# again. Magic goes on with exit status 0 after a Tcl error, so each log and output is checked.
ifdef CELL_RULES
include $(CELL_RULES)

build/gds/%.gds: build/mag/%.tcl
	@rm -f build/mag/$*.mag $@
	@echo "magic: $*"
	@cd build/mag && $(MAGIC) $*.tcl > $*.log 2>&1 < /dev/null
	@if grep -E "Error parsing|Unrecognized layer|Unknown|invalid command" build/mag/$*.log; then \
	    echo "error: magic failed on $*, see build/mag/$*.log"; rm -f $@; exit 1; fi
	@test -s build/mag/$*.mag && test -s $@ || \
	    { echo "error: magic wrote no layout for $*, see build/mag/$*.log"; rm -f $@; exit 1; }

draw-cells: $(foreach cell,$($(CELL_LIST)),build/gds/$(cell).gds)
endif

# $(1): the rules file, $(2): the variable in it that lists the cells
define draw_cells
	@$(MAKE) --no-print-directory draw-cells CELL_RULES=$(1) CELL_LIST=$(2)
endef

layout: build/layout.stamp

build/layout.stamp: build/netlists.stamp
	$(call draw_cells,build/mag/order.mk,DRAWN_CELLS)
	@touch $@

# Size variants of the block, drawn after the main cells whose switch cells they share.
# The faults build only make layout, so their copies never remake the variants.
variants: build/variants.stamp

build/variants/names.txt: build/sizing.json $(SOURCES) $(VARIANT_TABLE)
	$(PYTHON) -m lusgen.build --sizing build/sizing.json --build build --variants $(VARIANT_TABLE)

build/variants.stamp: build/layout.stamp build/variants/names.txt
	$(call draw_cells,build/mag/variants.mk,VARIANT_CELLS)
	@touch $@

gds: layout

# hand-over views: the LEF abstract of the block from its layout, and its Verilog-A model compiled
views: build/lef/r2r_dac8.lef build/osdi/r2r_dac8.osdi

build/osdi/r2r_dac8.osdi: veriloga/r2r_dac8.va
	@mkdir -p build/osdi && rm -f $@
	openvaf $< -o $@ > build/osdi/r2r_dac8.log 2>&1 || { cat build/osdi/r2r_dac8.log; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@"; exit 1; }

build/lef/r2r_dac8.lef: build/layout.stamp lusgen/views/write_lef.tcl
	@mkdir -p build/lef && rm -f $@
	cd build/mag && LEF_CELL=r2r_dac8 LEF_FILE=$(abspath $@) $(MAGIC) $(abspath lusgen/views/write_lef.tcl) \
	    > ../lef/r2r_dac8.log 2>&1 < /dev/null || { echo "error: magic failed, see build/lef/r2r_dac8.log"; exit 1; }
	@grep -q "^MACRO r2r_dac8" $@ || { echo "error: $@ holds no macro r2r_dac8"; rm -f $@; exit 1; }

# the later checks share one extraction, redone when a layout or the xschem netlist changes
extract: build/extract.stamp

build/extract.stamp: build/layout.stamp build/spice/r2r_dac8.spice
	signoff extract $(CONFIG) $(CELLS)
	@touch $@

build/spice/r2r_dac8.spice:
	@echo "error: $@ is missing; run make schematics first"; exit 1

# the ladder alone and as assembled in the block, where it sits mirrored
check-layout: gds sizing
	$(PYTHON) -m lusgen.checks.layout build/gds/r2r_ladder8.gds --sizing build/sizing.json
	$(PYTHON) -m lusgen.checks.layout build/gds/r2r_dac8.gds --sizing build/sizing.json
	$(PYTHON) -m lusgen.checks.layout build/gds/opamp5v.gds --sizing build/opamp5v.sizing.json --without-legs

# the layout check and VREF/3 on the generated netlist of every size variant
check-variants: variants
	$(PYTHON) -m lusgen.checks.variants --table $(VARIANT_TABLE) --build build

check-switch-timing: extract
	$(PYTHON) -m lusgen.checks.switch_timing --extracted build/extracted

# summing node capacitance of the bipolar option from the extracted switch cells, against the value in the benches
check-summing-node: extract sizing
	$(PYTHON) -m lusgen.checks.summing_node --extracted build/extracted --sizing build/sizing.json

check-benches: sizing netlists schematics
	$(PYTHON) -m lusgen.checks.bench_compare --sizing build/sizing.json --spice build/spice --benches build/benches

time-bank-op: extract
	$(PYTHON) -m lusgen.checks.bank_op --schematic build/spice --extracted build/extracted

# largest wire resistance of each leg and rail, from the block's resistance view
wires: extract sizing
	$(PYTHON) -m lusgen.checks.wires build/extracted/r2r_dac8_rc.spice --subckt r2r_dac8_rc --instance xblock \
	    --sizing build/sizing.json --markdown build/wires.md

# peak, RMS and average supply current of the extracted block over both full-scale steps (doc/layout.md)
supply-current: extract
	@mkdir -p build/supply_current
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/supply_current/.spiceinit
	sed 's|PDK_ROOT|$(PDK_ROOT)|' benches/supply_current.sp > build/supply_current/supply_current.sp
	cd build/supply_current && ngspice -b supply_current.sp > supply_current.log 2>&1 || \
	    { tail -20 build/supply_current/supply_current.log; exit 1; }
	@grep -q "^iss_rms" build/supply_current/supply_current.log || \
	    { echo "error: ngspice measured no supply current, see build/supply_current/supply_current.log"; exit 1; }
	@grep -E "^vecmax|^i(dd|ss)_(avg|rms)" build/supply_current/supply_current.log

# Bode plot of the op-amp's loop at its worst corner, from the last sign-off of r2r_dac8_bipolar
opamp-bode: $(DATASHEET_VENV)/stamp
	$(DATASHEET_VENV)/bin/python -m lusgen.benches.opamp_bode build/signoff/r2r_dac8_bipolar/spec/opamp_ac/ss_rlow \
	    --corner "ss_rlow, -40 C, 3.0 V" --output doc/opamp5v/bode_ss_rlow.png

check-vref-third: netlists
	$(PYTHON) -m lusgen.checks.vref_third build/spice/r2r_ladder8.spice --limit-pct 0.01

check-vref-third-extracted: extract
	$(PYTHON) -m lusgen.checks.vref_third build/extracted/r2r_ladder8.spice --limit-pct 0.05

# the Verilog-A model against the extracted block, linearity and settling at three points
check-model:
	$(PYTHON) -m lusgen.checks.model_compare --osdi build/osdi/r2r_dac8.osdi --work build/model_compare \
	    --markdown build/model_compare.md --jobs $(JOBS)

# every dnl and inl figure of the last sign-off, recomputed by a nodal solve of the extraction each run simulated
check-recompute:
	$(PYTHON) -m lusgen.checks.recompute --signoff build/signoff/r2r_dac8 --limits signoff/r2r_dac8.limits.toml \
	    --work build/recompute --markdown build/recompute.md

# CACE datasheet of r2r_dac8, in an environment of its own; STANDIN=1 runs plain ngspice in place of CACE
DATASHEET_VENV ?= .venv-cace
DATASHEET_PYTHON ?= python3.11
JOBS ?= 2
STANDIN ?=
DATASHEET_INPUTS := build/benches/tb_linearity.spice build/benches/tb_settling.spice \
    build/benches/tb_glitch.spice build/benches/tb_multiplier.spice
DATASHEET_NETLIST := build/extracted/r2r_dac8.spice
DATASHEET_LEF := lef/r2r_dac8.lef
DATASHEET_GDS := build/gds/r2r_dac8.gds

$(DATASHEET_VENV)/stamp: cace/requirements.txt
	$(DATASHEET_PYTHON) -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install --quiet --requirement cace/requirements.txt
	@touch $@

# It runs on the extraction of make extract. The benches, the extraction, the LEF and the GDS
# are built by other targets, which this one leaves alone.
datasheet: $(DATASHEET_VENV)/stamp
	@for file in $(DATASHEET_INPUTS); do test -s $$file || \
	    { echo "error: $$file is missing; run make netlists and make schematics first"; exit 1; }; done
	@test -s $(DATASHEET_NETLIST) || { echo "error: $(DATASHEET_NETLIST) is missing; run make extract first"; exit 1; }
	@test -s $(DATASHEET_GDS) || { echo "error: $(DATASHEET_GDS) is missing; run make layout first"; exit 1; }
	@test -s $(DATASHEET_LEF) || { echo "error: $(DATASHEET_LEF) is missing; run make views and commit it"; exit 1; }
	PATH=$(abspath $(DATASHEET_VENV))/bin:$$PATH $(DATASHEET_VENV)/bin/python -m lusgen.datasheet \
	    --jobs $(JOBS) $(if $(STANDIN),--standin) --make "make datasheet JOBS=$(JOBS)$(if $(STANDIN), STANDIN=1)"

# 400 mismatch samples of the extracted block at tt, with seeds apart from the sign-off's.
# The report step draws its histogram with the matplotlib of the datasheet environment.
MC400_INPUTS := build/extracted/r2r_dac8.spice build/benches/tb_linearity.spice build/sizing.json

mc400: $(DATASHEET_VENV)/stamp
	@for file in $(MC400_INPUTS); do test -s $$file || \
	    { echo "error: $$file is missing; run make sizing, make schematics and make extract first"; exit 1; }; done
	$(PYTHON) -m lusgen.mc400 run --jobs $(JOBS) --make "make mc400 JOBS=$(JOBS)"
	@status=0; $(PYTHON) -m lusgen.checks.recompute --runs build/mc400/seed_* --work build/mc400/recompute \
	    --markdown build/mc400/recompute.md > build/mc400/recompute.log || status=$$?; \
	tail -5 build/mc400/recompute.log; \
	$(DATASHEET_VENV)/bin/python -m lusgen.mc400 report || exit 1; exit $$status

signoff: gds
	signoff run $(CONFIG)

test: netlists extract
	$(PYTHON) -m pytest -q -rx

clean:
	rm -rf build
