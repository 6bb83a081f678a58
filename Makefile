PYTHON := .venv/bin/python
VENV := .venv/installed
SIGNOFF := signoff
CONFIG := signoff/slice.toml
REVIEW_BENCHES := bias_op tx_clocks iq_spacing tx_ser drv_droop vreg channel deser_timing clk_rx
REVIEW_CORNERS := typical slow fast

.PHONY: all venv check test words lane plots review clean

all: check

# PYTHON ENVIRONMENT
# Every target that runs the project's Python depends on the stamp, so a fresh clone builds .venv
# on first use. The stamp is a plain file because .venv/bin/python is a link to the system's.
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)

# SOURCES
build/cases/lane_words.sp: benches/lane_words.py benches/prbs.py $(VENV)
	mkdir -p build/cases
	$(PYTHON) benches/lane_words.py $@ 25

words: build/cases/lane_words.sp
	cmp $< tests/cases/lane_words.sp || { echo "tests/cases/lane_words.sp differs from its generator's output"; exit 1; }

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
check: words test
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@echo "---- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

lane: $(VENV)
	$(SIGNOFF) sim $(CONFIG) lane --corner typical
	$(PYTHON) tools/plot_eye.py build/signoff/slice.sim.lane/spec/lane/typical doc/plots/eye_typical.png

plots: lane
	$(SIGNOFF) sim $(CONFIG) channel --corner typical
	$(PYTHON) tools/channel_plot.py

review: $(VENV)
	for bench in $(REVIEW_BENCHES); do \
	  for corner in $(REVIEW_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
