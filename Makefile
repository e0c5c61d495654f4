# whelk build, tests and sign-off

BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all build test loop-tt dco-tt loop-full crossings dco-stall signoff bench-time clean

all: build

build:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)
	cmake --install $(BUILD)/model --prefix $(BUILD)

test: build
	ctest --test-dir $(BUILD)/model --output-on-failure -j $(JOBS)

# one bench at the typical corner, while designing
loop-tt: build
	signoff sim signoff/whelk.toml loop --corner tt

dco-tt: build
	signoff sim signoff/whelk.toml dco --corner tt

# whole transistor loop at one corner, outside CI (about two hours of ngspice)
# A short signoff run records the corner's header and netlist, since the run is
# longer than the loop bench's time-out. That run prints only the setup, so
# signoff reports the loop rows as unmeasured and exits non-zero; the recipe
# goes on only when the corner file was written.
CORNER ?= tt
FULL := $(BUILD)/loop-full/$(CORNER)

loop-full: build
	rm -rf $(FULL) && mkdir -p $(FULL)
	signoff sim signoff/whelk.toml loop --corner $(CORNER) -D loop_run=setup --out $(FULL)/setup > $(FULL)/setup.log 2>&1 || true
	bash -o pipefail -c 'env=$$(find $(FULL)/setup -name corner.env | head -1); \
	  [ -n "$$env" ] || { echo "loop-full: no corner.env from the setup run" >&2; exit 1; }; \
	  . "$$env" && SIGNOFF_DIR=$(FULL)/run bash benches/loop.sh full | tee $(FULL)/loop_full.log'

# each block's shortest bench at the crossings of the corner ranges, outside CI
# DCO_JOBS=1 keeps the dco bench to one ngspice run, so that JOBS counts runs.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs,ff_wcs

crossings: build
	DCO_JOBS=1 signoff sim signoff/crossings/crossings.toml dco tdc divider clkbuf --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out $(BUILD)/crossings

# stall margin of the DCO's lowest codes, outside CI
# The corners' headers and netlists come from a loop bench run in setup mode,
# as for loop-full, and the deck runs on each corner through run_deck.
STALL_CORNERS ?= tt,ss,ff,ss_cold
STALL := $(BUILD)/dco-stall

dco-stall: build
	rm -rf $(STALL) && mkdir -p $(STALL)
	signoff sim signoff/crossings/crossings.toml loop --corner $(STALL_CORNERS) -D loop_run=setup \
	  --out $(STALL)/setup > $(STALL)/setup.log 2>&1 || true
	echo $(STALL_CORNERS) | tr , '\n' | xargs -P $(JOBS) -I {} bash -o pipefail -c '\
	  fail() { echo "dco-stall {}: $$*" >&2; exit 1; }; \
	  env=$$(find $(STALL)/setup -path "*/{}/corner.env" | head -1); \
	  [ -n "$$env" ] || fail "no corner.env from the setup run"; \
	  . "$$env" && root=$$PWD header=$$SIGNOFF_HEADER netlist=$$SIGNOFF_NETLIST; \
	  . benches/corner_deck.sh; \
	  run_deck benches/dco_stall.sp $(STALL)/{}; \
	  grep -q "^stall_runs = " $(STALL)/{}/figures.txt || fail "no figures, see $(STALL)/{}/ngspice.log"; \
	  sed "s/^/{}: /" $(STALL)/{}/figures.txt'

signoff: build
	signoff run signoff/whelk.toml

# CPU minutes of every bench run of the last sign-off
bench-time:
	bash benches/bench_time.sh $(BUILD)/signoff/whelk/spec

clean:
	rm -rf $(BUILD)
