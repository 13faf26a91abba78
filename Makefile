# selkie-lna build, tests and sign-off

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUN := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
SIGNOFF_JOBS ?= 4

.PHONY: all build test signoff clean

all: build

include mk/wake.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk

build: wake layout extract

test: build test-rtl
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(SIGNOFF_RUN); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

clean:
	rm -rf build

# Main job at the typical corner, not a sign-off
.PHONY: tt
tt: build
	signoff sim -j $(SIGNOFF_JOBS) signoff/selkie_lna.toml ac stability compress supply mismatch wake model logic flow --corner tt
