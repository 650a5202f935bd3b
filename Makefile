# ==========================================================================
# Makefile               BONAS builds, tests and sign-off
# ==========================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function step settle supply startup loop noise trim model

.PHONY: all test unit build signoff work typical carray luts size predict clean

all: carray

# --------------------------------------------------------------------------
# Sources
# --------------------------------------------------------------------------
carray: cells/carray.spice

cells/carray.spice: cells/carray.tcl
	tclsh $< > $@

# The four corners' tables are built two at a time, one ngspice run each,
# so that a 2-core machine builds them in half the time.
luts:
	$(MAKE) -C design -j2 luts

size:
	$(MAKE) -C design -j2 size

predict:
	$(MAKE) -C design predict

# --------------------------------------------------------------------------
# Layout of the OTA: Magic draws it from the kit's generators
# --------------------------------------------------------------------------
.PHONY: layout layout-png

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null
	@test -s build/layout/ota.gds || { echo "make layout: no build/layout/ota.gds"; exit 1; }

layout-png: layout
	klayout -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r layout/png.py

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------
test: unit build signoff work

unit:
	tclsh tests/all.tcl tests/design tests/trim tests/measure tests/benches tests/tools

build: carray size layout

# Each configuration runs whole. Only a last line of SIGNOFF PASS is
# signed off, and SIGNOFF OPEN lists what stands in signoff/pending.
# GNU time records the whole loop as one process, for the records of the
# work target.
signoff: carray layout
	@mkdir -p build
	/usr/bin/time -f 'wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S' -o build/signoff.time \
	    sh -c 'set -e; for config in $(CONFIGS); do \
	        echo "== signoff run $$config"; \
	        signoff run $$config; \
	    done'

# Work of the whole sign-off, every configuration and every fault rerun, in
# ngspice iterations times circuit equations: a count that every machine
# reads alike (tools/work.tcl). The limit is 85 % of the count of commit
# 212c0a3, 25354318663, whose benches are those of a6bdc87: a6bdc87 took
# 14080 CPU-seconds on the slower machines, and 85 % of that is what 2
# such cores run in 100 minutes. The CPU seconds and wall time of each
# bench and of the whole run are printed beside it, with the machine's
# cores and processor, as records.
WORK_LIMIT = 21551170863

work:
	tclsh tools/work.tcl -limit $(WORK_LIMIT) build/signoff.time \
	    $(CONFIGS:signoff/%.toml=build/signoff/%)

# every bench of the whole filter at the typical corner, nominal devices
typical: carray layout
	@set -e; for bench in $(BENCHES); do \
	    signoff sim signoff/bonas.toml $$bench --corner tt --samples 0; \
	done

# each block's shortest bench once at the corner crossings, two runs at a time
.PHONY: crossings
crossings: carray layout
	signoff validate crossings/bonas.toml
	signoff validate crossings/ota.toml
	tclsh tools/crossings.tcl run crossings/runs.txt build/crossings
	tclsh tools/crossings.tcl table crossings/runs.txt build/crossings doc/crossings.rst

# --------------------------------------------------------------------------
# Datasheet plots from a sign-off run and the response record
# --------------------------------------------------------------------------
.PHONY: plots

RUN      ?= build/signoff/bonas
RESPONSE ?= doc/records/response.csv

# gnuplot is installed here when missing, as .ci/run installs its packages.
plots:
	@command -v gnuplot >/dev/null 2>&1 || { \
	    export DEBIAN_FRONTEND=noninteractive; \
	    apt-get install -y --no-install-recommends gnuplot-nox >/dev/null 2>&1 \
	        || { apt-get update >/dev/null && apt-get install -y --no-install-recommends gnuplot-nox >/dev/null; }; \
	} || true
	@command -v gnuplot >/dev/null 2>&1 || { echo "make plots: gnuplot is missing"; exit 1; }
	tclsh tools/plots.tcl -run $(RUN) -response $(RESPONSE) -name "$(RUN_NAME)"

# The datasheet's table of electrical characteristics from the same run.
# RUN_NAME names the run in the table's caption and the plots' titles.
.PHONY: characteristics
RUN_NAME ?= the sign-off run in $(RUN)

characteristics:
	tclsh tools/characteristics.tcl $(RUN)/spec/values.csv "$(RUN_NAME)" \
	    doc/characteristics.rst signoff/bonas.limits.toml signoff/bonas.toml

# --------------------------------------------------------------------------
# Transistor records outside CI, beside the model
# --------------------------------------------------------------------------
.PHONY: response thd mirrors

RECORD_CORNER      = tt
RECORD_FREQUENCIES = 5000,10000,20000,50000,100000,200000,400000
RECORD_OUT         = build/signoff/records
RECORD_TIME        = /usr/bin/time -f 'wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S' -o
RECORD_MODEL       = signoff sim signoff/bonas.toml model --corner $(RECORD_CORNER) --samples 0 -j 1
RECORD_RESPONSE    = signoff sim records/bonas.toml response --corner $(RECORD_CORNER) \
                     --samples 0 --at fin=$(RECORD_FREQUENCIES) -j 2
RECORD_THD         = signoff sim records/bonas.toml thd --corner $(RECORD_CORNER) --samples 0 -j 1

# Every run has its own --out folder, because signoff empties the folder
# first and a model run started by hand would otherwise clear this one.
response: carray layout
	signoff validate records/bonas.toml
	@mkdir -p $(RECORD_OUT)
	$(RECORD_TIME) $(RECORD_OUT)/response.time $(RECORD_RESPONSE) --out $(RECORD_OUT)/response
	$(RECORD_MODEL) --out $(RECORD_OUT)/response-model
	tclsh tools/records.tcl response $(RECORD_CORNER) $(RECORD_OUT)/response \
	    $(RECORD_OUT)/response-model doc/records/response.csv $(RECORD_FREQUENCIES)

# Bias mirrors at DC with the code held from the test condition, at the
# four corners
mirrors: carray layout
	signoff validate records/bonas.toml
	signoff sim records/bonas.toml mirrors --corner tt,ss_cold,ss_hot,ff_hot \
	    --samples 0 --out $(RECORD_OUT)/mirrors

thd: carray layout
	signoff validate records/bonas.toml
	@mkdir -p $(RECORD_OUT)
	$(RECORD_TIME) $(RECORD_OUT)/thd.time $(RECORD_THD) --out $(RECORD_OUT)/thd
	$(RECORD_MODEL) --out $(RECORD_OUT)/thd-model
	tclsh tools/records.tcl thd $(RECORD_CORNER) $(RECORD_OUT)/thd \
	    $(RECORD_OUT)/thd-model doc/records/thd.csv "$(RECORD_THD)"

clean:
	rm -rf build
