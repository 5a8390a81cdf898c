# ------------------------------------------------------------------------------
# Makefile  Oroquad build, tests and recorded runs
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := signoff/oroquad.toml signoff/div2_iq.toml
STAMP   := $(shell date -u +%Y%m%d-%H%M%S)
# Each loop and model bench runs two simulations at once but holds one of signoff's
# cores. The first four benches are the three loop benches and one model bench, so their
# four second simulations are left out of signoff's count, and the loop benches, the
# longest, never share a core.
JOBS    := $(shell n=$$(nproc); echo $$(( n > 5 ? n - 4 : 1 )))

.PHONY: all setup rtl test unit signoff pending lock lock-full settle settle-sweep plots clean

all: rtl

# ---- Set-up --------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice iverilog vvp yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ---- Logic ---------------------------------------------------------------------
rtl: rtl/build/oroquad_cosim.vvp

rtl/build/oroquad_cosim.vvp: $(wildcard rtl/*.sv)
	$(MAKE) -C rtl

# ---- Tests ---------------------------------------------------------------------
test: setup rtl unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@echo "---- signoff/pending: figures and parts not met yet ----"
	@cat signoff/pending

# ---- Recorded runs ---------------------------------------------------------------
# Each long run leaves its log under runs/, whatever its outcome.
lock: setup rtl
	mkdir -p runs
	$(PYTHON) benches/run_bench.py lock_tt 2>&1 | tee runs/lock-$(STAMP).log

settle: setup rtl
	mkdir -p runs
	$(PYTHON) benches/run_bench.py loop 2>&1 | tee runs/settle-$(STAMP).log

# Settling runs at tt beyond the loop bench's case, outside signoff. POINTS picks
# references and errors, for example POINTS="975:-200,40,-40 1025".
settle-sweep: setup rtl
	mkdir -p runs
	$(PYTHON) benches/run_bench.py settle_sweep $(POINTS) 2>&1 | tee runs/settle-sweep-$(STAMP).log

lock-full: setup rtl
	mkdir -p runs
	$(PYTHON) benches/lock_full.py 2>&1 | tee runs/lock-full-$(STAMP).log

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build rtl/build
