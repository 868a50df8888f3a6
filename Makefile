SIGNOFF ?= signoff
CONFIG := signoff/lanta.toml
CORNERS := typ slow fast slow_cold
VDD ?= 1.08
SAMPLES ?= 10
PYTHON ?= python3

COSIM := build/ctrl/lanta_ctrl_cosim.so
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_GDS := build/layout/tda_core.gds

.PHONY: all build typ corners mc check test layout snapshot crossings arm-phase flow cal cal-mc datasheet clean

all: build

build: $(COSIM)

# vlnggen names the model after a .v file, so the wrapper is linked under that name
$(COSIM): rtl/lanta_ctrl.sv rtl/lanta_ctrl_cosim.sv
	mkdir -p build/ctrl
	cd build/ctrl && ln -sfn ../../rtl/lanta_ctrl_cosim.sv lanta_ctrl_cosim.v && \
	  ngspice vlnggen -- --x-initial-edge lanta_ctrl_cosim.v ../../rtl/lanta_ctrl.sv
	test -f $(COSIM)

typ: build
	$(SIGNOFF) sim $(CONFIG) macro --corner typ

corners: build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) macro --corner $$corner || exit 1; done

mc: build
	$(SIGNOFF) sim $(CONFIG) macro --corner typ --samples $(SAMPLES) --at vdd=$(VDD)

test: build
	$(PYTHON) -m pytest -q tests
	sh tests/ctrl/run.sh
	sh tests/model/run.sh

# signoff reads the drawn core but does not draw it. The configurations and the unit tests run side
# by side, because the short ones fit in the cores that the macro's last long runs leave idle; each
# log is printed whole once all have ended, and any failure fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: build $(CORE_GDS)
	@mkdir -p build/check
	@pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "$(SIGNOFF) run $$config > build/check/$$name.log"; \
	  $(SIGNOFF) run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "$(MAKE) test > build/check/test.log"; \
	$(MAKE) --no-print-directory test > build/check/test.log 2>&1 & pids="$$pids $$!"; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo; echo "== unit tests"; cat build/check/test.log; \
	for config in $(CONFIGS); do \
	  echo; echo "== $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

$(CORE_GDS): layout/tda_core.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/tda_core.py
	test -f $@

layout: $(CORE_GDS)
	$(SIGNOFF) extract signoff/tda_core.toml tda_core

snapshot: $(CORE_GDS)
	$(KLAYOUT) -r layout/snapshot.py

# the amplifier's short benches where the specification's ranges cross; outside CI
crossings: build $(CORE_GDS)
	$(SIGNOFF) run bench/crossings.toml

# a 5 ps pair of running clocks captured at every phase of ARM, every corner; outside CI
arm-phase: $(CORE_GDS)
	$(SIGNOFF) run bench/arm_phase.toml

# the controller's OpenROAD flow; the run folder must lie outside the repository
FLOW_RUN ?= /tmp/lanta_ctrl_flow

flow:
	$(PYTHON) bench/ctrl_flow.py --work $(FLOW_RUN)

# the blocks characterised at one corner, then the model's power-up calibration with them
CORNER ?= typ

cal: build $(CORE_GDS)
	$(SIGNOFF) sim bench/cal.toml model_cal --corner $(CORNER) --out build/cal/$(CORNER)

# the calibration in ten mismatch samples at slow_cold, each characterised, outside CI
cal-mc: build $(CORE_GDS)
	$(SIGNOFF) sim bench/cal.toml cal_mc --out build/cal_mc

# reads the finished sign-off run in build/signoff, which make check leaves
datasheet:
	commit=$$(git rev-parse --short HEAD) && \
	  $(PYTHON) doc/make_datasheet.py --run build/signoff --config $(CONFIG) --commit $$commit --out doc

clean:
	rm -rf build spec
