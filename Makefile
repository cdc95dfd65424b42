SPEC ?= specs/spike.tcl
NAME ?= pfga_spike
FESGATE = tclsh bin/fesgate
PYTHON ?= $(or $(PYTHON_EXE),python3)
VIEWS = pfga_core.sch pfga_core.sym $(NAME).sch $(NAME).sym pfga_core.spice $(NAME).spice

.PHONY: all views layout model check-ring check-junction size update update-views update-model signoff datasheet check-datasheet update-datasheet unit test bench clean

all: signoff

views:
	$(FESGATE) views $(SPEC)

# The three long parts print their wall time, which CI shows against its budget
TIMED = echo '$(1)'; start=$$(date +%s); status=0; $(1) || status=$$?; echo "make: $(2) took $$(( $$(date +%s) - start )) s"; exit $$status

size:
	@$(call TIMED,$(FESGATE) size $(SPEC),fesgate size)

layout:
	$(FESGATE) layout $(SPEC)

# The model is fitted on the extracted netlist of the layout
model: layout
	$(FESGATE) model $(SPEC)

check-ring: layout
	$(PYTHON) checks/guard_ring.py build/$(NAME)/$(NAME).gds

check-junction: layout
	$(FESGATE) junction $(SPEC)

# The generators write under build/ only; this copies their output over the committed files
update: size
	mkdir -p designs/$(NAME)
	cp build/$(NAME)/size/sizing.tcl build/$(NAME)/size/sizing.md designs/$(NAME)/
	$(MAKE) update-views SPEC=$(SPEC) NAME=$(NAME)

# The views of the committed sizing.tcl over the committed ones, as after an edit of sizing.tcl by
# hand. A design at schematic level is simulated on its committed netlists, so a planted fault in
# its sizing.tcl reaches the benches this way.
update-views:
	$(FESGATE) views $(SPEC)
	cp $(addprefix build/$(NAME)/views/,$(VIEWS)) designs/$(NAME)/
	mkdir -p designs/$(NAME)/benches
	cp build/$(NAME)/views/benches/*.sp designs/$(NAME)/benches/

update-model: model
	cp build/$(NAME)/model/$(NAME).va build/$(NAME)/model/$(NAME)_model.inc designs/$(NAME)/

# A design at schematic level (layout 0 in its spec) has no layout yet, and so no model, ring or
# measured junction: `fesgate views` writes the junction's include from sizing.tcl
LAYOUT := $(shell awk '$$1 == "layout" {print $$2}' $(SPEC))
DRAWN = $(if $(filter 1,$(LAYOUT)),layout model check-ring check-junction)

# The rebuilt check holds the committed sizing to a fresh one, so the run needs the sizing first
signoff: size views $(DRAWN)
	@$(call TIMED,signoff run signoff/$(NAME).toml,signoff run)

# The datasheet is made from the last signoff run, so these follow `make signoff`
datasheet:
	$(FESGATE) datasheet $(SPEC)

check-datasheet: datasheet
	tclsh checks/datasheet.tcl designs/$(NAME) build/$(NAME)/datasheet

update-datasheet: datasheet
	rm -rf designs/$(NAME)/plots
	mkdir -p designs/$(NAME)/plots
	cp build/$(NAME)/datasheet/datasheet.md designs/$(NAME)/
	cp build/$(NAME)/datasheet/plots/*.svg designs/$(NAME)/plots/

unit:
	@$(call TIMED,tclsh tests/all.tcl,the unit tests)

# Both designs: the spike amplifier laid out, and the LFP amplifier at schematic level
test: unit signoff
	$(MAKE) check-datasheet
	$(MAKE) signoff SPEC=specs/lfp.tcl NAME=pfga_lfp

clean:
	rm -rf build

bench:
	tclsh tests/benchmark.tcl
