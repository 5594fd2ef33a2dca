# rotary-slice: SKY130 charge-recovery cells.
#   make          build every cell and view, write build/manifest.json (= make all)
#   make test     run every test; the last line reads `N passed, N failed`
# Both do their own set-up (Python venv for the solver, Rust toolchain paths).
#   make help     this list: the header of the Makefile and of each mk/*.mk
#   make rust     the rotary binary (target/release/rotary; `rotary --help`)
#   make venv     the solver's Python venv (.venv: z3-solver, ortools)
#   make clean    remove build/
# Every target that acts on a cell takes CELL=<cell> and acts on every cell it
# applies to without it (the drawn cells: spec [[cell]] entries with a drawing
# and a hand schematic); an unknown CELL is refused before anything is written.

SHELL := /bin/bash
.DEFAULT_GOAL := all
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PDK_ROOT ?= /opt/pdk
export ROTARY_ROOT := $(ROOT)
# cargo here is a rustup proxy: with an empty HOME it needs the toolchain's home.
export RUSTUP_HOME ?= $(if $(wildcard $(HOME)/.rustup/toolchains),$(HOME)/.rustup,/root/.rustup)
export CARGO_HOME ?= $(if $(wildcard $(HOME)/.cargo/bin),$(HOME)/.cargo,$(ROOT)/build/cargo-home)
export PATH := $(if $(wildcard /root/.cargo/bin),/root/.cargo/bin:,)$(PATH)
# One thread per ngspice run; make runs its own jobs.
export OMP_NUM_THREADS := 1

# The binary is always built into target/ of this clone, whatever a
# developer's environment says.
unexport CARGO_TARGET_DIR
ROTARY := $(ROOT)/target/release/rotary
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
# Cell under work (empty: every cell the target applies to), and the pitch in
# tracks (default: the library's pitch).
CELL ?=
PITCH ?=
# --cell for the rotary commands, only when CELL is set.
CELL_ARG = $(if $(CELL),--cell "$(CELL)",)

.PHONY: all rust venv cell cells test clean help
all: cells
	@echo "make: done; see build/manifest.json"

rust: $(ROTARY)
$(ROTARY): $(shell find $(ROOT)/src -name '*.rs') Cargo.toml Cargo.lock
	cargo build --release --locked
	@touch $@

# The solver's venv (z3-solver and ortools): the registries' packages, pinned.
venv: $(VENV)/.done
$(VENV)/.done: solver/requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r solver/requirements.txt
	@touch $@

include $(wildcard mk/*.mk)

clean:
	rm -rf build

# Every target, from the header comments of the Makefile and of mk/*.mk.
help:
	@for f in $(ROOT)/Makefile $(sort $(wildcard $(ROOT)/mk/*.mk)); do \
	  sed -n '/^#/!q; s/^# \{0,1\}//p' "$$f"; echo; \
	done
