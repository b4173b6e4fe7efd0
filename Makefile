#------------------------------------------------------------------------------
# Makefile  tobdoublerail benches, tests and sign-off
#------------------------------------------------------------------------------
CONFIG  := signoff/tobdoublerail.toml
CORNER  ?= tt

.PHONY: regulation bench crossings test generated layout plots model-records signoff clean

#---- main job
# The whole rail at one corner, nominal devices, with and without load:
# VOUT, ripple and supply current, each judged by its own row. Every target
# that simulates the rail draws the comparator and divider first, because the
# sign-off configuration simulates their extracted layouts.
regulation: layout
	signoff sim $(CONFIG) regulation --corner $(CORNER) --samples 0

# Any bench at one corner, for example make bench BENCH=startup CORNER=slow_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block bench once at the crossings of the ranges, outside CI. The
# crossings simulate every block as a schematic, so nothing is drawn first.
crossings:
	signoff run signoff/crossings/crossings.toml

#---- tests
test:
	tclsh tests/all.tcl
	mkdir -p build/model
	iverilog -g2012 -o build/model/selfcheck.vvp model/tobdoublerail.sv model/tb/selfcheck.sv
	vvp -n build/model/selfcheck.vvp

#---- generated files
generated:
	tclsh meas/stress_include.tcl
	tclsh tests/cases/generate.tcl

#---- layout
# Each script in layout/ draws one cell and writes build/layout/CELL.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null

#---- plots
# Pictures of each drawn cell for the datasheet
PYTHON_EXE ?= python3

plots: layout
	for gds in $(LAYOUTS); do \
	    $(PYTHON_EXE) doc/plots/layout.py $$gds doc/plots/$$(basename $$gds .gds)_layout.png; \
	done

#---- model
# Long load-step and burst records of the real-number model at each corner,
# with the parameters of its block benches there. Writes the table
# doc/model_records.md with the date of the run, failures too.
model-records: layout
	tclsh model/records.tcl

#---- sign-off
signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
