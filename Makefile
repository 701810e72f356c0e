# arrtune build

TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables size netlist model layout rc noise stress test signoff check clean

all: layout rc noise

tables: build/tables/.done
build/tables/.done: lib/arrtune/gmid.tcl
	bin/arrtune tables
	touch $@

size: build/size/dsm.tcl
build/size/dsm.tcl: build/tables/.done lib/arrtune/size.tcl lib/arrtune/frontend.tcl lib/arrtune/comparator.tcl
	bin/arrtune size

netlist: build/netlist/.done
build/netlist/.done: build/size/dsm.tcl lib/arrtune/netlist.tcl $(wildcard templates/*.spice.in benches/*.sp.in)
	bin/arrtune netlist
	touch $@

model: build/size/dsm.tcl
	bin/arrtune model slowest

CELLS = dsm_ota1 dsm_comparator dsm_frontend

layout: $(CELLS:%=build/layout/%.gds)
# Magic exits 0 after a script error, so the build removes the old stream and
# fails when no new one was written.
build/layout/%.gds: build/netlist/.done layout/%.tcl layout/lib.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	test -s $@
build/layout/dsm_frontend.gds: build/layout/dsm_ota1.gds

# RC netlists: Magic's two extractions of each layout, joined and reduced by
# bin/arrtune rc. Magic exits 0 after a script error, so the build checks the
# script's last line and removes the old netlists first.
rc: $(CELLS:%=build/rc/%.spice)
.SECONDARY: $(CELLS:%=build/rc/%/full.spice)
build/rc/%/full.spice: build/layout/%.gds layout/extract_rc.tcl
	mkdir -p build/rc/$*
	rm -f $@ build/rc/$*/cap.spice
	cd build/rc/$* && CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract_rc.tcl </dev/null >extract.log 2>&1
	grep -q '^extract_rc: wrote' build/rc/$*/extract.log || { tail -n 20 build/rc/$*/extract.log; exit 1; }
	test -s $@ && test -s build/rc/$*/cap.spice
build/rc/%.spice: build/rc/%/full.spice lib/arrtune/rc.tcl build/netlist/.done
	bin/arrtune rc $*

# Noise amplitudes of the first integrator for the modulator bench, one file a corner
noise: build/noise/tt.tcl
build/noise/tt.tcl: build/rc/dsm_frontend.spice benches/noise.sp lib/arrtune/noise.tcl signoff/dsm.limits.toml
	bin/arrtune noise

# Device voltages of the first integrator in its settling bench, nine points
stress: build/rc/dsm_frontend.spice
	bin/arrtune stress build/rc/dsm_frontend.spice

test: all
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dsm.toml

check: all
	for cell in $(CELLS); do $(PYTHON_EXE) rules/guard_ring.py build/layout/$$cell.gds --top $$cell --netlist build/netlist/$$cell.spice || exit 1; done
	bin/arrtune stress build/rc/dsm_frontend.spice
	signoff run signoff/dsm.toml
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
