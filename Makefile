VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

L ?= 0.45,0.5,0.6,1.0,2.0,4.0,5.0,6.0,7.5,8.0,10.0,50.0,70.0
CORNER ?= tt
T ?=
VDD ?=
SEED ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_SOURCES := spice tb rtl layout isecop model flow signoff tests Makefile requirements.txt
SIM_AT := $(if $(T),--at temp=$(T)) $(if $(VDD),--at vdd=$(VDD))

RAMPS ?= 1u,10m
comma := ,

.PHONY: all env tables sequencer sim trim flow test pytest signoff pending runs runs-ramp runs-test runs-clock runs-shifter runs-rate runs-power runs-ripple runs-vddl runs-vddl-late model datasheet datasheet-check curves layout clean

all: sequencer

env: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables: env
	$(PYTHON) -m isecop.tables --length $(L) --out build/tables

STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer.vvp build/sequencer/sequencer_powerup.vvp

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl isecop/stdcell_netlist.py $(VENV)/installed
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl
	$(PYTHON) -m isecop.stdcell_netlist build/sequencer/sequencer.json --top sequencer -o $@

# Icarus answers 'sorry' to the cells' ifnone specify paths and drops those delays
build/sequencer/sequencer.vvp: build/sequencer/sequencer.spice tb/sequencer_cosim.v
	iverilog -g2012 -s sequencer_cosim -o $@ tb/sequencer_cosim.v build/sequencer/sequencer.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v > build/sequencer/iverilog.log 2>&1 \
		|| { cat build/sequencer/iverilog.log; exit 1; }

# The co-simulation image of the late-VDDL run, with the flops held in a power-up
# state until the first CLK edge from 205 us, when VDDL is up: pointer 5, SAMPLE
# with A0 and B0 set (two cells of one pair), DRIVE 1010 (B0 and B2 drive, so
# B0 would sample its own output) and TEST set, which VALID rejects. The next
# state is B1 sampling, and the logic bench covers every other power-up state.
POWERUP_STATE := 16'hA235
POWERUP_RELEASE_NS := 205000

build/sequencer/sequencer_powerup.vvp: build/sequencer/sequencer.spice tb/sequencer_cosim.v
	iverilog -g2012 -s sequencer_cosim -DPOWERUP_STATE="$(POWERUP_STATE)" -DPOWERUP_RELEASE_NS=$(POWERUP_RELEASE_NS) \
		-o $@ tb/sequencer_cosim.v build/sequencer/sequencer.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v > build/sequencer/iverilog_powerup.log 2>&1 \
		|| { cat build/sequencer/iverilog_powerup.log; exit 1; }

sim: env sequencer build/layout/copier_bank.gds
	@echo "make sim: tb/macro.sp at $(CORNER)$(if $(T), $(T) C)$(if $(VDD), $(VDD) V), reset and two refresh rounds with every"
	@echo "analog block as transistors, one ngspice thread; about 5 to 8 minutes, printed when it ends"
	signoff sim signoff/isecop.toml macro --corner $(CORNER) --samples 0 $(SIM_AT)

trim: env
	$(PYTHON) -m isecop.trim run --seed $(SEED)

# The stock ORFS flow on the sequencer RTL, from scratch each time because ORFS
# does not track changes to its design configuration.
FLOW_WORK := build/flow

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/sequencer.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2

test: pytest signoff datasheet-check pending

pytest: env sequencer
	$(PYTHON) -m pytest -q tests

# the commit of the run, for the datasheet, since signoff's report hashes only
# the netlists, decks and patches among its inputs; the recorded runs and the
# documents may change while it runs
signoff: sequencer build/layout/copier_bank.gds
	@mkdir -p build/signoff
	@{ git rev-parse --short=7 HEAD; git status --porcelain --untracked-files=no -- $(SIGNOFF_SOURCES) \
	  | sed -n '1s/.*/with uncommitted changes/p'; } \
	  | paste -sd' ' > build/signoff/commit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# recorded in doc/runs.rst, outside CI
# The startup row's 300 us is set for a 100 us ramp, which a 10 ms ramp cannot
# meet, so signoff's exit status is ignored here and every run must give a figure.
runs-ramp: sequencer
	-signoff sim signoff/isecop.toml startup -j 1 --corner ss --at vdd=2.7 --at ramp=$(RAMPS) --out build/runs/ramp_ss
	-signoff sim signoff/isecop.toml startup -j 1 --corner ff --at vdd=3.6 --at ramp=$(RAMPS) --out build/runs/ramp_ff
	@runs=$$(cat build/runs/ramp_ss/spec/values.csv build/runs/ramp_ff/spec/values.csv | grep -c '^startup,'); \
	test $$runs -eq $$((2 * $(words $(subst $(comma), ,$(RAMPS))))) \
	  || { echo "runs-ramp: $$runs ramp runs gave a settle time"; exit 1; }

# Whole-macro runs on the extracted bank, through tb/runs.toml. Each is stamped
# with the commit it starts at, and fails when signoff does or when its log
# lacks one of the figures that doc/runs.json then records.
RUNS_SIM := signoff sim tb/runs.toml -j 1 --samples 0
RUNS_RECORD := $(PYTHON) -m isecop.runs
SHIFTER_COPY := build/runs/shifter_copy
SHIFTER_FIGURES := copy_error_transient_pct a1_gate_open_ns bus_gap_min_ns bus_gap_max_ns bus_closings \
	bus_overlap_count gate_order_violations

runs: runs-ramp runs-test runs-clock runs-shifter runs-rate runs-power runs-ripple runs-vddl runs-vddl-late

runs-test: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp test_running
	$(RUNS_SIM) test_mode --corner tt --out build/runs/test_running
	$(RUNS_RECORD) record test_running test_mode test_start_slot test_end_slot test_start_edges \
	  test_end_edges test_reading_error_pct held_through_test_error_pct copy_error_transient_pct
	$(RUNS_RECORD) stamp test_stopped
	$(RUNS_SIM) clock_stop --corner tt --at gap=200u --at test_on=140u --at test_off=220u --out build/runs/test_stopped
	$(RUNS_RECORD) record test_stopped clock_stop test_stopped_ua test_steering_peak_v \
	  test_steering_restart_v droop_pct hold_droop_mv_per_ms

runs-clock: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp clock_stop_ff
	$(RUNS_SIM) clock_stop --corner ff --at gap=1m --out build/runs/clock_stop_ff
	$(RUNS_RECORD) record clock_stop_ff clock_stop gap_us droop_pct droop_rate_pct_per_ms \
	  hold_droop_mv_per_ms gap_limit_us gap_limit_extrapolated

# CLK at 200 and 50 kHz, the ends of the range that the datasheet gives
RATE_FIGURES := clock_khz copy_error_round1_pct copy_error_round2_pct valid_after_reset_us

runs-rate: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp clock_200k_tt
	$(RUNS_SIM) clock_rate --corner tt --at period=5u --out build/runs/clock_200k_tt
	$(RUNS_RECORD) record clock_200k_tt clock_rate $(RATE_FIGURES)
	$(RUNS_RECORD) stamp clock_200k_ss
	$(RUNS_SIM) clock_rate --corner ss --at period=5u --out build/runs/clock_200k_ss
	$(RUNS_RECORD) record clock_200k_ss clock_rate $(RATE_FIGURES)
	$(RUNS_RECORD) stamp clock_50k_ff
	$(RUNS_SIM) clock_rate --corner ff --at period=20u --out build/runs/clock_50k_ff
	$(RUNS_RECORD) record clock_50k_ff clock_rate $(RATE_FIGURES)

# VDDL lost for 1 ms mid-round
VDDL_FIGURES := bus_pairs passed_over_slots vddl_glitch_fc recovered_error_pct

runs-vddl: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp vddl_loss
	$(RUNS_SIM) vddl_loss --corner tt --out build/runs/vddl_loss
	$(RUNS_RECORD) record vddl_loss vddl_loss $(VDDL_FIGURES)

runs-vddl-late: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp vddl_late
	$(RUNS_SIM) vddl_late --corner tt --out build/runs/vddl_late
	$(RUNS_RECORD) record vddl_late vddl_late $(VDDL_FIGURES)

# VDDA ramped under loads that already stand at 1.5 V
runs-power: sequencer build/layout/copier_bank.gds
	for corner in tt ss ff; do \
	  $(RUNS_RECORD) stamp power_up_$$corner && \
	  $(RUNS_SIM) power_up --corner $$corner --out build/runs/power_up_$$corner && \
	  $(RUNS_RECORD) record power_up_$$corner power_up power_up_sink_peak_ua power_up_sink_clear_vdda_v \
	  || exit 1; done

# 300 mV of 1 MHz on VDDA at tt, at the four phases of the ripple rows
runs-ripple: sequencer build/layout/copier_bank.gds
	for phase in 0 45 90 135; do \
	  $(RUNS_RECORD) stamp ripple_300mv_$$phase && \
	  $(RUNS_SIM) ripple --corner tt --at amplitude=0.3 --at fripple=1e6 --at phase=$$phase \
	    --out build/runs/ripple_300mv_$$phase && \
	  $(RUNS_RECORD) record ripple_300mv_$$phase ripple master_pp_pct output_error_pct \
	  || exit 1; done

# The slowed shifter is a patch on a copy of the project, never on this tree.
runs-shifter: sequencer build/layout/copier_bank.gds
	$(RUNS_RECORD) stamp shifter_unpatched
	$(RUNS_SIM) shifter --corner tt --out build/runs/shifter_unpatched
	$(RUNS_RECORD) record shifter_unpatched shifter $(SHIFTER_FIGURES)
	rm -rf $(SHIFTER_COPY)
	mkdir -p $(SHIFTER_COPY)/build
	rsync -a --exclude=/build --exclude=/.git ./ $(SHIFTER_COPY)/
	cp -r build/sequencer build/layout $(SHIFTER_COPY)/build/
	cd $(SHIFTER_COPY) && patch -p1 < tests/cases/slow_shifter.patch
	$(RUNS_RECORD) stamp shifter_patched
	cd $(SHIFTER_COPY) && $(RUNS_SIM) shifter --corner tt --out $(CURDIR)/build/runs/shifter_patched
	$(RUNS_RECORD) record shifter_patched shifter $(SHIFTER_FIGURES)

MODEL_SOURCES := model/reference.sv model/trim_dac.sv model/master_mirror.sv model/memory_cell.sv \
	model/copier_bank.sv model/isecop.sv model/copy_bench.sv rtl/sequencer.sv

# the model bench compiles its own copy in its run folder, so this image only shows that the model builds
model: sequencer build/model/isecop.vvp build/layout/copier_bank.gds
	signoff sim signoff/isecop.toml model --corner tt --samples 0

build/model/isecop.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -s copy_bench -o $@ $(MODEL_SOURCES)

# figures of the last signoff run of each configuration, the recorded runs and
# doc/curves.json; nothing is simulated here but the sequencer's latencies
datasheet: env
	$(PYTHON) -m isecop.datasheet

# the generator on the run just made, written under build/ so that the
# committed datasheet keeps the run that it names
datasheet-check: env
	$(PYTHON) -m isecop.datasheet -o build/datasheet.rst

# the datasheet's curves at tt, about 8 minutes of CPU, most of it the macro
curves: sequencer build/layout/copier_bank.gds
	$(PYTHON) -m isecop.curves

layout: env
	$(PYTHON) layout/copier_bank.py
	signoff run signoff/copier_bank.toml --only drc,lvs,pex -v
	$(PYTHON) -m isecop.coupling

build/layout/copier_bank.gds: layout/copier_bank.py $(VENV)/installed
	$(PYTHON) layout/copier_bank.py

doc/copier_bank_layout.png: layout/plot.py build/layout/copier_bank.gds
	$(PYTHON) layout/plot.py build/layout/copier_bank.gds $@

clean:
	rm -rf build
