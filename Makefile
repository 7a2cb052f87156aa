IVERILOG ?= iverilog
PYTHON_EXE ?= python3
BUILD    := build
RTL      := rtl/los_cal.sv rtl/los_cal_cosim.sv

.PHONY: all rtl-test clean

all: $(BUILD)/los_cal.vvp $(BUILD)/los_cal_sweep.vvp $(BUILD)/los_thrhold.vvp

# Icarus image loaded by ngspice's d_cosim (benches/include/los_logic.sp). ngspice's ivlng
# loads its own libvvp (Icarus 13 here): compile with the iverilog of the same version.
$(BUILD)/los_cal.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s los_cal_cosim -o $@ $(RTL)

# The logic inside the bench sweeper of the offset, cal and calsig decks (benches/include/force.sp).
$(BUILD)/los_cal_sweep.vvp: rtl/los_cal.sv benches/rtl/los_cal_sweep_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s los_cal_sweep_cosim -o $@ $^

# The logic with the held-amplitude search of the thrhold deck (thr-check).
$(BUILD)/los_thrhold.vvp: rtl/los_cal.sv benches/rtl/los_thrhold_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s los_thrhold_cosim -o $@ $^

$(BUILD):
	mkdir -p $@

# Drawn rectifier core (klayout.db on the kit's PCells), its own rule check and its picture.
.PHONY: layout rules picture
layout: $(BUILD)/gds/los_rect.gds

$(BUILD)/gds/los_rect.gds: layout/los_rect.py
	$(PYTHON_EXE) layout/los_rect.py $@

# The drawn core as the whole-circuit benches simulate it: Magic's C-only extraction (through
# the sign-off tool's extractor, the netlist it characterises), its MOS fingers merged and each
# well not on VDD added as its junction capacitance, which that extraction leaves out.
.PHONY: pex
pex: $(BUILD)/pex/los_rect.spice

$(BUILD)/pex/los_rect.spice: $(BUILD)/gds/los_rect.gds layout/pex_reduce.py layout/extract.toml cells/los_rect.spice
	signoff extract layout/extract.toml los_rect
	mkdir -p $(dir $@)
	python3 layout/pex_reduce.py $(BUILD)/extracted/los_rect.spice $(BUILD)/gds/los_rect.gds $@

rules: layout
	python3 layout/check_rules.py $(BUILD)/gds/los_rect.gds los_rect

picture: doc/los_rect_layout.png

doc/los_rect_layout.png: layout/plot.py $(BUILD)/gds/los_rect.gds
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/los_rect.gds $@

# los_cal through the kit's stock OpenROAD flow; results in build/flow.
.PHONY: flow
flow:
	$(PYTHON_EXE) flow/run.py

# Self-checking Icarus bench of the calibration logic.
rtl-test:
	sh tests/rtl/run.sh

clean:
	rm -rf $(BUILD)

# tests: the project's own (bench scripts, RTL), then the sign-off, whole.
# The sign-off's last line is its verdict; only SIGNOFF PASS is signed off.
.PHONY: test unit signoff
test: all unit rtl-test rules signoff
	@echo "---- signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

unit:
	python3 -m pytest -q tests

# rect.toml beside los.toml: its runs and faults use a few cores for a few minutes, while
# los.toml keeps all of them busy; rect's output follows los's
signoff: all layout pex | $(BUILD)
	signoff run signoff/rect.toml > $(BUILD)/signoff_rect.log 2>&1 & rect=$$!; \
	signoff run signoff/los.toml; los=$$?; wait $$rect; st=$$?; \
	echo "---- signoff run signoff/rect.toml"; cat $(BUILD)/signoff_rect.log; \
	test $$los -eq 0 && test $$st -eq 0

# The macro's main job at tt: calibration by the RTL, a 10 MHz burst at twice the code-5
# threshold, then loss; prints works, the LOS times, the supply currents, the trim code and the
# calibration's clock cycles.
.PHONY: demo
demo: all layout pex
	signoff sim signoff/los.toml top --corner tt --samples 0 -j 1 --out $(BUILD)/demo

# The run that ngspice 45 stops in the sign-off (a retried step started from a failed Newton
# attempt's NaN), with a 0.25 ns largest step: thr at tt, code 15, mismatch sample 4 (clean-clone
# sign-off of commit 3a2eb56), with samples 1 to 3 and the nominal run that signoff adds; fin=50e6
# keeps out row threshold_band's 10 and 500 MHz runs, which --at code=15 would add. A recorded
# run outside CI, not a gate.
.PHONY: tool-reruns
tool-reruns: all layout pex
	signoff sim signoff/los.toml thr --corner tt --samples 4 --at code=15 --at fin=50e6 --at tmax=0.25e-9 -j 5 \
	  --out $(BUILD)/tool_reruns/thr

# head and thr at code 5, ff_hot, with los_rect's supplies through the feed and rail resistances
# worked out in doc/blocks.md (los_rect, Supplies), lumped in series with its pins: VDD 1.4 ohm
# and VSS 1.2 ohm carry its 0.29 mA with the bounds' 0.40 and 0.36 mV at 103 mohm/sq. A recorded
# run, not a gate.
RAIL_NETLIST := $(BUILD)/pex/los_rect_rails.spice
.PHONY: rail-run
rail-run: all layout pex
	awk '/^\.ends/ { body = 0 } body { for (i = 1; i <= NF; i++) { if ($$i == "VDD") $$i = "vddrail"; \
	  if ($$i == "VSS") $$i = "vssrail" } } { print } /^\.subckt los_rect / { body = 1; \
	  print "Rrailvdd VDD vddrail 1.4"; print "Rrailvss VSS vssrail 1.2" }' \
	  $(BUILD)/pex/los_rect.spice > $(RAIL_NETLIST)
	signoff sim signoff/los.toml head --corner ff_hot --samples 0 -D pex=$(RAIL_NETLIST) -j 1 \
	  --out $(BUILD)/rail_run/head
	signoff sim signoff/los.toml thr --corner ff_hot --samples 0 --at code=5 -D pex=$(RAIL_NETLIST) -j 1 \
	  --out $(BUILD)/rail_run/thr

# design review F3: the threshold's sensitivity to the IIN source's resistance. The thr
# bench at code 5, tt, with a 200 kohm source in place of the 1 Mohm pin condition; compare
# its assert_err_pct with the sign-off's code-5 row. A recorded run for the datasheet, not a
# gate (the pin condition is >= 1 Mohm).
.PHONY: sens200k
sens200k: all layout pex
	signoff sim signoff/los.toml thr --corner tt --samples 0 --at code=5 --at rsrc=2e5 -j 1 --out $(BUILD)/sens200k

# records outside CI (results in the README with their run)
# Each block's shortest bench, and thr at code 5, at the crossings of the specification's ranges
# (corners in benches/records.toml): thr at code 5 runs at 50 MHz and, for row threshold_band, at
# 10 and 500 MHz; code 15 at 10 and 500 MHz, which CI leaves to this target, runs at the hot
# low-supply crossings and at the three corners.
CROSSINGS := ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs
.PHONY: crossings mismatch-corners
crossings: all layout pex | $(BUILD)
	signoff sim benches/records.toml flat stab head comp dac --corner $(CROSSINGS) -j 8 \
	  --out $(BUILD)/crossings/blocks > $(BUILD)/crossings.log 2>&1; st=$$?; \
	signoff sim benches/records.toml thr --corner $(CROSSINGS) --samples 0 --at code=5 -j 5 \
	  --out $(BUILD)/crossings/thr >> $(BUILD)/crossings.log 2>&1 || st=1; \
	signoff sim benches/records.toml thr --corner ss_hot_low,ff_hot_low --samples 0 --at code=15 \
	  --at fin=10e6,500e6 -j 4 --out $(BUILD)/crossings/band_hot_low >> $(BUILD)/crossings.log 2>&1 || st=1; \
	signoff sim signoff/los.toml thr --corner tt,ss_cold,ff_hot --samples 0 --at code=15 --at fin=10e6,500e6 \
	  -j 6 --out $(BUILD)/crossings/band_code15 >> $(BUILD)/crossings.log 2>&1 || st=1; \
	cat $(BUILD)/crossings.log; exit $$st

# thr at codes 5 and 15 and offset, 8 fixed-seed mismatch samples at ss_cold and ff_hot; fin=50e6
# keeps out row threshold_band's 10 and 500 MHz runs.
mismatch-corners: all layout pex | $(BUILD)
	signoff sim signoff/los.toml thr --corner ss_cold,ff_hot --samples 8 --at code=5,15 --at fin=50e6 -j 8 \
	  --out $(BUILD)/mismatch_corners/thr > $(BUILD)/mismatch_corners.log 2>&1; st=$$?; \
	signoff sim signoff/los.toml offset --corner ss_cold,ff_hot --samples 8 -j 8 \
	  --out $(BUILD)/mismatch_corners/offset >> $(BUILD)/mismatch_corners.log 2>&1 || st=1; \
	cat $(BUILD)/mismatch_corners.log; exit $$st

# thr's ramp levels against a held-amplitude search (thrhold), code 5 at tt; the assert
# levels must agree within 0.5 %. A recorded run, not a gate.
.PHONY: thr-check
thr-check: all layout pex
	signoff sim benches/records.toml thr thrhold --corner tt --samples 0 --at code=5 -j 2 --out $(BUILD)/thr_check
	python3 benches/post/thrcheck.py $(BUILD)/thr_check/spec/thr/*/run.log $(BUILD)/thr_check/spec/thrhold/*/run.log

# the whole-circuit decks at tt with EN moved by four sub-cycle delays and CLK stopped
# after RDY (200 clock pulses); fails if any run stops. A recorded run, not a gate.
PHASES_TEN := 0.3037e-6,0.3171e-6,0.3289e-6,0.3413e-6
.PHONY: phases
phases: all layout pex
	-signoff sim signoff/los.toml top offset cal calsig --corner tt --samples 0 --at ten=$(PHASES_TEN) --at nclk=200 -j 3 --out $(BUILD)/phases
	-signoff sim signoff/los.toml thr --corner tt --samples 0 --at code=5 --at ten=$(PHASES_TEN) --at nclk=200 -j 3 --out $(BUILD)/phases_thr
	python3 benches/post/phases.py $(BUILD)/phases $(BUILD)/phases_thr

# long records on transistors at tt (doc/records/*.csv, each headed by the run that made
# it); every run that stops is a row with its message. The commit is read before the runs and,
# as with git describe --dirty, untracked files do not mark it changed.
RECORDS := doc/records
RECORD_RUNS := $(BUILD)/records
COLLECT := python3 benches/post/records.py
STAMP := git rev-parse --short HEAD | tr -d '\n'; test -z "$$(git status --porcelain --untracked-files=no)" || printf '+changes'
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
TEMPS := -20,27,60,100
SPOT_FREQS := 10e6,20e6,100e6,200e6,500e6
.PHONY: records records-codes records-temp records-cal records-freq-spot records-freq-model plots
records: records-codes records-temp records-cal records-freq-spot records-freq-model

records-codes: all layout pex | $(BUILD)
	mkdir -p $(RECORD_RUNS); stamp=$$($(STAMP)); \
	signoff sim signoff/los.toml thr --corner tt --samples 0 --at code=$(CODES) -j 4 \
	  --out $(RECORD_RUNS)/codes > $(RECORD_RUNS)/codes.log 2>&1; cat $(RECORD_RUNS)/codes.log; \
	$(COLLECT) codes $(RECORD_RUNS)/codes $(RECORDS)/codes.csv --stamp "$$stamp" \
	  --target records-codes --expect code=$(CODES)

records-temp: all layout pex | $(BUILD)
	mkdir -p $(RECORD_RUNS); stamp=$$($(STAMP)); \
	signoff sim signoff/los.toml thr --corner tt --samples 0 --at code=5 --at temp=$(TEMPS) -j 4 \
	  --out $(RECORD_RUNS)/temp > $(RECORD_RUNS)/temp.log 2>&1; cat $(RECORD_RUNS)/temp.log; \
	$(COLLECT) temp $(RECORD_RUNS)/temp $(RECORDS)/temp.csv --stamp "$$stamp" \
	  --target records-temp --expect temp_c=$(TEMPS)

# sample 0 is the run without mismatch that signoff adds to the samples
records-cal: all layout pex | $(BUILD)
	mkdir -p $(RECORD_RUNS); stamp=$$($(STAMP)); \
	signoff sim signoff/los.toml cal --corner tt --samples 8 -j 4 \
	  --out $(RECORD_RUNS)/cal > $(RECORD_RUNS)/cal.log 2>&1; cat $(RECORD_RUNS)/cal.log; \
	signoff sim signoff/los.toml offset --corner tt --samples 16 -j 4 \
	  --out $(RECORD_RUNS)/offset > $(RECORD_RUNS)/offset.log 2>&1; cat $(RECORD_RUNS)/offset.log; \
	$(COLLECT) cal $(RECORD_RUNS)/cal $(RECORDS)/cal.csv --stamp "$$stamp" \
	  --target records-cal --expect sample=0,1,2,3,4,5,6,7,8 && \
	$(COLLECT) offset $(RECORD_RUNS)/offset $(RECORDS)/offset.csv --stamp "$$stamp" \
	  --target records-cal --expect sample=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16

# band=0: the full envelope above 50 MHz too, so every run prints its deassert level
records-freq-spot: all layout pex | $(BUILD)
	mkdir -p $(RECORD_RUNS); stamp=$$($(STAMP)); \
	signoff sim signoff/los.toml thr --corner tt --samples 0 --at code=5 --at fin=$(SPOT_FREQS) --at band=0 -j 5 \
	  --out $(RECORD_RUNS)/freq_spot > $(RECORD_RUNS)/freq_spot.log 2>&1; cat $(RECORD_RUNS)/freq_spot.log; \
	$(COLLECT) freq $(RECORD_RUNS)/freq_spot $(RECORDS)/freq_spot.csv --stamp "$$stamp" \
	  --target records-freq-spot --expect fin_hz=$(SPOT_FREQS)

# threshold against frequency from the model, codes 0, 5 and 15, with the parameters that the
# model bench takes at each corner
records-freq-model: all layout pex | $(BUILD)
	mkdir -p $(RECORD_RUNS); stamp=$$($(STAMP)); \
	signoff sim signoff/los.toml model --corner tt,ss_cold,ff_hot -j 3 \
	  --out $(RECORD_RUNS)/model > $(RECORD_RUNS)/model.log 2>&1; cat $(RECORD_RUNS)/model.log; \
	python3 model/sweep.py $(foreach c,tt ss_cold ff_hot,$(c)=$(RECORD_RUNS)/model/spec/model/$(c)/los_params.txt) \
	  --run "the model bench on commit $$stamp (make records-freq-model)" > $(RECORDS)/freq_model.csv

# plots from the recorded CSVs only; matplotlib goes into a venv under build/
VENV := $(BUILD)/venv
plots: $(VENV)/bin/matplotlib.stamp
	$(VENV)/bin/python benches/post/plots.py $(RECORDS) doc

$(VENV)/bin/matplotlib.stamp: | $(BUILD)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@
