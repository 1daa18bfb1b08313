# -----------------------------------------------------------------------------
# Makefile  Build, benches and tests of the fractional-N PLL
# -----------------------------------------------------------------------------

CORNER  ?= tt
CORES   ?= 6
CONFIG  := signoff/fracpll.toml
PYTHON  ?= python3
COSIM   := build/cosim/pll_ctrl_cosim.so
RTL     := $(wildcard rtl/*.sv)

export TMPDIR := /tmp

.PHONY: all deps cosim loop model-seed model-seeds test unit logic signoff pending plots dco-sweep model lockstats budget bist wireload datasheet flow synth clean

all: cosim

# Python packages the scripts import
deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# Logic in Verilator for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) tb/cosim/pll_ctrl_cosim.sv tb/build_cosim.sh
	bash tb/build_cosim.sh

# Closed loop at one corner: the settling run and the ten-cycle transistor run
# signoff sim exits non-zero while a row of the bench is unmet, so the bench's own
# checks decide.
loop: deps cosim
	-signoff sim $(CONFIG) loop --corner $(CORNER)
	@grep -q '^cpu_minutes = ' build/signoff/fracpll.sim.loop/spec/loop/$(CORNER)/command.log \
	    || { echo "make loop: the loop bench did not finish" >&2; exit 1; }
	@! grep -q '^loop failed: ' build/signoff/fracpll.sim.loop/spec/loop/$(CORNER)/command.log \
	    || { echo "make loop: the loop bench failed its own checks" >&2; exit 1; }

# Behavioural seed of the model at 6.4 GHz (nominal parameters, not fitted)
model-seed: deps cosim
	$(PYTHON) model/run_model.py build/model_seed --cycles 400

# What CI runs
test: unit logic

unit: deps
	$(PYTHON) -m pytest -q tests

# Every check of the bench passes but those in tb/logic_misses.txt.
logic:
	bash tb/run_logic.sh
	@bash tb/check_misses.sh build/logic/bench.log \
	    || { echo "make logic: a check of the logic bench failed" >&2; exit 1; }

signoff: deps cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

plots: deps
	$(PYTHON) doc/plots/plot_dco.py $(DCO_SWEEP_RUN)/spec/dco/tt_temp_125/dco_table.csv doc/plots/dco_tuning_tt.png
	$(PYTHON) benches/plot_lock.py build/signoff/fracpll.sim.loop/spec/loop/tt/settle doc/plots/lock_transient_tt.png

# Every band of the DCO at fine codes 0 and 1023, at tt, ss and ff and both temperature ends
# The dco bench that signoff runs takes only the bands that can reach 4.8 to 6.4 GHz. Here
# each deck, as signoff wrote it, runs again with fullsweep set and signoff's start-up file,
# and its figures over all 128 bands go to doc/dco_sweep.md. signoff sim exits non-zero
# while a row is unmet, so the full runs' own figures decide.
DCO_SWEEP_RUN := build/dco-sweep
dco-sweep: deps
	-signoff sim $(CONFIG) dco --corner tt,ss,ff -j $(CORES) --out $(DCO_SWEEP_RUN)
	ls -d $(DCO_SWEEP_RUN)/spec/dco/*/ | SPICE_USERINIT_DIR=$(abspath $(DCO_SWEEP_RUN)/spice) xargs -P $(CORES) -I{} \
	    sh -c 'cd {} && sed "s/^\.param fullsweep=0\$$/.param fullsweep=1/" run.sp > full.sp && ngspice -b full.sp > full.log 2>&1'
	$(PYTHON) benches/dco_sweep.py --out doc/dco_sweep.md --command "make dco-sweep" $(DCO_SWEEP_RUN)/spec/dco/*/full.log

# Fitted loop model at one corner
# signoff sim exits non-zero while a row is unmet or unmeasured, so the bench's own
# closing figure shows that it ran to the end.
model: deps cosim
	-signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@grep -q '^cpu_minutes = ' build/model/$(CORNER)/spec/model/$(CORNER)/command.log \
	    || { echo "make model: the model bench did not finish" >&2; exit 1; }
	@! grep -q '^model: run .* failed' build/model/$(CORNER)/spec/model/$(CORNER)/command.log \
	    || { echo "make model: a model run failed" >&2; exit 1; }

# Model figures over four noise seeds at one corner, written to doc/model_seeds.md
# MODEL_NOISE_SEED shifts every noise seed of the bench, and 0 is the bench's own draw. The
# runs go one after another. The bench runs its ring points beside its pool, so two
# workers keep a run to three threads. signoff sim exits non-zero while a row is unmet, so
# each run's closing figure shows that it ran to the end.
MODEL_SEEDS         ?= 0 100 200 300
MODEL_SEEDS_WORKERS ?= 2
MODEL_SEEDS_RUN     ?= build/model-seeds/$(CORNER)
model-seeds: deps cosim
	@for offset in $(MODEL_SEEDS); do \
	    MODEL_NOISE_SEED=$$offset BENCH_WORKERS=$(MODEL_SEEDS_WORKERS) \
	        signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_SEEDS_RUN)/offset$$offset; \
	    grep -q '^cpu_minutes = ' $(MODEL_SEEDS_RUN)/offset$$offset/spec/model/$(CORNER)/command.log \
	        || { echo "make model-seeds: the run at seed offset $$offset did not finish" >&2; exit 1; }; \
	done
	$(PYTHON) model/seeds.py --out doc/model_seeds.md --corner $(CORNER) \
	    --command "make model-seeds CORNER=$(CORNER)" --commit "$$(git rev-parse --short HEAD)" \
	    $(foreach offset,$(MODEL_SEEDS),$(offset)=$(MODEL_SEEDS_RUN)/offset$(offset)/spec/model/$(CORNER)/command.log)

# Model lock times over noise seeds at tt, ss and ff, written to doc/lockstats.md
# The ring carries the budget's white and flicker FM and a warming ramp of LOCKSTATS_RAMP
# ppm/us from reset (-9 is 10 C a millisecond).
# MODEL_LOCKSTATS=1 turns the model bench into these cold starts. signoff run never sets it,
# so the bench that CI runs is unchanged. The corners run side by side with CORES shared
# among them, and a corner's fit counts its ring points as one of its workers. signoff sim
# exits non-zero because the model's rows print nothing in this mode, so each corner's
# closing figure shows that it ran to the end.
LOCKSTATS_CORNERS ?= tt,ss,ff
LOCKSTATS_SEEDS   ?= 8
LOCKSTATS_RAMP    ?= -9
LOCKSTATS_RUN     := build/lockstats/run
COMMA             := ,
LOCKSTATS_LIST     = $(subst $(COMMA), ,$(LOCKSTATS_CORNERS))
lockstats: deps cosim
	-corners=$(words $(LOCKSTATS_LIST)); jobs=$$(( $(CORES) / 2 )); \
	[ $$jobs -ge 1 ] || jobs=1; [ $$jobs -le $$corners ] || jobs=$$corners; \
	workers=$$(( $(CORES) / jobs )); \
	echo "make lockstats: $$jobs of $$corners corners side by side, $$workers workers each"; \
	MODEL_LOCKSTATS=1 MODEL_LOCKSTATS_SEEDS=$(LOCKSTATS_SEEDS) MODEL_LOCKSTATS_RAMP=$(LOCKSTATS_RAMP) MODEL_WORKERS=$$workers \
	    signoff sim $(CONFIG) model --corner $(LOCKSTATS_CORNERS) -j $$jobs --out $(LOCKSTATS_RUN)
	@for corner in $(LOCKSTATS_LIST); do \
	    grep -q '^cpu_minutes = ' $(LOCKSTATS_RUN)/spec/model/$$corner/command.log \
	        || { echo "make lockstats: the $$corner run did not finish" >&2; exit 1; }; \
	done
	$(PYTHON) model/lockstats.py --out doc/lockstats.md \
	    --command "make lockstats CORES=$(CORES) LOCKSTATS_CORNERS=$(LOCKSTATS_CORNERS) LOCKSTATS_SEEDS=$(LOCKSTATS_SEEDS) LOCKSTATS_RAMP=$(LOCKSTATS_RAMP)" \
	    $(foreach corner,$(LOCKSTATS_LIST),$(LOCKSTATS_RUN)/spec/model/$(corner)/lockstats.json)

# Noise budget at tt, ss and ff: estimates from .noise at frozen points and the ring's
# impulse sensitivity, with the kit's default noise model
BUDGET_RUN := build/budget/run/spec/budget
budget: deps
	signoff sim $(CONFIG) budget --corner tt,ss,ff -j 1 --out build/budget/run
	@for corner in tt ss ff; do \
	    grep -q '^cpu_minutes = ' $(BUDGET_RUN)/$$corner/command.log \
	        || { echo "make budget: the $$corner run did not finish" >&2; exit 1; }; \
	done
	$(PYTHON) model/budget.py report $(BUDGET_RUN)/tt/budget.json $(BUDGET_RUN)/ss/budget.json $(BUDGET_RUN)/ff/budget.json
	$(PYTHON) model/budget_plot.py doc/plots/phase_noise_worst.png \
	    $(BUDGET_RUN)/tt/budget.json $(BUDGET_RUN)/ss/budget.json $(BUDGET_RUN)/ff/budget.json

# Doubled wire loads: the benches that the wire load moves, at 0.15 fF and at 0.3 fF
# The two sets run side by side on four cores each, one thread a bench. signoff sim exits
# non-zero while a row is unmet, so the table's generator decides, and it fails on any run
# that is missing.
WIRELOAD_BENCHES := dco dtc dtc_mc bbpd model loop
WIRELOAD_SIM     := BENCH_WORKERS=1 signoff sim $(CONFIG) $(WIRELOAD_BENCHES) --corner tt,ss,ff -j 4
wireload: deps cosim
	$(WIRELOAD_SIM) --out build/wireload/base > build/wireload-base.log 2>&1 & \
	$(WIRELOAD_SIM) --at cwire=0.3e-15 --out build/wireload/double > build/wireload-double.log 2>&1 & \
	wait
	$(PYTHON) benches/wireload.py --base build/wireload/base --double build/wireload/double --out doc/wireload.md

# Monitor self-test on the model at tt, ss and ff, written to doc/bist.md
# MODEL_BIST=1 turns the model bench into the self-test run. signoff run never sets it, so
# the bench that CI runs is unchanged. The corners run one after another. signoff sim exits
# non-zero because the model's rows print nothing in this mode, so each corner's closing
# figure shows that it ran to the end. The generator writes a failed corner down with its
# reasons and then fails.
BIST_CORNERS ?= tt,ss,ff
BIST_WORKERS ?= 2
BIST_RUN     := build/bist/run
BIST_LIST     = $(subst $(COMMA), ,$(BIST_CORNERS))
bist: deps cosim
	-MODEL_BIST=1 MODEL_WORKERS=$(BIST_WORKERS) \
	    signoff sim $(CONFIG) model --corner $(BIST_CORNERS) -j 1 --out $(BIST_RUN)
	@for corner in $(BIST_LIST); do \
	    grep -q '^cpu_minutes = ' $(BIST_RUN)/spec/model/$$corner/command.log \
	        || { echo "make bist: the $$corner run did not finish" >&2; exit 1; }; \
	done
	$(PYTHON) model/bist.py --out doc/bist.md \
	    --command "make bist BIST_CORNERS=$(BIST_CORNERS) BIST_WORKERS=$(BIST_WORKERS)" \
	    $(foreach corner,$(BIST_LIST),$(BIST_RUN)/spec/model/$(corner)/bist.json)

# Stock ORFS flow of the logic to a routed block, with its slack, violations,
# power from a dump of the locked loop, and area: the flow bench outside sign-off
flow:
	$(PYTHON) benches/flow.py --work build/flow

# Instance count of the logic on the flow's slow asap7 libraries, a module a line
synth:
	bash flow/synth.sh build/synth

# Not built yet (listed in signoff/pending)
datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
