PYTHON := .venv/bin/python
VENV := .venv/installed
SIGNOFF := signoff
CONFIG := signoff/slice.toml
DRAWN := signoff/bit_clock.toml
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
REVIEW_BENCHES := bias_op tx_clocks iq_spacing tx_ser drv_droop vreg channel deser_timing clk_rx
REVIEW_CORNERS := typical slow fast
CROSSED := signoff/crossed.toml
CROSSED_CORNERS := slow_cold fast_hot_low ss_passives_fast ff_passives_slow
CROSSED_BENCHES := bias_op channel vreg drv_droop deskew clk_rx
CROSSED_DEVICE_BENCHES := tx_ser deser_timing tx_clocks iq_spacing

.PHONY: all venv check test layout layout-plot lane model logic plots review crossed speed-ref clean

all: check

# PYTHON ENVIRONMENT
# Every target that runs the project's Python depends on the stamp, so a fresh clone builds .venv
# on first use. The stamp is a plain file because .venv/bin/python is a link to the system's.
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)

test: $(VENV)
	$(PYTHON) -m pytest -q tests

# LAYOUT
# bit_clkbuf and rx_sampler from the kit's PCells, and the bit that places them (build/layout/).
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/bit_clock.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r tools/plot_layout.py \
	  -rd gds=build/layout/bit_clock.gds -rd png=doc/plots/layout_bit.png

# SIGN-OFF
# The drawn cells first (DRC, LVS, extraction and their row), then every row of the slice on
# their extraction. Both runs are made; the target fails if either fails.
check: test layout
	mkdir -p build
	$(SIGNOFF) run $(DRAWN) | tee build/signoff_drawn.log
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@echo "---- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff_drawn.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off of the drawn cells failed"; exit 1; }
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

lane: $(VENV) layout
	$(SIGNOFF) sim $(CONFIG) lane --corner typical
	$(PYTHON) tools/plot_eye.py build/signoff/slice.sim.lane/spec/lane/typical doc/plots/eye_typical.png

# The model bench trains sixteen seeded bits in Icarus on the model of the corner, then draws
# the training trace and the bathtub of bit 16 at its trained point.
model: $(VENV) layout
	$(SIGNOFF) sim $(CONFIG) model --corner typical
	$(PYTHON) tools/plot_training.py build/signoff/slice.sim.model/spec/model/typical doc/plots/training_typical.png
	$(PYTHON) tools/plot_bathtub.py build/signoff/slice.sim.model/spec/model/typical doc/plots/bathtub_typical.png

# The logic bench runs the model's block simulations at typical, then every case in Icarus.
logic: $(VENV) layout
	$(SIGNOFF) sim $(CONFIG) logic --corner typical
	$(SIGNOFF) sim $(CONFIG) reset --corner typical

plots: lane model layout-plot
	$(SIGNOFF) sim $(CONFIG) channel --corner typical
	$(PYTHON) tools/channel_plot.py

# Each run gets its corner's own supply and temperature, because a row's 'at' applies to every
# corner of its bench (spine_swing_hot_low puts clk_rx at 1.14 V and 105 C).
review: $(VENV) layout
	for bench in $(REVIEW_BENCHES); do \
	  for corner in $(REVIEW_CORNERS); do \
	    case $$corner in \
	      typical) at="--at vdd=1.2 --at temp=27" ;; \
	      slow) at="--at vdd=1.14 --at temp=105" ;; \
	      fast) at="--at vdd=1.26 --at temp=-20" ;; \
	    esac; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner $$at || exit 1; \
	  done; \
	done

# CROSSED CORNERS
# By hand, never in CI. Blocks with no rppd or cap_cmim run at the two device crossings only, the
# sampler takes its samples from its row in the main configuration, and the spine, the longest
# run, goes last. Every run is made, and the target fails at the end if any run failed.
crossed: layout
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSED) $$bench --corner $$corner -j 1 --out build/crossed/$$bench-$$corner || status=1; \
	  done; \
	done; \
	for bench in $(CROSSED_DEVICE_BENCHES); do \
	  for corner in slow_cold fast_hot_low; do \
	    $(SIGNOFF) sim $(CROSSED) $$bench --corner $$corner -j 1 --out build/crossed/$$bench-$$corner || status=1; \
	  done; \
	done; \
	$(SIGNOFF) sim $(CONFIG) sampler --corner slow --at temp=-20 --at characterise=1 --samples 3 -j 1 \
	  --out build/crossed/sampler-slow_cold || status=1; \
	$(SIGNOFF) sim $(CONFIG) sampler --corner fast --at vdd=1.14 --at temp=105 --at characterise=1 --samples 3 -j 1 \
	  --out build/crossed/sampler-fast_hot_low || status=1; \
	for corner in $(CROSSED_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSED) spine --corner $$corner -j 1 --out build/crossed/spine-$$corner || status=1; \
	done; \
	exit $$status

# SPEED REFERENCE
# The frozen inverter chain by which doc/ci_time.md scales CI times. Run it alone on an idle
# machine: its CPU time at reference speed is 31 s.
speed-ref:
	rm -rf build/speed_ref && mkdir -p build/speed_ref
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/speed_ref/
	cd build/speed_ref && PDK=ihp-sg13g2 /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $(CURDIR)/benches/speed_ref.sp > speed_ref.log 2>&1
	@grep -q "No. of Data Rows" build/speed_ref/speed_ref.log || { echo "speed_ref did not run"; exit 1; }
	@awk '{ printf "speed_ref = %.1f CPU-seconds, scale 31/%.1f = %.3f\n", $$1 + $$2, $$1 + $$2, 31 / ($$1 + $$2) }' build/speed_ref/cpu.txt

clean:
	rm -rf build
