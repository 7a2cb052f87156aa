# LOS detector macro (IHP SG13G2): build and test targets.

IVERILOG ?= iverilog
BUILD    := build
RTL      := rtl/los_cal.sv rtl/los_cal_cosim.sv

.PHONY: all rtl-test clean

all: $(BUILD)/los_cal.vvp

# Icarus image loaded by ngspice's d_cosim (benches/include/los_logic.sp). ngspice's ivlng
# loads its own libvvp (Icarus 13 here): compile with the iverilog of the same version.
$(BUILD)/los_cal.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s los_cal_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# Self-checking Icarus bench of the calibration logic.
rtl-test:
	sh tests/rtl/run.sh

clean:
	rm -rf $(BUILD)

# ---- tests: the project's own (bench scripts, RTL), then the sign-off, whole.
# The sign-off's last line is its verdict; only SIGNOFF PASS is signed off.
.PHONY: test unit signoff
test: all unit rtl-test signoff
	@echo "---- signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

unit:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/los.toml
