# Tarcs: the build, the tests and the main job.
#   make build   the logic compiled by Icarus and synthesised by Yosys (a check that it is synthesisable)
#   make logic   the logic's bench: the Icarus reset test and the cocotb cases around the model's plant
#   make unit    the tests of the benches' measurements (pytest, tests/)
#   make test    signoff run, whole, on each configuration in signoff/ (the README's test command)
#   make loop    the main job: the transistor loop at tt, its figures, and doc/plots/lock_tt.png
#   make ring    the ring bench at tt, and doc/plots/tuning_tt.png
#   make agree   the loop bench at tt, and its comparison of the model with the transistor step run

PYTHON ?= python3
BUILD  := build

# ngspice processes: signoff's -j bench corners at once, each with one process of its own, and a
# pool of nproc less -j tokens that a bench's further runs take while they are free, so that the
# machine never runs more than nproc
NPROC   := $(shell nproc)
JOBS    ?= $(shell expr \( $(NPROC) \* 3 + 3 \) / 4)
POOL    := $(shell expr $(NPROC) - $(JOBS))
WORKERS ?= $(shell expr $(POOL) + 1)
RTL    := rtl/ctrl.sv rtl/ctrl_integral.sv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: build unit test loop ring agree logic plots clean

build: $(BUILD)/rtl/ctrl_integral.vvp $(BUILD)/rtl/ctrl.vvp $(BUILD)/rtl/ctrl.synth.v

$(BUILD)/rtl/ctrl_integral.vvp: rtl/ctrl_integral.sv benches/cosim/ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DLOW=17 -o $@ -s ctrl_cosim benches/cosim/ctrl_cosim.sv rtl/ctrl_integral.sv

$(BUILD)/rtl/ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s ctrl $(RTL)

$(BUILD)/rtl/ctrl.synth.v: $(RTL)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/yosys.log -p "read_slang $(RTL); synth -top ctrl; check -assert; write_verilog -noattr $@"

unit:
	$(PYTHON) -m pytest -q tests

test:
	rm -rf $(BUILD)/pool
	mkdir -p $(BUILD)/pool
	for i in $$(seq 1 $(POOL)); do touch $(BUILD)/pool/token$$i; done
	@for c in $(RUNS); do \
	  echo "== signoff run $$c -j $(JOBS), a pool of $(POOL) more ngspice processes, at most $(WORKERS) a bench corner, nproc $(NPROC)"; \
	  TARCS_POOL=$(abspath $(BUILD)/pool) TARCS_WORKERS=$(WORKERS) signoff run $$c -j $(JOBS) || exit 1; \
	done

loop:
	TARCS_WORKERS=$(NPROC) signoff sim signoff/tarcs.toml loop --corner tt
	$(PYTHON) doc/plots/plot_lock.py build/signoff/tarcs.sim.loop/spec/loop/tt/settle/trace.npz doc/plots/lock_tt.png \
	  "Tarcs loop, tt, N = 32: bench loop, run settle (schematic)"

logic:
	$(PYTHON) benches/logic/logic.py

ring:
	TARCS_WORKERS=$(NPROC) signoff sim signoff/tarcs.toml ring --corner tt
	$(PYTHON) doc/plots/plot_tuning.py build/signoff/tarcs.sim.ring/spec/ring/tt/tuning.csv doc/plots/tuning_tt.png

agree:
	TARCS_WORKERS=$(NPROC) signoff sim signoff/tarcs.toml loop --corner tt
	@grep -hE "^(step_err_pct|transistors_cycle|transistors_still|model_cycle|model_start|fit_)" build/signoff/tarcs.sim.loop/spec/loop/tt/command.log

clean:
	rm -rf $(BUILD)
