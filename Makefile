# merloom: `make` installs what is missing and builds every view; `make test` runs every test and
# both signoff runs. Every target runs with PDK=ihp-sg13g2: the machine's default kit is another,
# with which the kit's .spiceinit loads no OSDI model.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export RUSTUP_HOME ?= /root/.rustup
export CARGO_HOME ?= $(CURDIR)/build/cargo
export CARGO_TARGET_DIR := $(CURDIR)/build/target
# Cargo and rustc come from the machine's rustup; the toolchain lives in RUSTUP_HOME.
export PATH := /root/.cargo/bin:$(PATH)

VENV := build/venv
PY := $(VENV)/bin/python
MERLOOM := $(CARGO_TARGET_DIR)/debug/merloom

.PHONY: all deps tools venv views rust test cargo-test pytest signoff clean

all: deps views

deps: tools venv

# Tools the checks need; each is installed by .ci/run where missing. Here a missing one is an error.
tools:
	@for t in cargo klayout magic netgen ngspice signoff; do \
	  command -v $$t >/dev/null || { echo "make: missing tool $$t (run .ci/run, or install it)"; exit 1; }; \
	done

venv: $(PY)

$(PY): python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $(PY)

rust:
	cargo build --quiet

views: rust
	$(MERLOOM) build --out build

cargo-test:
	cargo test --quiet

pytest: venv views
	PYTHONPATH=python $(PY) -m pytest -q tests/py

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (all that fails is pending) exits 0.
signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/vco.toml

test: deps views cargo-test pytest signoff

clean:
	rm -rf build
