#------------------------------------------------------------------------------
# Makefile  tobdoublerail benches, tests and sign-off
#------------------------------------------------------------------------------
CONFIG  := signoff/tobdoublerail.toml
CORNER  ?= tt

.PHONY: regulation bench crossings test generated layout plots model-records datasheet \
        datasheet-records datasheet-plots gnuplot pause signoff clean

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

# Each block bench once at the crossings of the ranges, outside CI, and the
# whole rail at the slow crossings. The comparator and divider are simulated
# from their drawn layouts, as in the rail's sign-off.
crossings: layout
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
# doc/model_records.md with the date of the run, failures too, and draws
# the records for the datasheet.
model-records: layout gnuplot
	tclsh model/records.tcl
	tclsh doc/plots/datasheet.tcl records

#---- datasheet
# Records and plots of the datasheet, outside CI. The whole target took 23
# minutes on four cores, most of it in the start-up at slow_cold. Each record
# set has a folder of its own, because signoff sim empties its output folder
# first. signoff sim exits 1 when a figure misses a row at a load or supply
# that the row does not name (supply_current at 10 uA), so exit 1 is let
# through, and the plot script fails on any record or figure that a run did
# not leave.
DATASHEET := build/datasheet
SIM_CORES ?= 4
SIM        = signoff sim -j $(SIM_CORES) $(CONFIG)
CORNERS   := tt,slow_cold,fast_hot

datasheet: gnuplot plots datasheet-records model-records
	tclsh doc/plots/datasheet.tcl

datasheet-records: layout
	$(SIM) startup --out $(DATASHEET)/startup --corner $(CORNERS) --at iload=10u || [ $$? -eq 1 ]
	$(SIM) loadstep --out $(DATASHEET)/loadstep --corner tt || [ $$? -eq 1 ]
	$(SIM) regulation --out $(DATASHEET)/regulation --corner tt --samples 0 --at iload=10u || [ $$? -eq 1 ]
	$(SIM) regulation --out $(DATASHEET)/supply --corner tt --samples 0 --at iload=10u --at vdd=1.7,1.9 || [ $$? -eq 1 ]
	$(SIM) regulation --out $(DATASHEET)/temperature --corner tt --samples 0 --at iload=10u --at temp=-20,85 || [ $$? -eq 1 ]
	$(SIM) offset --out $(DATASHEET)/offset --corner $(CORNERS) --samples 30 || [ $$? -eq 1 ]
	$(SIM) model --out $(DATASHEET)/model --corner tt,slow_cold || [ $$? -eq 1 ]

# Redraws the plots from the records already in build/datasheet
datasheet-plots: gnuplot
	tclsh doc/plots/datasheet.tcl

# Debian's gnuplot without X, and the font that the plots name
gnuplot:
	dpkg -s gnuplot-nox fonts-dejavu-core >/dev/null 2>&1 || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox fonts-dejavu-core; }

#---- pause records
# Pause and decay records at each corner with and without load, outside
# CI, and the presets that the decay and restart decks take from them. The
# decay deck starts from the state of the pause records as EN falls, so
# those come first. Clock-running records are taken at tt only, because
# each costs as much as a regulation record.
PAUSE := build/pause

pause: layout
	$(SIM) pause --out $(PAUSE)/running --corner tt --samples 0 --at iload=0,10u --at clock=1
	$(SIM) pause --out $(PAUSE)/stopped --corner $(CORNERS) --samples 0 --at iload=0,10u --at clock=0
	tclsh meas/pause_state.tcl start benches/pause_start.inc $(PAUSE)/running $(PAUSE)/stopped
	$(SIM) decay --out $(PAUSE)/decay --corner $(CORNERS) --samples 0 --at iload=0,10u
	tclsh meas/pause_state.tcl restart benches/pause_state.inc $(PAUSE)/running $(PAUSE)/stopped $(PAUSE)/decay

#---- sign-off
signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
