# boxhold: build and check.
#   make check   what CI runs: the spectrum routine's tests, then signoff run on every configuration
#   make demo    the whole circuit at 20 MS/s at the typical corner, printing its figures
#   make test    the spectrum routine's tests alone
#   make cases   writes the spectrum tests' records again (tests/cases/make_cases.tcl)
#   make probes  writes the stress bench's probe list again from the netlists (tools/stress_probes.tcl)
#   make build   everything generated from source (the probes), before the checks
#   make power-up-slow  the whole circuit from a 100 us supply ramp at tt (recorded, not a sign-off row)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: check test demo cases pending probes build power-up-slow

check: build test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending (open items, still run and printed above)"; cat signoff/pending; \
	exit $$status

test:
	tclsh tests/run.tcl

demo:
	$(SIGNOFF) sim signoff/boxhold.toml track_hold --corner tt
	$(SIGNOFF) sim signoff/boxhold.toml sfdr_20m --corner tt

build: probes

probes:
	tclsh tools/stress_probes.tcl

cases:
	tclsh tests/cases/make_cases.tcl

pending:
	@cat signoff/pending

power-up-slow:
	$(SIGNOFF) sim signoff/boxhold.toml power_up_slow --corner tt --out build/power_up_slow
