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

.PHONY: all deps tools venv views bare rust size test test-sizing cargo-test pytest check check-xor check-guard check-rules check-pairs extract signoff bench-generation bench-out clean

all: deps views bare size

deps: tools venv

# Tools the checks need; each is installed by .ci/run where missing. Here a missing one is an error.
tools:
	@for t in cargo klayout magic netgen ngspice signoff; do \
	  command -v $$t >/dev/null || { echo "make: missing tool $$t (run .ci/run, or install it)"; exit 1; }; \
	done

venv: $(PY)

# Made once; `make clean` remakes it after python/requirements.txt changes. No timestamp rule, so a
# copy of the project (signoff's faults) keeps its venv.
$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $(PY)

rust:
	cargo build --quiet

views: rust
	$(MERLOOM) build --out build

# merloom's bare Mos cells of the XOR case list; the kit's PCell is made only inside the check.
bare: rust
	$(MERLOOM) bare --cases tests/cases/mos_xor.csv --out build/bare

# The sizing report: McNeill's eqns. 2, 8, 9 and 11 ("Interpolating ring VCO with V-to-f linearity
# compensation"), the trim tables, the FC range and the block's budgets.
size: rust
	$(MERLOOM) size

cargo-test:
	cargo test --quiet

pytest: venv views bare rust
	PYTHONPATH=python $(PY) -m pytest -q tests/py

# The sizing equations alone: the command of the lambda_swap fault.
test-sizing: venv rust
	cargo test --quiet sizing
	PYTHONPATH=python $(PY) -m pytest -q tests/py/test_sizing_sympy.py

# The drawing's own checks: the bare Mos XORed with the kit's SG13_dev PCell, the tap rings of every
# cell in signoff/guarded.txt, LU.b and the wide-metal space of every gallery cell, and the extracted
# wire capacitance of matched nets. Each exits non-zero on a difference or violation, or on anything it
# cannot read.
check: check-xor check-guard check-rules check-pairs

check-xor: venv bare
	PYTHONPATH=python $(PY) -m merloom.xor --cases tests/cases/mos_xor.csv --gds build/bare

check-guard: venv views
	PYTHONPATH=python $(PY) -m merloom.guard --list signoff/guarded.txt --gds build/gds

# Layer numbers come from the kit's .lyp, because its .map names only the metal stack.
check-rules: venv views
	PYTHONPATH=python $(PY) -m merloom.rules --list signoff/primitives.toml --gds build/gds \
	  --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Wire capacitance of matched nets, from the netlists that signoff's extraction writes. The run has a
# folder of its own, so that it leaves the last full run's logs in place.
extract: views
	signoff run signoff/primitives.toml --only pex --out build/signoff/primitives-pex

check-pairs: venv extract
	PYTHONPATH=python $(PY) -m merloom.pair_symmetry --list signoff/matched_pairs.txt --netlists build/signoff/primitives-pex/netlists

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (all that fails is pending) exits 0.
signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/vco.toml

test: deps views cargo-test pytest check signoff

# Time to build, validate and write UnitArrays of 64, 512 and 4096 units. It prints the times and
# checks none of them, so it is not part of `make test`.
bench-generation:
	cargo run --release --quiet --example generation_cost

# CPU time of bench out on the block at tt: the seven points of row out_running, then the one point of
# a sample of out_running_samples. GNU time counts ngspice's CPU, because signoff waits for it.
bench-out: views
	/usr/bin/time -f "bench out, tt, seven points: %U s user, %S s system" \
	  signoff sim signoff/vco.toml out --schematic --corner tt --samples 0 -j 1 > /dev/null
	/usr/bin/time -f "bench out, tt, one point: %U s user, %S s system" \
	  signoff sim signoff/vco.toml out --schematic --corner tt --samples 0 --at points=1 -j 1 > /dev/null

clean:
	rm -rf build
