#------------------------------------------------------------------------------
# Makefile  tobdoublerail benches, tests and sign-off
#------------------------------------------------------------------------------
CONFIG  := signoff/tobdoublerail.toml
CORNER  ?= tt
ILOAD   ?= 10u

.PHONY: regulation bench test generated signoff clean

#---- main job
# The whole rail at the typical corner: VOUT, ripple and supply current.
regulation:
	signoff sim $(CONFIG) regulation --corner $(CORNER) --at iload=$(ILOAD)

# Any bench at one corner, for example make bench BENCH=startup CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

#---- tests
test:
	tclsh tests/all.tcl

#---- generated files
generated:
	tclsh meas/stress_include.tcl
	tclsh tests/cases/generate.tcl

#---- sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
