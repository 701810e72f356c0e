# arrtune build

TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables size netlist model layout test signoff check clean

all: layout

tables: build/tables/.done
build/tables/.done: lib/arrtune/gmid.tcl
	bin/arrtune tables
	touch $@

size: build/size/dsm.tcl
build/size/dsm.tcl: build/tables/.done lib/arrtune/size.tcl lib/arrtune/comparator.tcl
	bin/arrtune size

netlist: build/netlist/.done
build/netlist/.done: build/size/dsm.tcl lib/arrtune/netlist.tcl $(wildcard templates/*.spice.in benches/*.sp.in)
	bin/arrtune netlist
	touch $@

model: build/size/dsm.tcl
	bin/arrtune model slowest

layout: build/layout/dsm_ota1.gds
build/layout/dsm_ota1.gds: build/netlist/.done $(wildcard layout/*.tcl)
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dsm_ota1.tcl </dev/null

test: all
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dsm.toml

check: all
	$(PYTHON_EXE) rules/guard_ring.py build/layout/dsm_ota1.gds --top dsm_ota1
	signoff run signoff/dsm.toml
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
