# ------------------------------------------------------------------
# Makefile: builds and checks the receiver lane
# ------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2
PYTHON          ?= python3
PYTHON_EXE      ?= /opt/eda/bin/python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all python-packages netlists layouts channel lane lane-loss lane-short lane-sensitivity sensitivity offset-sweep-64 shares memory flow check \
        tests signoff plots pending clean

all: netlists

# ---------------------------------------------------------------- parts
# Logic, training code and model keep their rules beside their sources.
include $(wildcard rtl/*.mk sw/*.mk model/*.mk layout/*.mk)

# ---------------------------------------------------------------- schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layouts
layouts: build/layout/comparator.gds build/layout/mux.gds

# ---------------------------------------------------------------- channel
channel:
	$(PYTHON) channel/generate.py

# ---------------------------------------------------------------- python packages
# The packages that the benches, the model and the tests import.
python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- lane at typical
lane: python-packages netlists layouts rtl sw
	signoff sim signoff/lane.toml lane --corner typical

# ---------------------------------------------------------------- lane on other losses
# The lane at typical on channels 3 dB either side of the specification's
# 14 dB at 5 GHz, outside CI: make -j2 lane-loss.
LOSSES := 11 17
lane-loss: $(LOSSES:%=lane-loss-%)

lane-loss-%: netlists rtl sw
	$(PYTHON) channel/generate.py --loss-db -$* --output-dir build/channel/loss_$*
	CHANNEL_NETLIST=build/channel/loss_$*/channel.spice \
	  signoff sim signoff/lane.toml lane --corner typical --out build/lane_loss_$*

# ---------------------------------------------------------------- lane on a short channel
# The lane at typical on the shortest board trace, 0.5 dB at 5 GHz,
# outside CI: make lane-short.
SHORT_LOSS := 0.5
lane-short: lane-loss-$(SHORT_LOSS)

# ---------------------------------------------------------------- lane on a weak far end
# The lane at typical with the transmitter's swing lowered to the far-end
# swing named, in mVppd into 100 ohm, outside CI: make lane-swing-100.
lane-swing-%: netlists rtl sw
	FAR_END_MVPPD=$* signoff sim signoff/lane.toml lane --corner typical --out build/lane_swing_$*

# ---------------------------------------------------------------- input sensitivity
# Least far-end swing and most channel loss at which the logic trains the
# link model to an error-free lane, and the lane on a 0.5 dB channel, from
# the blocks that the lane runs in RUNS saved at each corner; then the
# transistor lane at typical just inside both limits and on the shortest
# channel. All outside CI: make sensitivity, make -j3 lane-sensitivity.
SENSITIVITY_SWING := 100
SENSITIVITY_LOSS  := 20
sensitivity: rtl sw
	$(PYTHON) benches/sensitivity.py --runs $(RUNS) --out build/sensitivity -j 4

lane-sensitivity: lane-swing-$(SENSITIVITY_SWING) lane-loss-$(SENSITIVITY_LOSS) lane-short

# ---------------------------------------------------------------- raw offset sweep
# The raw offset alone (trim map and clocked windows at code 32, no
# walk) over 64 mismatch samples at slow and at typical, outside CI, and
# each comparator's mean, sigma, interval and trim coverage from them:
# about 128 runs of 3 to 4 CPU minutes.
SWEEP_SAMPLES ?= 64
SWEEP_CORNERS ?= slow typical
offset-sweep-64: netlists layouts
# signoff sim ends non-zero here because the raw runs print none of the
# checks' figures that the offset rows need; the summary judges the runs
# and fails on any sample that printed no complete set of raw figures.
	for corner in $(SWEEP_CORNERS); do \
	  OFFSET_MODE=raw signoff sim signoff/lane.toml offset --corner $$corner --samples $(SWEEP_SAMPLES) \
	    --out build/offset_sweep/$$corner || true; \
	done
	$(PYTHON) benches/offset_sweep.py build/offset_sweep/summary.txt --plot doc/plots/offset_histogram.png \
	  $(SWEEP_CORNERS:%=build/offset_sweep/%)

# ---------------------------------------------------------------- offset shares
# Offset sigma of each device group at one corner, outside CI. Each group
# costs SHARES_SEEDS held runs; none, all, the latch pair and the clock
# pair cost 1 to 4 clocked runs more a seed.
SHARES_CORNER ?= slow
SHARES_SEEDS  ?= 8
shares: netlists
	$(PYTHON) benches/mismatch_shares.py --corner $(SHARES_CORNER) --seeds $(SHARES_SEEDS) \
	  -j 3 --out build/shares

# ---------------------------------------------------------------- comparator memory
# Threshold of the nominal comparator after runs of 1 to 300 equal
# decisions, self-heating on and, in a copy of the cells, off, outside
# CI: eight runs, about 85 CPU minutes at slow and typical.
MEMORY_CORNERS ?= slow typical
memory: netlists
	$(PYTHON) benches/memory.py $(MEMORY_CORNERS:%=--corner %) -j 2 --out build/memory

# ---------------------------------------------------------------- logic flow
# The stock OpenROAD flow on the logic, as sign-off runs it, in build/flow.
flow:
	bash flow/flow.sh

# ---------------------------------------------------------------- tests and sign-off
# The tests run beside sign-off, so that they add no wall time.
check:
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory netlists layouts rtl sw || status=1; \
	if [ $$status = 0 ]; then \
	  $(MAKE) --no-print-directory tests > build/tests.log 2>&1 & tests=$$!; \
	  $(MAKE) --no-print-directory signoff || status=1; \
	  wait $$tests || status=1; \
	  echo "---------------- tests"; cat build/tests.log; \
	  echo "---------------- CPU by bench"; \
	  $(PYTHON) benches/cpu_report.py build/signoff || status=1; \
	fi; \
	$(MAKE) --no-print-directory pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	times > build/times.txt; tail -n 1 build/times.txt | awk '{ for (i = 1; i <= 2; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } \
	  printf "CPU time: %.0f s, %.1f min\n", total, total / 60 }'; \
	exit $$status

tests: netlists rtl sw
	$(PYTHON) -m pytest -q tests

# Every configuration runs, whatever another gave. The cells' configurations
# run one after another beside the lane's, whose benches take most of the
# time, and each log is printed once all have ended.
SIGNOFF_CELLS := supplies comparator mux
signoff: netlists layouts rtl sw
	@rm -f build/signoff.*.log build/signoff.*.status; \
	for config in $(SIGNOFF_CELLS); do \
	  signoff run signoff/$$config.toml > build/signoff.$$config.log 2>&1; \
	  echo $$? > build/signoff.$$config.status; \
	done & \
	signoff run signoff/lane.toml > build/signoff.lane.log 2>&1; \
	echo $$? > build/signoff.lane.status; \
	wait; \
	status=0; \
	for config in $(SIGNOFF_CELLS) lane; do \
	  cat build/signoff.$$config.log; \
	  [ "$$(cat build/signoff.$$config.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# Plots of the last `signoff run signoff/lane.toml`: the eyes at typical
# and slow (transistors against the model), the model's bathtub and
# training trace at typical, both drawn cells and the routed logic of its
# flow bench. The offset histogram comes with make offset-sweep-64.
RUNS     := build/signoff/lane/spec/lane
FLOW_GDS := build/signoff/lane/spec/flow/typical/flow/results/ihp-sg13g2/rx_logic/base/6_final.gds
plots: layouts
	$(PYTHON) benches/plot_eye.py $(RUNS)/typical doc/plots/lane_eye_typical.png \
	  "Typical corner, trained codes"
	$(PYTHON) benches/plot_eye.py $(RUNS)/slow doc/plots/lane_eye_slow.png \
	  "Slow corner, trained codes"
	$(PYTHON) benches/plot_model.py $(RUNS)/typical doc/plots/bathtub_typical.png \
	  doc/plots/training_typical.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/comparator.gds comparator doc/plots/comparator_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mux.gds mux doc/plots/mux_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(FLOW_GDS) rx_logic doc/plots/logic_layout.png

pending:
	@echo "---------------- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
