SPEC ?= specs/spike.tcl
NAME ?= pfga_spike
FESGATE = tclsh bin/fesgate

.PHONY: all views layout signoff unit test clean

all: signoff

views:
	$(FESGATE) views $(SPEC)

layout:
	$(FESGATE) layout $(SPEC)

signoff: views layout
	signoff run signoff/$(NAME).toml

unit:
	tclsh tests/all.tcl

test: unit signoff

clean:
	rm -rf build
