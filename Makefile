# arrtune build

TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables size netlist layout test signoff check clean

all: layout

tables: build/tables/.done
build/tables/.done: lib/arrtune/gmid.tcl
	bin/arrtune tables
	touch $@

size: build/size/dsm.tcl
build/size/dsm.tcl: build/tables/.done lib/arrtune/size.tcl
	bin/arrtune size

netlist: build/netlist/.done
build/netlist/.done: build/size/dsm.tcl lib/arrtune/netlist.tcl $(wildcard templates/*.spice.in)
	bin/arrtune netlist
	touch $@

layout: build/layout/dsm_ota1.gds
build/layout/dsm_ota1.gds: build/netlist/.done $(wildcard layout/*.tcl)
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dsm_ota1.tcl </dev/null

test: all
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dsm.toml

check: all
	signoff run signoff/dsm.toml
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
