CONFIG := signoff/scaduty.toml
CORNERS := tt ss_hot ss_cold ff_cold
PYTHON ?= python3

.PHONY: all rtl pwm test check detector plots clean

all: rtl

# LOGIC
rtl: build/rtl/scaduty_cal

build/rtl/scaduty_cal: rtl/scaduty_cal.sv rtl/scaduty_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s scaduty_cal_cosim -o $@ $^

# MAIN JOB
pwm: rtl
	signoff sim $(CONFIG) pwm --corner tt
	@cat build/signoff/scaduty.sim.pwm/spec/pwm/tt/post.log

# TESTS
test:
	$(PYTHON) -m pytest -q tests

check: rtl test
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# LONGER RUNS
detector:
	mkdir -p build/detector
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) detector --corner $$corner | tee build/detector/$$corner.txt || exit 1; \
	done

clean:
	rm -rf build

# DATASHEET PLOT
# Needs matplotlib and the pwm bench at every corner.
plots:
	signoff sim $(CONFIG) pwm --corner tt,ss_hot,ss_cold,ff_cold
	cd tools && $(PYTHON) plot_duty.py ../build/signoff/scaduty.sim.pwm/spec/pwm ../doc/duty_error.png
