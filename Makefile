# whelk build, tests and sign-off

BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all build test loop-tt dco-tt signoff clean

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

signoff: build
	signoff run signoff/whelk.toml

clean:
	rm -rf $(BUILD)
