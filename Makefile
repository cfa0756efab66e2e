CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out signoff/boxhold.toml,$(CONFIGS))
SIGNOFF ?= signoff

.PHONY: check test demo cases pending probes build crossings layout layout-png cm-sweep power-up-slow slow-ramp supply-dip ctl-sim ctl-flow plots datasheet model

# the drawn blocks' configurations run beside the whole macro's on two cores each, their output after it
check: build test
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  $(SIGNOFF) run -j 2 $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/boxhold.toml"; \
	$(SIGNOFF) run signoff/boxhold.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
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
CROSS_BENCHES := switches loop startup clocks noise stress track_hold por
CROSS_JOBS ?= 4

# each block's shortest bench at the corners that the ranges allow and the five leave out, four at a time
crossings:
	@mkdir -p build/crossings; \
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P $(CROSS_JOBS) -L 1 sh -c '$(SIGNOFF) sim sweeps/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1 || echo "$$0 $$1: signoff sim failed"'; \
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  grep -E "^row|rror" build/crossings/$$bench.$$corner.txt || { echo "$$bench $$corner: no row"; status=1; }; \
	done; done; exit $$status

# SFDR at 20 MS/s against the input common mode, over the driver's allowed +-50 mV
cm-sweep: build
	@mkdir -p build/cm_sweep
	$(SIGNOFF) sim signoff/boxhold.toml sfdr_20m --corner tt --at cmoff=-0.05,-0.025,0,0.025,0.05 > build/cm_sweep/sfdr_20m.txt 2>&1
	@grep -E "^sfdr_20m" build/cm_sweep/sfdr_20m.txt | sed -E 's/^sfdr_20m tt (cmoff=[-0-9.e]+):.*(sfdr_db=[0-9.]+).*/\1 \2/'

# the whole circuit from a 100 us supply ramp at tt, a recorded run rather than a row
power-up-slow:
	$(SIGNOFF) sim signoff/boxhold.toml power_up_slow --corner tt --out build/power_up_slow

# the power-on hold on the 100 us ramp at the five corners, on the reduced deck, side by side
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
slow-ramp: build
	@mkdir -p build/slow_ramp; \
	for corner in $(CORNERS); do echo $$corner; done | \
	xargs -P 5 -L 1 sh -c '$(SIGNOFF) sim signoff/boxhold.toml slow_ramp --corner $$0 --out build/slow_ramp/$$0 > build/slow_ramp/$$0.txt 2>&1 || echo "slow_ramp $$0: signoff sim failed"'; \
	status=0; for corner in $(CORNERS); do \
	  grep -E "^slow_ramp" build/slow_ramp/$$corner.txt | grep -oE "(fwd_v|max_v|pon_v)=[^,]*" | tr '\n' ' ' | sed "s/^/$$corner: /"; echo; \
	  grep -qE "fwd_v=" build/slow_ramp/$$corner.txt || status=1; \
	done; exit $$status

# a 1 us supply dip to 1.5 V at 20 MS/s, the whole circuit at tt, a recorded run rather than a row
supply-dip: build
	$(SIGNOFF) sim signoff/boxhold.toml supply_dip --corner tt --out build/supply_dip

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
