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

# the committed set files of signoff
corners:
	$(TCLSH) bin/bulic corners --set ci
	$(TCLSH) bin/bulic corners --set default

test:
	$(TCLSH) tests/all.tcl

# points, ngspice CPU and transient seconds of every session at tt, the
# CPU-minutes of the CI sample, and the wall time of .ci/run on two workers,
# each from an empty cache
bench:
	$(TCLSH) bin/bulic bench
	$(TCLSH) bin/bulic budget --set ci
	rm -rf build/ci-time-cache
	taskset -c 0,1 env CI=true BULIC_JOBS=2 BULIC_CACHE=build/ci-time-cache bash .ci/run
	rm -rf build/ci-time-cache

# every configuration of the set, each for every variant of its group, from
# set files written afresh
signoff:
	$(TCLSH) bin/bulic corners --set $(SET)
	@runs="$$($(TCLSH) bin/bulic configurations --set $(SET))" || exit 1; \
	printf '%s\n' "$$runs" | { \
	    status=0; \
	    while read -r configuration variant; do \
	        echo "signoff run $$configuration -D set=$(SET) -D variant=$$variant"; \
	        signoff run $$configuration -D set=$(SET) -D variant=$$variant </dev/null || status=1; \
	    done; \
	    exit $$status; \
	}

# committed Liberty samples, compared with their rebuild by signoff
samples:
	mkdir -p samples/$(VARIANT)
	cp build/lib/$(VARIANT)/*/*.lib samples/$(VARIANT)/

clean:
	rm -rf build
