ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2
include $(ROOT)/flow/config.mk

# SIGNOFF_DIR may be given relative to the project's root, where a bench starts.
ifneq ($(SIGNOFF_DIR),)
  RUN := $(if $(filter /%,$(SIGNOFF_DIR)),$(SIGNOFF_DIR),$(ROOT)/$(SIGNOFF_DIR))
else
  RUN := $(ROOT)/build/flow
endif
WORK := $(RUN)/orfs
RESULTS := $(WORK)/results/$(PLATFORM)/$(DESIGN_NAME)/base
REPORTS := $(WORK)/reports/$(PLATFORM)/$(DESIGN_NAME)/base
LOGS := $(WORK)/logs/$(PLATFORM)/$(DESIGN_NAME)/base

.PHONY: all flow timing figures clean

all: figures

# ORFS writes a long log, so it goes to a file and only the figures reach stdout.
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	@rm -rf $(WORK)
	@mkdir -p $(WORK)
	@cd $(WORK) && $(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(ROOT)/flow/config.mk WORK_HOME=$(WORK) FLOW_VARIANT=base finish \
	  > $(WORK)/flow.log 2>&1 || { tail -n 40 $(WORK)/flow.log >&2; echo "ORFS failed, see $(WORK)/flow.log" >&2; exit 1; }

timing: flow
	@cd $(WORK) && RESULTS=$(RESULTS) REPORTS=$(REPORTS) \
	  openroad -no_init -no_splash -exit -threads $(NUM_CORES) $(ROOT)/flow/timing.tcl \
	  > $(WORK)/timing.log 2>&1 || { tail -n 40 $(WORK)/timing.log >&2; echo "timing failed, see $(WORK)/timing.log" >&2; exit 1; }

figures: timing
	@python3 $(ROOT)/flow/figures.py --reports $(REPORTS) --logs $(LOGS)

clean:
	rm -rf $(ROOT)/build/flow
