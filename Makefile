# ==============================================================================
# Makefile    netlists, benches, trim and tests of ammonite-pipe
# ==============================================================================

SHELL       := /bin/bash
ROOT        := $(abspath .)
BUILD       := build
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
OSDI        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
MODELS      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

CELLS       := sample_switch mdac_caps csamp strongarm dac_switches vcmi_gen phase_gen
NETLISTS    := $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists rtl venv spiceinit sim test check
all: netlists rtl venv spiceinit

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top .subckt; it is restored so that the upper levels can include it
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem-home/.xschem
	HOME=$(BUILD)/xschem-home xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# ------------------------------------------------------------------------------
# Conversion logic for d_cosim
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/conv_ctrl.vvp

$(BUILD)/rtl/conv_ctrl.vvp: rtl/conv_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Python for the measurements
# ------------------------------------------------------------------------------

venv: $(BUILD)/venv/.done

$(BUILD)/venv/.done: requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv netlists
	$(BUILD)/venv/bin/python -m unittest discover -s tests -t . -v

check: all
	signoff run signoff/adc.toml

# ------------------------------------------------------------------------------
# ngspice start-up file for hand runs
# ------------------------------------------------------------------------------

spiceinit: $(BUILD)/spiceinit/.spiceinit

$(BUILD)/spiceinit/.spiceinit: Makefile
	@mkdir -p $(@D)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set norefvalue'; \
	  for f in $(OSDI)/*.osdi; do echo "osdi $$f"; done; \
	  echo 'setcs sourcepath = ( $$sourcepath $(MODELS) )'; } > $@

# One deck by hand, in its own run folder, at a locked corner:
#   make sim DECK=benches/blocks/x.sp CORNER=ss_cold
# The deck's typical model sections are swapped for the corner's, and the corner's
# temperature and supply are appended, as signoff does with its own header.
CORNER      ?= tt
corner_tt      := tt typ typ 27 1.2
corner_ss_cold := ss wcs wcs -40 1.08
corner_ff_hot  := ff bcs bcs 85 1.32

# crossings inside the specification's ranges, outside the locked corners
corner_ss_fast_cold := ss typ typ -40 1.32
corner_ff_slow_hot  := ff typ typ 85 1.08
corner_ss_cold_bcs  := ss bcs bcs -40 1.08
corner_ff_hot_wcs   := ff wcs wcs 85 1.32
# the corners of signoff/crossings.toml, where process, supply and temperature add up
corner_ss_hot   := ss wcs wcs 85 1.08
corner_tt_hot   := tt typ typ 85 1.2
corner_ff_cold  := ff bcs bcs -40 1.32
corner_words    = $(or $(corner_$(CORNER)),$(error unknown CORNER $(CORNER)))
RUN_DIR         = $(ROOT)/$(BUILD)/run/$(basename $(notdir $(DECK)))-$(CORNER)

sim: all
	@test -n "$(DECK)" || { echo "DECK is not set"; exit 2; }
	@mkdir -p $(RUN_DIR)
	@set -- $(corner_words); \
	sed -e "s|\$$ROOT|$(ROOT)|g" -e "s/mos_tt/mos_$$1/; s/res_typ/res_$$2/; s/cap_typ/cap_$$3/" \
	    -e '/^\.end[[:space:]]*$$/d' $(DECK) > $(RUN_DIR)/deck.sp; \
	printf '.temp %s\n.param vdd=%s\n.end\n' $$4 $$5 >> $(RUN_DIR)/deck.sp
	cd $(RUN_DIR) && SPICE_USERINIT_DIR=$(ROOT)/$(BUILD)/spiceinit PDK=ihp-sg13g2 \
	  ngspice -b deck.sp > run.log 2>&1; status=$$?; times > cpu.txt; \
	  echo "ngspice CPU time, user and system: $$(tail -1 cpu.txt)"; \
	  grep -E '^[a-z_0-9]+ *= ' run.log | head -60; \
	  grep -E '^(Error|ERROR)|Timestep too small|failed!' run.log | head -5; exit $$status

# ------------------------------------------------------------------------------
# Recorded runs, committed in doc/runs with their failures
# ------------------------------------------------------------------------------

RUNS := doc/runs
.PHONY: record-crossed record-deadline record-stage-gain record-stages record-settle record-stress record-threshold record-comparator record-ramp-time record-solver record-solver-ramp record-step trim

record-stage-gain: all
	@mkdir -p $(RUNS)
	signoff sim signoff/adc.toml stage_gain --corner tt,ss_cold,ff_hot 2>&1 | tee $(RUNS)/stage_gain_corners.txt

# Stages 1 to 4 of the whole core, each behind its predecessor, at tt and
# ss_cold, and again with the input common mode 0.1 V lower, which moves the
# common mode that stage 2 samples (ammonite/stages.py).
STAGES_RUN := $(BUILD)/stages
record-stages: all
	@mkdir -p $(RUNS) $(STAGES_RUN)
	grep -qx '.param stage1_shift=0' benches/stages.sp
	sed -e 's/^\.param stage1_shift=0$$/.param stage1_shift=-0.1/' benches/stages.sp > $(STAGES_RUN)/stages_shifted.sp
	for corner in tt ss_cold; do \
	  $(MAKE) -s sim DECK=benches/stages.sp CORNER=$$corner > $(STAGES_RUN)/stages-$$corner.log 2>&1 & \
	  $(MAKE) -s sim DECK=$(STAGES_RUN)/stages_shifted.sp CORNER=$$corner > $(STAGES_RUN)/stages_shifted-$$corner.log 2>&1 & \
	  wait; \
	done
	set -o pipefail; { for corner in tt ss_cold; do \
	    echo "== $$corner"; grep -h '^ngspice CPU' $(STAGES_RUN)/stages-$$corner.log $(STAGES_RUN)/stages_shifted-$$corner.log; \
	    $(BUILD)/venv/bin/python -m ammonite.stages --dir $(BUILD)/run/stages-$$corner --shifted $(BUILD)/run/stages_shifted-$$corner || exit 1; \
	  done; } 2>&1 | tee $(RUNS)/stages.txt

record-settle: all
	@mkdir -p $(RUNS)
	$(MAKE) -s sim DECK=benches/blocks/sample_switch_settle.sp CORNER=ss_cold 2>&1 | tee $(RUNS)/sample_switch_settle_ss_cold.txt

# Largest gate-source, gate-drain and gate-bulk voltage of every MOS over the
# twelve cycles after start-up at ff_hot, the highest supply.
record-stress: all
	@mkdir -p $(RUNS)
	set -o pipefail; { $(MAKE) -s sim DECK=benches/stress.sp CORNER=ff_hot; \
	  $(BUILD)/venv/bin/python -m ammonite.stress $(ROOT)/$(BUILD)/run/stress-ff_hot --from 80n --stop 200n; \
	} 2>&1 | tee $(RUNS)/stress_ff_hot.txt

record-threshold: all
	@mkdir -p $(RUNS)
	signoff sim signoff/adc.toml threshold --corner tt,ss_cold 2>&1 | tee $(RUNS)/threshold.txt

# Comparator thresholds and deadline margins behind the real phase_gen, one
# corner after another, with the CPU time of each ngspice run.
COMPARATOR_FIGURES := ^(threshold_|decided_(above|below)|margin_|strobe_after_pull|pull_left|missing|sampling_edge|strobe_edges|deadline_missing)
record-comparator: all
	@mkdir -p $(RUNS)
	set -o pipefail; { for corner in tt ss_cold ff_hot; do \
	    echo "== $$corner"; \
	    $(MAKE) -s sim DECK=benches/blocks/strongarm_threshold.sp CORNER=$$corner | grep '^ngspice CPU' || exit 1; \
	    grep -E '$(COMPARATOR_FIGURES)' $(BUILD)/run/strongarm_threshold-$$corner/run.log; \
	  done; } 2>&1 | tee $(RUNS)/comparator_threshold.txt

# Deadline latch behind the real phase_gen at the locked corners and the
# crossings, two runs at a time, then the time constant and window of each.
DEADLINE_CORNERS := tt ss_cold ff_hot ss_fast_cold ff_slow_hot ss_cold_bcs ff_hot_wcs
DEADLINE_RUN     := $(BUILD)/run/strongarm_deadline
record-deadline: all
	@mkdir -p $(RUNS)
	printf '%s\n' $(DEADLINE_CORNERS) | xargs -P 2 -I @ \
	  $(MAKE) -s sim DECK=benches/blocks/strongarm_deadline.sp CORNER=@ > /dev/null 2>&1 || true
	set -o pipefail; { status=0; for corner in $(DEADLINE_CORNERS); do \
	    echo "== $$corner"; \
	    echo "ngspice CPU time, user and system: $$(tail -1 $(DEADLINE_RUN)-$$corner/cpu.txt)"; \
	    grep -E '^search_threshold|Timestep too small|^Error' $(DEADLINE_RUN)-$$corner/run.log; \
	    $(BUILD)/venv/bin/python -m ammonite.deadline $(DEADLINE_RUN)-$$corner --cycles 20 || status=1; \
	  done; exit $$status; } 2>&1 | tee $(RUNS)/deadline.txt

# The ramp at ss_cold alone, one thread, with the CPU time of its ngspice run
# and the ramp's own figures; the ramp's minutes in signoff/adc.toml are at
# least twice that time.
record-ramp-time: all
	@mkdir -p $(RUNS)
	set -o pipefail; { $(MAKE) -s sim DECK=benches/ramp.sp CORNER=ss_cold; \
	  $(BUILD)/venv/bin/python -m ammonite.post ramp --dir $(ROOT)/$(BUILD)/run/ramp-ss_cold --from 82n --samples 128; \
	} 2>&1 | tee $(RUNS)/ramp_time_ss_cold.txt

# The stage_gain bench at tt with the benches' solver settings (trapezoidal, 35 ps
# step limit, trtol 7) and with a 10 ps step limit and the trtol of 1 that the
# logic bridges set, so that stage-1 and stage-2 figures and the supply power of
# the two can be compared.
SOLVER := $(BUILD)/solver
record-solver: all
	@mkdir -p $(RUNS) $(SOLVER)
	cp benches/stage_gain.sp $(SOLVER)/solver_bench.sp
	sed -e 's/^\.tran 100p 152n 0 35p uic$$/.tran 100p 152n 0 10p uic/' \
	    -e '/^set xtrtol=7$$/d' benches/stage_gain.sp > $(SOLVER)/solver_reference.sp
	{ for deck in solver_bench solver_reference; do \
	    echo "== $$deck"; grep -h -E '^\.option|^\.tran|^set xtrtol' $(SOLVER)/$$deck.sp; \
	    $(MAKE) -s sim DECK=$(SOLVER)/$$deck.sp CORNER=tt; \
	    $(BUILD)/venv/bin/python -m ammonite.post stage_gain --dir $(ROOT)/$(BUILD)/run/$$deck-tt --from 82n; \
	  done; } 2>&1 | tee $(RUNS)/solver_tt.txt

# The first 260 ns of the ramp bench at tt with its solver settings (trapezoidal,
# 30 ps, trtol 7, KLU, abstol 1 nA, from a power-up), with Sparse, its former
# solver, with gear at the trtol of 1 that the logic bridges set (an earlier
# setting), with a 50 ps step limit, and with a 10 ps limit at trtol 1 and the
# default abstol of 1 pA as the reference, all side by side: CPU, time points,
# and the held residues of stages 1 to 3 against the reference
# (ammonite/solver.py). Each variant's deck must differ from the bench's.
SOLVER_RAMP := bench sparse gear_trtol1 trap_50p reference
RAMP_OPTION := .option method=trap rshunt=1e12 klu abstol=1e-9
RAMP_BENCH  := .tran 100p 1410n 0 30p uic
RAMP_TRAN   := .tran 100p 260n 0 30p uic
record-solver-ramp: all
	@mkdir -p $(RUNS) $(SOLVER)
	grep -qx '$(RAMP_OPTION)' benches/ramp.sp
	grep -qx '$(RAMP_BENCH)' benches/ramp.sp
	for variant in $(SOLVER_RAMP); do \
	  sed -e 's/^$(RAMP_BENCH)$$/$(RAMP_TRAN)/' \
	      -e 's/^\.save .*/.save v(xadc.xcore.r1p) v(xadc.xcore.r1n) v(xadc.xcore.r2p) v(xadc.xcore.r2n) v(xadc.xcore.r3p) v(xadc.xcore.r3n)/' \
	      -e '/^meas tran residue1_mv/d' \
	      -e 's/^run$$/run\nrusage all\nwrdata held.txt v(xadc.xcore.r1p)-v(xadc.xcore.r1n) v(xadc.xcore.r2p)-v(xadc.xcore.r2n) v(xadc.xcore.r3p)-v(xadc.xcore.r3n)/' \
	      benches/ramp.sp > $(SOLVER)/ramp_$$variant.sp; \
	done
	sed -i -e 's/^$(RAMP_OPTION)$$/.option method=trap rshunt=1e12 abstol=1e-9/' $(SOLVER)/ramp_sparse.sp
	sed -i -e 's/^$(RAMP_OPTION)$$/.option method=gear rshunt=1e12 klu abstol=1e-9/' -e '/^set xtrtol=7$$/d' $(SOLVER)/ramp_gear_trtol1.sp
	sed -i -e 's/^$(RAMP_TRAN)$$/.tran 100p 260n 0 50p uic/' $(SOLVER)/ramp_trap_50p.sp
	sed -i -e 's/^$(RAMP_OPTION)$$/.option method=trap rshunt=1e12 klu/' \
	       -e 's/^$(RAMP_TRAN)$$/.tran 100p 260n 0 10p uic/' -e '/^set xtrtol=7$$/d' $(SOLVER)/ramp_reference.sp
	for variant in $(filter-out bench,$(SOLVER_RAMP)); do \
	  if cmp -s $(SOLVER)/ramp_bench.sp $(SOLVER)/ramp_$$variant.sp; then echo "ramp_$$variant is the bench's deck"; exit 1; fi; \
	done
	for variant in $(SOLVER_RAMP); do \
	  $(MAKE) -s sim DECK=$(SOLVER)/ramp_$$variant.sp CORNER=tt > $(SOLVER)/ramp_$$variant.log 2>&1 & \
	done; wait
	set -o pipefail; { for variant in $(SOLVER_RAMP); do \
	    echo "== ramp_$$variant"; grep -h -E '^\.option|^\.tran|^set xtrtol' $(SOLVER)/ramp_$$variant.sp; \
	  done; \
	  $(BUILD)/venv/bin/python -m ammonite.solver $(BUILD)/run/ramp_reference-tt \
	    $(BUILD)/run/ramp_bench-tt $(BUILD)/run/ramp_sparse-tt $(BUILD)/run/ramp_gear_trtol1-tt $(BUILD)/run/ramp_trap_50p-tt; \
	} 2>&1 | tee $(RUNS)/solver_ramp_tt.txt

# Stage-1 residue against time from release at the three corners, from the
# record-stage-gain runs, with the freeze and the first peak marked.
record-step: record-stage-gain
	$(BUILD)/venv/bin/python -m ammonite.plot_step --out doc/step_response.png \
	  tt=$(BUILD)/signoff/adc.sim.stage_gain/spec/stage_gain/tt \
	  ss_cold=$(BUILD)/signoff/adc.sim.stage_gain/spec/stage_gain/ss_cold \
	  ff_hot=$(BUILD)/signoff/adc.sim.stage_gain/spec/stage_gain/ff_hot

# Each block's shortest bench once at the crossings of supply, temperature
# and process that the specification's ranges allow (corner_* above: slow
# transistors at -40 C and 1.32 V, fast ones at 85 C and 1.08 V, the locked
# corners with the passives at the opposite extreme, and the three corners
# of signoff/crossings.toml). A run that fails is recorded with its exit
# status and the target goes on.
CROSSINGS := ss_fast_cold ff_slow_hot ss_cold_bcs ff_hot_wcs ss_hot tt_hot ff_cold
CROSSED   := benches/blocks/sample_switch_settle.sp benches/blocks/dac_settle.sp \
             benches/blocks/strongarm_power.sp benches/blocks/vcmi_disturb.sp \
             benches/blocks/phase_timing.sp benches/stage_gain.sp
record-crossed: all
	@mkdir -p $(RUNS)
	{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice || echo ', with uncommitted schematics')"; \
	  for deck in $(CROSSED); do for corner in $(CROSSINGS); do \
	    echo; echo "== $$(basename $$deck .sp) at $$corner"; \
	    $(MAKE) -s sim DECK=$$deck CORNER=$$corner 2>&1; \
	    status=$${PIPESTATUS[0]}; \
	    if [ $$deck = benches/stage_gain.sp ] && [ $$status = 0 ]; then \
	      $(BUILD)/venv/bin/python -m ammonite.post stage_gain --dir $(ROOT)/$(BUILD)/run/stage_gain-$$corner --from 82n 2>&1; \
	      status=$$?; fi; \
	    echo "exit status $$status"; \
	  done; done; } 2>&1 | tee $(RUNS)/crossed_corners.txt

trim: all
	@mkdir -p $(RUNS)
	rm -rf build/signoff/adc.sim.trim
	set -o pipefail; signoff sim signoff/adc.toml trim --corner tt 2>&1 | tee $(RUNS)/trim.txt
	test -s build/signoff/adc.sim.trim/spec/trim/tt/trim.spice || { echo "the trim search wrote no trim.spice"; exit 1; }
	{ echo "== every figure of the search"; grep -E '^[a-z0-9_]+ = ' build/signoff/adc.sim.trim/spec/trim/tt/command.log; } >> $(RUNS)/trim.txt
	cp build/signoff/adc.sim.trim/spec/trim/tt/trim.spice spice/trim.spice
