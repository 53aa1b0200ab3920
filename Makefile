# Nonet-Tracker

SIGNOFF ?= signoff
CONFIG := signoff/nonet.toml
CONFIGS := signoff/nonet.toml signoff/integrator.toml signoff/crossed.toml

.PHONY: all check signoff tests test main pending layout pex clean-layout crossed crossed-stab vdd-sweep im3-budget im3-linear logic flow model-params records datasheet clean

# The design is hand-written netlists; there is nothing to compile.
all: check

check:
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

signoff: layout pex
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

tests:
	tclsh tests/test_tones.tcl
	tclsh tests/test_flow_script.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: check tests pending layout pex signoff

main: pex
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# Drawn integrator: .mag cells and integrator.gds under build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator.tcl

# The integrator's extraction with its parallel fingers folded, which the filter benches simulate
pex: layout
	$(SIGNOFF) extract signoff/integrator.toml integrator
	mkdir -p build/pex
	tclsh tools/merge_fingers.tcl build/extracted/integrator.spice build/pex/integrator.spice

clean-layout:
	rm -rf build/layout build/extracted build/pex

# Outside CI: block benches at the crossed corners, and the filter past the current budget at tt
crossed: pex
	$(SIGNOFF) sim benches/crossed.toml range gm_unit buffer cmfb startup --out build/crossed

# Outside CI: every code's stability at the four crossings, and the gain against vdd at the locked
# ff_hot and ss_cold
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_low_passives ff_cold_high_passives
crossed-stab: pex
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim benches/crossed.toml stab --corner $$corner --out build/crossed-stab/$$corner || exit 1; \
	done

vdd-sweep: pex
	for corner in ff_hot ss_cold; do \
		$(SIGNOFF) sim benches/crossed.toml vdd_sweep --corner $$corner --out build/vdd-sweep/$$corner || exit 1; \
	done

im3-budget:
	rm -rf build/im3_budget
	mkdir -p build/im3_budget
	cp -r design benches signoff tools build/im3_budget/
	cd build/im3_budget && patch -p1 < benches/schematic_integrator.patch && patch -p1 < benches/im3_budget.patch
	cd build/im3_budget && $(SIGNOFF) sim signoff/nonet.toml im3 ac noise idd --corner tt --samples 0 --out ../im3_budget_runs

# Outside CI: the filter at tt on the integrator's schematic, then with every triode quad replaced
# by a linear resistor
im3-linear:
	rm -rf build/im3_linear
	mkdir -p build/im3_linear/schematic build/im3_linear/linear
	cp -r design benches signoff tools build/im3_linear/schematic/
	cd build/im3_linear/schematic && patch -p1 < benches/schematic_integrator.patch
	cp -r build/im3_linear/schematic/. build/im3_linear/linear/
	cd build/im3_linear/linear && patch -p1 < benches/im3_linear.patch
	status=0; \
	(cd build/im3_linear/schematic && $(SIGNOFF) sim signoff/nonet.toml im3 ac --corner tt --samples 0 --out ../runs_schematic) || status=1; \
	(cd build/im3_linear/linear && $(SIGNOFF) sim signoff/nonet.toml im3 ac --corner tt --samples 0 --out ../runs_linear) || status=1; \
	exit $$status

# Search logic benches in Icarus, and the logic through the stock OpenROAD flow
logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

# Outside CI: the model's parameters at every corner, for the logic bench and the long records
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-params: pex
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model-params/$$corner || exit 1; \
		tclsh tools/model_params.tcl build/model-params/$$corner/spec/model/$$corner/model_params.txt tests/cases/model_$$corner.txt || exit 1; \
	done

# Outside CI: every code's response and the search over every channel, on the model
records:
	tclsh tools/model_records.tcl tests/cases build/records doc/records

# Outside CI: the datasheet from the tables of one clean-clone CI run
datasheet:
	@if [ -z "$(RUN)" ] || [ -z "$(RUN_NAME)" ]; then \
		echo "make datasheet needs RUN=CLONE (the clone that .ci/run ran in) and RUN_NAME=TEXT" >&2; exit 1; fi
	tclsh tools/datasheet.tcl $(RUN) "$(RUN_NAME)"

clean:
	rm -rf build spec
