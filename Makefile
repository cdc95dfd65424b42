SPEC ?= specs/spike.tcl
NAME ?= pfga_spike
FESGATE = tclsh bin/fesgate

.PHONY: all views layout size signoff unit test bench clean

all: signoff

views:
	$(FESGATE) views $(SPEC)

size:
	$(FESGATE) size $(SPEC)

layout:
	$(FESGATE) layout $(SPEC)

signoff: views layout
	signoff run signoff/$(NAME).toml

unit:
	tclsh tests/all.tcl

test: unit size signoff

clean:
	rm -rf build

bench:
	tclsh tests/benchmark.tcl
