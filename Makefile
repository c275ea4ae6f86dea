# Build, tests and sign-off of the switched-capacitor filter

PYTHON ?= python3
CORNER ?= tt
BENCH ?= filter_tones
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# one ngspice run a core
JOBS ?= $(shell nproc)

RTL_SOURCES := rtl/calib.sv rtl/calib_cosim.sv
RTL4_SOURCES := rtl/calib.sv rtl/calib4.sv rtl/calib_cosim4.sv

.PHONY: all setup rtl layout layout-png rules test bench demo demo-intro check signoff gbw trip ramp logic flow \
	reference modes cascade run-table clean

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: rtl layout

# Python packages the scripts import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# logic for the co-simulation, of the filter and of the four-op-amp cascade
rtl: build/rtl/calib_cosim.vvp build/rtl/calib_cosim4.vvp

build/rtl/calib_cosim.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s calib_cosim $(RTL_SOURCES)

build/rtl/calib_cosim4.vvp: $(RTL4_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s calib_cosim4 $(RTL4_SOURCES)

# drawn op-amp; the script stops on any message of the kit's check procedures
# the filter benches simulate its extraction with the parallel fingers merged (run time)
OPAMP_PORTS := inp inn out ibias itrim t0 t1 t2 t3 t4 t5 vdd vss

layout: build/gds/opamp.gds build/extracted/opamp_merged.spice

build/gds/opamp.gds: layout/opamp.tcl layout/extblock.py
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/opamp.tcl < /dev/null > build/gds/magic.log 2>&1 \
		|| { tail -20 build/gds/magic.log; exit 1; }
	test -s $@ || { tail -20 build/gds/magic.log; echo "error: magic wrote no $@"; exit 1; }
	$(PYTHON) layout/extblock.py $@

build/extracted/opamp_merged.spice: build/gds/opamp.gds layout/extract.tcl layout/merge_fingers.py
	mkdir -p build/extracted
	rm -f build/extracted/*.ext $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extracted/magic.log 2>&1 \
		|| { tail -20 build/extracted/magic.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/opamp_magic.spice $@ --subckt opamp --ports "$(OPAMP_PORTS)"

# our own measurement of LU.b and the wide-line spacing rules on the drawn op-amp, beside the kit's deck
rules: layout
	$(PYTHON) layout/rules.py build/gds/opamp.gds

# datasheet picture of the drawn op-amp
layout-png: layout
	$(PYTHON) layout/plot.py build/gds/opamp.gds --out doc/opamp_layout.png

# unit tests of the scripts
test: setup layout
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench: rtl layout
	signoff sim signoff/filter.toml $(BENCH) --corner $(CORNER)

# whole filter at the typical corner, its judged figures as a table at the end
# ngspice prints nothing while the transient runs, so the elapsed time is shown every minute
demo: demo-intro setup rtl layout
	@mkdir -p build; start=$$(date +%s); \
	signoff sim signoff/filter.toml filter_tones --corner tt --samples 0 --out build/demo > build/demo.log 2>&1 & \
	pid=$$!; \
	while kill -0 $$pid 2>/dev/null; do \
		sleep 5; elapsed=$$(( $$(date +%s) - start )); \
		if [ $$(( elapsed % 60 )) -lt 5 ] && kill -0 $$pid 2>/dev/null; then \
			echo "  simulating, $$(( elapsed / 60 )) min so far"; fi; \
	done; \
	wait $$pid; status=$$?; cat build/demo.log; \
	elapsed=$$(( $$(date +%s) - start )); \
	echo "the simulation took $$(( elapsed / 60 )) min $$(( elapsed % 60 )) s"; \
	exit $$status
	@echo
	@echo "filter_tones at tt (transistors, op-amps from their merged extraction):"
	@awk -F, 'NR > 1 {printf "  %-14s %10s %s\n", $$1, $$3, $$4}' build/demo/spec/values.csv

demo-intro:
	@echo "make demo draws and extracts the op-amp (about a minute), then simulates the whole filter"
	@echo "at tt (1.2 V, 27 C) from power-up, through the start-up calibration, to 38 us with seven"
	@echo "input tones, the logic co-simulated in Icarus. The transient takes about 12 minutes on one"
	@echo "core, and the elapsed time is printed once a minute while it runs."

# every configuration, whole
signoff: setup rtl layout
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; echo
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

check: test rules signoff

# op-amp gm1, GB and slew rate against the sizing script's evaluation of the drawn op-amp at each
# corner (review finding 4); on the schematic, since the bench reads gm1 by the schematic's device names
GBW_CORNERS := tt slow fast

gbw: setup
	mkdir -p build/sizing
	@status=0; for corner in $(GBW_CORNERS); do \
		$(PYTHON) sizing/opamp_sizing.py tests/cases/opamp_$$corner.toml \
			--out build/sizing/opamp_$$corner.json > build/sizing/opamp_$$corner.txt || exit 1; \
		signoff sim signoff/filter.toml opamp_gbw --corner $$corner --schematic \
			--out build/sizing/gbw_$$corner || exit 1; \
		$(PYTHON) sizing/compare_gbw.py build/sizing/opamp_$$corner.json \
			build/sizing/gbw_$$corner/spec/opamp_gbw/$$corner/run.log --corner $$corner || status=1; \
	done; exit $$status

# one calibration decision against a forced residual at each corner (review finding 2)
trip: setup
	for corner in tt slow fast; do \
		signoff sim signoff/filter.toml calib_trip --corner $$corner || exit 1; \
	done

# whole filter calibrating during a 100 us supply ramp with en high, slow corner
ramp: setup rtl
	signoff sim signoff/filter.toml filter_ramp --corner slow

# Icarus benches of the calibration logic, and its stock flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# The reference runs of the whole filter with the logic at reltol 1e-4 over the long records, which
# the settings and records of the benches in CI are held against (README, Cost of proof). Hours of
# core time, outside CI.
REFERENCE_BENCHES := tones_ref model_tones_ref enable_ref psrr_ref sfdr_ref sfdr_core_ref bw10_ref bw01_ref
REFERENCE_CORNERS := tt slow fast
REFERENCE_OUT ?= build/reference
REFERENCE_LOGS := $(foreach b,$(REFERENCE_BENCHES),$(foreach c,$(REFERENCE_CORNERS),$(REFERENCE_OUT)/$(b).$(c).log))

reference: $(REFERENCE_LOGS)
	@grep -H " = \|error" $(REFERENCE_LOGS) || true

$(REFERENCE_OUT)/%.log: | setup layout rtl
	@mkdir -p $(REFERENCE_OUT)
	signoff sim reference/filter.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
		--out $(REFERENCE_OUT)/$(basename $*)/$(subst .,,$(suffix $*)) > $@ 2>&1 \
		|| echo "error: signoff sim exited $$?" >> $@

# the corner modes' tone benches at slow and fast, which CI runs at tt alone (README, Corner modes)
MODE_BENCHES := filter_bw10 filter_bw01
MODE_CORNERS := slow fast
MODES_OUT ?= build/modes
MODE_LOGS := $(foreach b,$(MODE_BENCHES),$(foreach c,$(MODE_CORNERS),$(MODES_OUT)/$(b).$(c).log))

modes: $(MODE_LOGS)
	@grep -H "^row \|error" $(MODE_LOGS) || true

$(MODES_OUT)/%.log: | setup layout
	@mkdir -p $(MODES_OUT)
	signoff sim modes/filter.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
		--out $(MODES_OUT)/$(basename $*)/$(subst .,,$(suffix $*)) > $@ 2>&1 \
		|| echo "error: signoff sim exited $$?" >> $@

# filter4's SFDR on the transistors, its model against the transistors and its calibration at slow
# and fast, which CI leaves out of its budget (README, Fourth-order cascade); the model's goal pairs
# the corners, so the whole configuration runs in one signoff run
CASCADE_OUT ?= build/cascade

cascade: setup layout rtl
	@rm -rf $(CASCADE_OUT) && mkdir -p build
	signoff run cascade/filter4.toml -j $(JOBS) --out $(CASCADE_OUT) > $(CASCADE_OUT).log 2>&1 \
		|| echo "error: signoff run exited $$?" >> $(CASCADE_OUT).log
	@tail -40 $(CASCADE_OUT).log

# the README's run table from a CI run's folders and its /usr/bin/time -v report
# (make run-table CI_BUILD=../clone/build CI_TIME=time.txt CI_LABEL="the .ci/run of ...")
run-table:
	$(PYTHON) doc/runtable.py $(CI_BUILD) --time $(CI_TIME) --label "$(CI_LABEL)" --readme README.md

clean:
	rm -rf build spec
include crossings/crossings.mk
