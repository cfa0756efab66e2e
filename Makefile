CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: check test demo cases pending probes build crossings layout layout-png cm-sweep power-up-slow ctl-sim ctl-flow plots datasheet model

check: build test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending (open items, still run and printed above)"; cat signoff/pending; \
	exit $$status

test:
	tclsh tests/run.tcl

# the two benches side by side, each in its own folder
demo: build
	@mkdir -p build/demo; status=0; \
	$(SIGNOFF) sim signoff/boxhold.toml track_hold --corner tt --out build/demo/track_hold > build/demo/track_hold.txt 2>&1 & hold=$$!; \
	$(SIGNOFF) sim signoff/boxhold.toml sfdr_20m --corner tt --out build/demo/sfdr_20m > build/demo/sfdr_20m.txt 2>&1 & sfdr=$$!; \
	wait $$hold || status=1; wait $$sfdr || status=1; \
	cat build/demo/track_hold.txt build/demo/sfdr_20m.txt; exit $$status

build: probes layout

probes:
	tclsh tools/stress_probes.tcl -drawn

layout: build/layout/sampler.gds

layout-png: layout
	klayout -zz -r layout/png.py

build/layout/sampler.gds: layout/sampler.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl </dev/null

cases:
	tclsh tests/cases/make_cases.tcl

# the model's parameters from block benches at tt, then the model on the 64- and 4096-sample records
model: build
	$(SIGNOFF) sim signoff/boxhold.toml model --corner tt

pending:
	@cat signoff/pending

CROSSINGS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high
CROSS_BENCHES := switches loop startup clocks noise stress track_hold

# each block's shortest bench at the corners that the ranges allow and the five leave out
crossings:
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	  grep -E "^row|error|rror" build/crossings/$$bench.$$corner.txt || { echo "$$bench $$corner: no row"; status=1; }; \
	done; done; exit $$status

# SFDR at 20 MS/s against the input common mode, over the driver's allowed +-50 mV
cm-sweep: build
	@mkdir -p build/cm_sweep
	$(SIGNOFF) sim signoff/boxhold.toml sfdr_20m --corner tt --at cmoff=-0.05,-0.025,0,0.025,0.05 > build/cm_sweep/sfdr_20m.txt 2>&1
	@grep -E "^sfdr_20m" build/cm_sweep/sfdr_20m.txt | sed -E 's/^sfdr_20m tt (cmoff=[-0-9.e]+):.*(sfdr_db=[0-9.]+).*/\1 \2/'

# the whole circuit from a 100 us supply ramp at tt, a recorded run rather than a row
power-up-slow:
	$(SIGNOFF) sim signoff/boxhold.toml power_up_slow --corner tt --out build/power_up_slow

# the controller's bench and reset test with the model, and its flow with OpenSTA at the slow and fast corners
ctl-sim:
	tclsh tools/ctl_sim.tcl build/ctl_sim

ctl-flow:
	tclsh flow/run.tcl build/ctl_flow

# the datasheet's curves from the last whole sign-off run and the common-mode sweep
plots:
	tclsh tools/plots.tcl build/signoff/boxhold build/cm_sweep/sfdr_20m.txt doc

# the datasheet's characteristics and the README's results from a whole sign-off run, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN='run N on commit C'"; exit 1; }
	tclsh tools/datasheet_tables.tcl characteristics build/signoff/boxhold/spec/values.csv "$(RUN)" doc/datasheet.md
	tclsh tools/datasheet_tables.tcl results build/signoff/boxhold/spec/values.csv "$(RUN)" README.md
