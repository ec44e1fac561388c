ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(if $(SIGNOFF_DIR),$(abspath $(SIGNOFF_DIR))/tb,$(ROOT)/build/tb)

RTL := $(ROOT)/rtl/scaduty_cal.sv
MODEL := $(ROOT)/model/scaduty_model.sv
IVERILOG := iverilog -g2012 -Wall

# IDEAL BLOCKS
# No offsets, no start step, equal rise and fall delays, and the detector's
# filter at its design values. Each search sets its own ramp slope.
IDEAL := +vdd=1.2 +vbot=0.1 \
  +slope_base=21e6 +slope_bit0=0.21875e6 +slope_bit1=0.4375e6 +slope_bit2=0.875e6 \
  +slope_bit3=1.75e6 +slope_bit4=3.5e6 +slope_bit5=7e6 \
  +ramp_step=0 +comparator_offset=0 +t_reset=0.3e-9 +t_rise=0 +t_fall=0 +t_cut=0 +t_area=0 \
  +r1_c1=30e-9 +r2_c1=240e-9 +r2_c2=30e-9 +divider=0.8 +strongarm_offset=0

.PHONY: all

# Both benches compile afresh on every call. A failed compile or run, or a
# figure line that is missing, makes the exit status non-zero.
all:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/logic.log $(BUILD)/reset.log
	@status=0; \
	if $(IVERILOG) -s scaduty_cal_tb -o $(BUILD)/logic.vvp $(RTL) $(MODEL) scaduty_cal_tb.sv; then \
	  vvp -n $(BUILD)/logic.vvp $(IDEAL) > $(BUILD)/logic.log 2>&1 || status=1; \
	else status=1; fi; \
	if $(IVERILOG) -s scaduty_cal_reset_tb -o $(BUILD)/reset.vvp $(RTL) scaduty_cal_reset_tb.sv; then \
	  vvp -n $(BUILD)/reset.vvp > $(BUILD)/reset.log 2>&1 || status=1; \
	else status=1; fi; \
	touch $(BUILD)/logic.log $(BUILD)/reset.log; \
	grep -hv '\$$finish called' $(BUILD)/logic.log $(BUILD)/reset.log; \
	for figure in failures reset_unknowns; do \
	  if [ "$$(cat $(BUILD)/logic.log $(BUILD)/reset.log | grep -cE "^$$figure = [0-9]+$$")" != 1 ]; then \
	    echo "tb: no single '$$figure' line" >&2; status=1; \
	  fi; \
	done; \
	exit $$status
