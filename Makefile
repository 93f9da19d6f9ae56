# ---------------------------------------------------------------------------
# Makefile : characterisation, tests, bench figures and sign-off
# ---------------------------------------------------------------------------

TCLSH   ?= tclsh
SET     ?= default
VARIANT ?= plain

.PHONY: lib ci-lib corners test bench signoff samples clean

# every cell, corner and variant of the default set
lib:
	$(TCLSH) bin/bulic lib --set $(SET)

# the fixed CI sample
ci-lib:
	$(TCLSH) bin/bulic lib --set ci

corners:
	$(TCLSH) bin/bulic corners --set ci

test:
	$(TCLSH) tests/all.tcl

# points, ngspice CPU and transient seconds of every session at tt
bench:
	$(TCLSH) bin/bulic bench

signoff:
	signoff run signoff/bulic.toml -D variant=$(VARIANT)

# committed Liberty samples, compared with their rebuild by signoff
samples:
	mkdir -p samples/$(VARIANT)
	cp build/lib/$(VARIANT)/*/*.lib samples/$(VARIANT)/

clean:
	rm -rf build
