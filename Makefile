PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff

SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0

RTL := rtl/ppg_seq.sv

.PHONY: all setup build layout layout-plot logic flow ramp bench blocks corners crossed powerup trim27 split-records model-records plots test check signoff clean

# QUICK START
# `make` sets up what it needs on a fresh machine and runs the ramp bench at tt; each stage prints a
# line as it starts, the bench's log goes to build/logs/ramp_tt.log and its rows end the output.
all:
	@echo "make: [1/4] Python packages of requirements.txt"
	@$(MAKE) -s setup
	@echo "make: [2/4] sequencer for co-simulation and as kit cells, gate-stress measures"
	@$(MAKE) -s build
	@echo "make: [3/4] sampler core layout"
	@$(MAKE) -s layout
	@echo "make: [4/4] ramp bench at tt on the extracted core, one warm-up and nine charge levels"
	@mkdir -p build/logs
	@$(SIGNOFF) sim signoff/ppgchannel.toml ramp --corner tt --samples 0 --out build/ramp > build/logs/ramp_tt.log 2>&1 \
	  || { tail -n 20 build/logs/ramp_tt.log; echo "make: the ramp bench failed, see build/logs/ramp_tt.log"; exit 1; }
	@$(PYTHON) scripts/ramp_summary.py build/ramp

# The stamp is remade when requirements.txt changes.
setup: build/.requirements

build/.requirements: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r $<
	@touch $@

# LOGIC
build: build/rtl/ppg_seq_cosim.vvp build/rtl/ppg_seq_gates.spice build/stress.inc build/stress_save.inc \
  build/stress_startup.inc build/stress_seq.inc build/stress_seq_save.inc \
  build/stress_drivers.inc build/stress_bootstrap.inc build/stress_sampler.inc

build/rtl/ppg_seq_cosim.vvp: $(RTL) benches/cosim/ppg_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ppg_seq_cosim -o $@ $^

build/rtl/ppg_seq_gates.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top ppg_seq -flatten; \
	  dfflibmap -dont_use *lpflow* -liberty $(LIB_TT); abc -dont_use *lpflow* -liberty $(LIB_TT); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; tee -q -o build/rtl/synth_stat.txt stat -liberty $(LIB_TT); write_json $@"

build/rtl/ppg_seq_gates.spice: build/rtl/ppg_seq_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# SEQUENCER TESTBENCH AND FLOW
# The same commands as the logic and flow benches; the flow runs afresh in build/flow on one thread.
logic:
	$(PYTHON) -m ppgchannel.logicbench --out build/logic

flow:
	$(PYTHON) -m ppgchannel.flowbench --out build/flow --threads 1

# SAMPLER CORE LAYOUT
PYTHON_EXE ?= python3

layout: build/gds/sampler.gds

build/gds/sampler.gds: layout/sampler.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/sampler.py $@

# The picture in doc/plots is committed with this script, which makes it from the built GDS.
layout-plot: build/gds/sampler.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/sampler.gds doc/plots/sampler_layout.png

# GATE STRESS MEASURES
# The nets are the bench's, on the ports of ppg_channel as benches/channel_bench.inc wires them.
BENCH_NETS := vdd,0,iref,vcm,pd_p,pd_n,hold_p,hold_n,trim5,trim4,trim3,trim2,trim1,trim0,clk,rst_n,led,hold,adc_rst
BLOCKS := $(addprefix circuits/,biasgen.spice integrator.spice trimdac.spice drivers.spice bootstrap.spice sampler.spice)

# The sequencer runs as RTL through d_cosim in these decks, so it is left outside. The ramp and
# start-up decks save only the nodes that the measures read (stress_save.inc), not every node.
build/stress.inc build/stress_save.inc &: circuits/ppg_channel.spice $(BLOCKS) scripts/stress_measures.py
	@mkdir -p build
	$(PYTHON) scripts/stress_measures.py build/stress.inc circuits/ppg_channel.spice $(BLOCKS) --nets $(BENCH_NETS) \
	  --outside ppg_seq --save build/stress_save.inc

# The start-up deck has no post script, so its measures print their own largest value.
build/stress_startup.inc: circuits/ppg_channel.spice $(BLOCKS) scripts/stress_measures.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/stress_measures.py $@ circuits/ppg_channel.spice $(BLOCKS) --nets $(BENCH_NETS) \
	  --outside ppg_seq --worst gate_stress_v

# The power deck runs the sequencer as kit cells; these measures cover their MOSFETs alone.
SEQ_NETS := vdd,0,clk,rst_n,xdut.rst_int,led,xdut.s1,xdut.s2s,xdut.s2f,hold,adc_rst

build/stress_seq.inc build/stress_seq_save.inc &: build/rtl/ppg_seq_gates.spice scripts/stress_measures.py
	@mkdir -p build
	$(PYTHON) scripts/stress_measures.py build/stress_seq.inc $< $(SC_HD)/spice/sky130_fd_sc_hd.spice --top ppg_seq \
	  --instance xdut.xseq --nets $(SEQ_NETS) --worst seq_stress_v --save build/stress_seq_save.inc

# The drivers block bench measures its three blocks alone, on its own nets.
build/stress_drivers.inc: circuits/drivers.spice scripts/stress_measures.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/stress_measures.py $@ $< --top drivers --instance xdrv --worst drivers_stress_v \
	  --nets vdd,0,vcm,clk,rst_int,s1,s2s,s2f,hold,g_rst,g_cm1,g_cm2,g_s2f,g_s2s,g_s3,g_s4

build/stress_bootstrap.inc: circuits/bootstrap.spice scripts/stress_measures.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/stress_measures.py $@ $< --top bootstrap --instance xboot --worst bootstrap_stress_v \
	  --nets vdd,0,s1,out_p,out_n,g1_p,g1_n

build/stress_sampler.inc: circuits/sampler.spice scripts/stress_measures.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/stress_measures.py $@ $< --top sampler --instance xsamp --worst sampler_stress_v \
	  --nets 0,vcm,out_p,out_n,hold_p,hold_n,g1_p,g1_n,g_s2f,g_s2s,g_s3,g_s4

# BENCHES
# SAMPLES=12 adds the trim bench's mismatch samples, which run eight at a time.
ramp: setup build layout
	$(SIGNOFF) sim signoff/ppgchannel.toml ramp --corner $(CORNER)

bench: setup build layout
	$(SIGNOFF) sim signoff/ppgchannel.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# BLOCK BENCHES
# They judge no row, so they run here and not in signoff run.
BLOCK_BENCHES := integrator_block biasgen_block trimdac_block drivers_block sampler_block
BLOCK_CORNERS := tt ss_cold ff_hot

blocks: setup build layout
	@for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $$corner || exit 1; done; done

# CORNER SWEEP
# Outside CI: sweep/ppgchannel_sweep.toml at the corners that signoff/ppgchannel.toml leaves out,
# JOBS runs at once, in build/corners.
SWEEP_BENCHES := ramp fast stb noise startup trim model
# The iref corners run the trim bench with the bench's reference 20 % low and high, and noise and
# start-up with it high.
IREF_RUNS := $(foreach corner,ss_cold ff_hot,trim.$(corner)_iref8 trim.$(corner)_iref12 noise.$(corner)_iref12 \
  startup.$(corner)_iref12)
CORNER_RUNS ?= $(foreach corner,ss_hot ff_cold,$(addsuffix .$(corner),$(SWEEP_BENCHES))) fast.ss_cold fast.ff_hot \
  model.ss_cold model.ff_hot $(IREF_RUNS)
JOBS ?= 2

# Each run of a sweep goes on one core in its own folder; a failed run is recorded and the others go
# on, and the table step then fails. Arguments: configuration, folder, runs.
define run_sweep
	@mkdir -p $(2)
	-printf '%s\n' $(3) | SIGNOFF=$(SIGNOFF) xargs -P $(JOBS) -n 1 $(PYTHON) sweep/corners.py run \
	  --config $(1) --root $(2)
	$(PYTHON) sweep/corners.py table --config $(1) --root $(2) $(3) --out $(2)/table.md
endef

corners: setup build layout
	$(call run_sweep,sweep/ppgchannel_sweep.toml,build/corners,$(CORNER_RUNS))

# CROSSED CORNERS
# Outside CI: the block benches, stb and noise of sweep/crossed.toml at every corner there, and its
# ramp, trim and start-up benches at the corners that their rows name, run and tabulated as the
# corner sweep is, in build/crossed.
CROSSED_RUNS ?= $(shell $(PYTHON) sweep/corners.py list --config sweep/crossed.toml)

crossed: setup build layout
	$(call run_sweep,sweep/crossed.toml,build/crossed,$(CROSSED_RUNS))

# POWER-UP SEQUENCES
# Outside CI: the start-up bench of sweep/powerup.toml with a 1 ns supply step and rst_n 0.3 us later,
# 20 ns ramps with rst_n 1 or 2 us later and a 5 us ramp with rst_n 1 us later, at tt, ss_cold, ff_hot and
# ff_cold, in build/powerup.
POWERUP_RUNS ?= $(shell $(PYTHON) sweep/corners.py list --config sweep/powerup.toml)

powerup: setup build layout
	$(call run_sweep,sweep/powerup.toml,build/powerup,$(POWERUP_RUNS))

# TRIM TAKEN AT 27 C
# Outside CI: the trim search once at tt (sweep/trim27.toml), then its code held at the locked and
# swept corners and five crossings, each run reading the code from the search's folder. The search
# is rerun every time, so a held code is never older than the circuits.
TRIM27_RUNS ?= $(filter trim_kept.%,$(shell $(PYTHON) sweep/corners.py list --config sweep/trim27.toml))

trim27: setup build layout
	@mkdir -p build/trim27
	rm -rf build/trim27/trim.tt
	-SIGNOFF=$(SIGNOFF) $(PYTHON) sweep/corners.py run --config sweep/trim27.toml --root build/trim27 trim.tt
	-printf '%s\n' $(TRIM27_RUNS) | SIGNOFF=$(SIGNOFF) xargs -P $(JOBS) -n 1 $(PYTHON) sweep/corners.py run \
	  --config sweep/trim27.toml --root build/trim27
	$(PYTHON) sweep/corners.py table --config sweep/trim27.toml --root build/trim27 trim.tt $(TRIM27_RUNS) \
	  --out build/trim27/table.md

# SPLIT SWITCH RECORDS
# Outside CI: the drawn core with the split switch and with S2S tied to S2F (sweep/split.toml), at the
# three corners and over eight fixed mismatch seeds at typical. doc/datasheet.md shows the result.
split-records: setup build layout
	$(SIGNOFF) sim sweep/split.toml split tied --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/split/corners
	$(SIGNOFF) sim sweep/split.toml split tied --corner tt --samples 8 -j $(JOBS) --out build/split/seeds

# MODEL RECORDS
# The model at each corner with the parameters that finished model runs wrote: signoff run for tt,
# where signoff/ppgchannel.toml runs the model bench, and the corner sweep (make corners) for the rest.
# The runs at tt, ss_cold and ff_hot must also hold the transistor transfer that the model is held to.
MODEL_PARAMS ?= build/signoff/ppgchannel/spec/model/tt/model_params.json \
  $(foreach corner,ss_cold ff_hot ss_hot ff_cold,build/corners/model.$(corner)/spec/model/$(corner)/model_params.json)

model-records: setup
	$(PYTHON) scripts/model_records.py $(MODEL_PARAMS) --transfer tt,ss_cold,ff_hot --out doc/model_records.md

# DATASHEET PLOTS
# From the run folders of a finished signoff run of ppgchannel (make signoff) and of make split-records.
# The pictures in doc/plots are committed with this script; PLOT_LABEL names the run on each of them.
PLOT_SPEC ?= build/signoff/ppgchannel/spec
PLOT_LABEL ?= make check run

plots: setup
	$(PYTHON) scripts/plot_datasheet.py --spec $(PLOT_SPEC) --split build/split --label "$(PLOT_LABEL)"

# CHECKS
test: setup
	$(PYTHON) -m pytest -q tests

# The configurations run at once, because the sampler's three short runs would otherwise leave
# most cores idle at the end; each one's output is printed whole when both have finished.
signoff: build layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); rm -f build/logs/signoff_$$name.rc; \
	  ( $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/signoff_$$name.log; rc=$$(cat build/logs/signoff_$$name.rc 2>/dev/null || echo missing); \
	  echo "== $$config: exit $$rc"; [ "$$rc" = 0 ] || status=1; \
	done; echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

check: setup build layout test signoff

clean:
	rm -rf build
