BUILD ?= build
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export TILCO_BUILD := $(abspath $(BUILD))

SOURCES := $(wildcard tilco/*.tcl params/*.tcl)
CELLS := $(shell tclsh scripts/cells.tcl | cut -d' ' -f1)
SYMMETRIC := $(shell tclsh scripts/cells.tcl axis crossover | awk '$$2 ~ /^[xy]=/ {print $$1 ":" $$2 ($$3 == "-" ? "" : ",crossover=" $$3)}')
RINGED := $(shell tclsh scripts/cells.tcl ring | awk '$$2 == "ptap" || $$2 == "ptap_open" || $$2 == "nwell" {print $$1 ":" $$2}')
VARACTORS := $(filter tilco_varactor_%,$(CELLS))
SPIRALS := $(filter tilco_spiral_%,$(CELLS))

DESIGN := $(wildcard design/*.tcl) params/modesw.tcl model/link.tcl model/inductance.tcl model/annotate.tcl

.PHONY: all layout netlists design test symmetry guardring tapcontact loops signoff split levers parasitics trade clean

all: layout netlists design

design: $(BUILD)/design/tank.tcl

$(BUILD)/design/tank.tcl: $(DESIGN) tilco/modesw.tcl
	mkdir -p $(BUILD)/design
	tclsh design/resonance.tcl $(BUILD)/design >$(BUILD)/design/resonance.out 2>&1 || { cat $(BUILD)/design/resonance.out; exit 1; }

layout: $(BUILD)/layout.done

$(BUILD)/layout.done: $(SOURCES) scripts/layout.tcl
	tclsh scripts/cells.tcl >/dev/null
	mkdir -p $(BUILD)/home
	HOME=$(abspath $(BUILD))/home $(MAGIC) scripts/layout.tcl </dev/null >$(BUILD)/layout.out 2>&1 || (tail -20 $(BUILD)/layout.out; exit 1)
	@! grep -E '^tilco: .* failed' $(BUILD)/layout.out
	@for cell in $(CELLS); do test -s $(BUILD)/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done
	touch $@

netlists: $(BUILD)/netlists.done

$(BUILD)/netlists.done: $(SOURCES) $(wildcard xschem/*) scripts/netlist.tcl
	tclsh scripts/netlist.tcl
	touch $@

symmetry: layout
	@test -n "$(SYMMETRIC)" || { echo "symmetry: no cell names an axis"; exit 1; }
	@status=0; for entry in $(SYMMETRIC); do \
		cell=$${entry%%:*}; axis=$${entry#*:}; \
		$(PYTHON_EXE) checks/symmetry.py $(BUILD)/gds/$$cell.gds $$cell $$axis || status=1; \
	done; exit $$status

guardring: layout
	@test -n "$(RINGED)" || { echo "guardring: no cell names a ring"; exit 1; }
	@status=0; for entry in $(RINGED); do \
		cell=$${entry%%:*}; kind=$${entry#*:}; \
		$(PYTHON_EXE) checks/guardring.py $(BUILD)/gds/$$cell.gds $$cell $$kind || status=1; \
	done; exit $$status

# Magic's full rules flag the gate of every cap_var_lvt under licon.16, so
# the kit's rule is also checked on the GDS of the varactor cells
tapcontact: layout
	@test -n "$(VARACTORS)" || { echo "tapcontact: no varactor cell"; exit 1; }
	@status=0; for cell in $(VARACTORS); do \
		$(PYTHON_EXE) checks/tapcontact.py $(BUILD)/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# every closed loop in the field of each spiral, and in a trial placement
# of the primitives that sit in the vco spiral's hollow
loops: layout
	@test -n "$(SPIRALS)" || { echo "loops: no spiral cell"; exit 1; }
	@mkdir -p $(BUILD)/loops
	@status=0; for cell in $(SPIRALS); do \
		set=$${cell#tilco_spiral_}; \
		tclsh scripts/loops.tcl $$set >$(BUILD)/loops/$$set.targets || exit 1; \
		$(PYTHON_EXE) checks/loops.py $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/loops/$$set.targets || status=1; \
	done; \
	$(PYTHON_EXE) scripts/hollow.py $(BUILD)/gds $(BUILD)/loops/tilco_hollow_vco.gds || exit 1; \
	$(PYTHON_EXE) checks/loops.py $(BUILD)/loops/tilco_hollow_vco.gds tilco_hollow_vco $(BUILD)/loops/vco.targets || status=1; \
	exit $$status

test: all symmetry guardring tapcontact loops
	bash tests/run.sh

signoff: all
	signoff run signoff/prims.toml

split: layout
	@for corner in tt ss; do \
		echo "tilco_modesw_sz $$corner"; \
		tclsh benches/split.tcl tilco_modesw_sz $$corner || exit 1; \
	done
	@echo "tilco_mimbank_vco tt"
	@tclsh benches/split.tcl tilco_mimbank_vco tt

levers:
	tclsh benches/levers.tcl $(BUILD)/levers

# the parasitic table is recorded from a whole library sign-off run of the
# sources as they are
parasitics: layout netlists
	signoff run signoff/prims.toml
	tclsh design/record.tcl $(BUILD)/signoff/prims design/parasitics.tcl

trade: design
	tclsh design/trade.tcl $(BUILD)/trade

clean:
	rm -rf $(BUILD)
