# ------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the Brulat macro
# ------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/brulat.toml
CONFIGS := $(CONFIG) signoff/column.toml signoff/macro.toml
GDS     := build/gds/brulat_column_edge.gds
CORES   := $(shell nproc)
MEMORY  := $(shell awk '/MemTotal/ {print int($$2 / 3200000)}' /proc/meminfo)
JOBS    ?= $(shell echo $$(( $(CORES) < $(MEMORY) ? $(CORES) : $(MEMORY) )))

empty :=
space := $(empty) $(empty)
comma := ,

# signoff's post steps call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GENERATED := ip/brulat.sp ip/brulat_column.sp ip/brulat_column_edge.sp benches/split_wireloads.inc benches/brulat_split.inc
STIMULUS  := $(patsubst %,benches/stimulus/%.inc,array_fast array_lp read_fast read_lp power_lp power_fast standby ra_capture)

.PHONY: all venv plots-venv netlists check-generated pytest signoff test typical cell-leakage read-path write-hold \
        mismatch-1000 mismatch-summary column-mismatch column-mismatch-doc plots crossings crossings-doc crossings-wire crossings-wire-doc \
        layout model model-params model-record datasheet-runs datasheet-plots bist-flow bist-picture ffrf-area input-timing \
        input-timing-doc input-timing-ra step-record step-doc step-clean energy-split energy-doc clean

all: netlists

# ------------------------------------------------------------------------
# Python environment, pinned
# ------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

plots-venv: venv requirements-plots.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt

# ------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------
netlists: venv
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_stimulus.py

# The committed outputs must equal what the scripts type out now.
check-generated: netlists
	git diff --exit-code -- $(GENERATED) $(STIMULUS)

# ------------------------------------------------------------------------
# Drawn column and macro, with the macro's LEF
# ------------------------------------------------------------------------
BLOCKS := brulat_timing brulat_ralatch brulat_rdec brulat_wdec brulat_wdrv

layout: venv
	$(PYTHON) layout/brulat_column_edge.py $(GDS)
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done
	$(PYTHON) layout/brulat.py build/gds/brulat.gds build/lef/brulat.lef

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------
pytest: venv
	$(PYTHON) -m pytest -q

# JOBS is one worker a core, as many as 3.2 GB each allows. A macro run
# peaks at 2.5 GB, and the rest leaves room for the second ngspice job that
# the model bench runs of its own.
# Every configuration runs whatever the verdict of the one before.
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=$$?; done; exit $$status

# The pending list is printed whatever the verdict.
test: check-generated pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "Pending items (signoff/pending):"; \
	grep -vE '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

# ------------------------------------------------------------------------
# Working runs at the typical corner
# ------------------------------------------------------------------------
typical: netlists layout
	signoff sim $(CONFIG) array_fast array_lp --corner tt

cell-leakage:
	signoff sim $(CONFIG) cell_leakage --corner ff

write-hold:
	signoff sim $(CONFIG) write_hold --corner ss --at vdd=1.45

read-path:
	signoff sim $(CONFIG) read_path --corner tt

# ------------------------------------------------------------------------
# Cell mismatch, 1,000 samples a case, outside CI
# ------------------------------------------------------------------------
MC_OUT     := build/mc/mismatch
MC_SAMPLES := 1000
MC_SEED    := 0
MC_JOBS    ?= 3
MC_RUNS    := hold_snm=$(MC_OUT)/hold_snm/spec/values.csv \
              write_margin=$(MC_OUT)/write_margin/spec/values.csv
MC_ARGS    := --samples $(MC_SAMPLES) --limits signoff/brulat.limits.toml $(MC_RUNS)

# A run that misses its limit still leaves every value, so signoff's exit
# status is logged and the summary decides whether the record is whole.
mismatch-1000: venv
	@mkdir -p $(MC_OUT)
	@{ echo "date   $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	   echo "commit $$(git rev-parse HEAD)"; \
	   echo "dirty  $$(git status --porcelain --untracked-files=no | wc -l) files"; } > $(MC_OUT)/run.txt
	signoff sim $(CONFIG) hold_snm --samples $(MC_SAMPLES) --seed $(MC_SEED) -j $(MC_JOBS) \
	    --out $(MC_OUT)/hold_snm > $(MC_OUT)/hold_snm.log 2>&1 \
	    || echo "signoff sim exit status $$?" | tee -a $(MC_OUT)/hold_snm.log
	signoff sim $(CONFIG) write_margin --corner sf,fs --samples $(MC_SAMPLES) --seed $(MC_SEED) -j $(MC_JOBS) \
	    --out $(MC_OUT)/write_margin > $(MC_OUT)/write_margin.log 2>&1 \
	    || echo "signoff sim exit status $$?" | tee -a $(MC_OUT)/write_margin.log
	@echo "end    $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(MC_OUT)/run.txt
	$(MAKE) mismatch-summary

mismatch-summary: venv
	$(PYTHON) -m brulat.mismatch $(MC_ARGS) --csv $(MC_OUT)/summary.csv --table $(MC_OUT)/summary.rst

# ------------------------------------------------------------------------
# Column read under mismatch, outside CI
# ------------------------------------------------------------------------
# The row's case, the same read in low-power mode at ss, and the earliest
# DOUT departure at ff, 0 C in both modes, each with signoff's own seeds.
# A case that misses the fast-mode rows of the configuration still leaves
# every value, so the exit status is logged for the record writer to judge.
COLUMN_MC_OUT     := build/mc/column
COLUMN_MC_SAMPLES := 50
COLUMN_MC_SIM     := signoff sim signoff/column.toml column_read --samples $(COLUMN_MC_SAMPLES) -j 2
COLUMN_MC.fast_ss := --corner ss
COLUMN_MC.lp_ss   := --corner ss --at vdd=1.45 --at speed=0
COLUMN_MC.fast_ff := --corner ff --at temp=0
COLUMN_MC.lp_ff   := --corner ff --at vdd=1.65 --at temp=0 --at speed=0
COLUMN_MC_CASES   := fast_ss lp_ss fast_ff lp_ff
column_mc_run      = $(COLUMN_MC_SIM) $(COLUMN_MC.$(1)) --out $(COLUMN_MC_OUT)/$(1)

column-mismatch: venv layout
	@mkdir -p $(COLUMN_MC_OUT)
	@{ echo "date   $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	   echo "commit $$(git rev-parse HEAD)"; \
	   echo "dirty  $$(git status --porcelain --untracked-files=no | wc -l) files"; \
	   $(foreach case,$(COLUMN_MC_CASES),echo "case   $(case) $(call column_mc_run,$(case))";) } > $(COLUMN_MC_OUT)/run.txt
	$(foreach case,$(COLUMN_MC_CASES),$(call column_mc_run,$(case)) > $(COLUMN_MC_OUT)/$(case).log 2>&1 \
	    || echo "signoff sim exit status $$?" | tee -a $(COLUMN_MC_OUT)/$(case).log;)
	@echo "end    $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(COLUMN_MC_OUT)/run.txt
	$(MAKE) column-mismatch-doc

column-mismatch-doc: venv
	$(PYTHON) scripts/column_mismatch.py $(COLUMN_MC_OUT) --samples $(COLUMN_MC_SAMPLES) --doc doc/column_mismatch.rst

plots: plots-venv layout
	$(PYTHON) scripts/plot_mismatch.py $(MC_ARGS) --png doc/mismatch_histogram.png
	$(PYTHON) layout/plot_column.py $(GDS)
	$(PYTHON) layout/plot_macro.py build/gds/brulat.gds

# ------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------
MODEL_OUT     := build/model
MODEL_CORNERS := tt ss ff fs sf
MODEL_JOBS    ?= 1
MODEL_HELD    := $(foreach corner,$(MODEL_CORNERS),$(if $(wildcard model/params/$(corner)/brulat_params.svh),$(corner)))

# The model against the transistors at the typical corner, as CI runs it
model: venv layout
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_OUT)/compare

# Parameter files of every corner from the block runs at both ends of each
# mode's supply, committed under model/params/CORNER so that the model reads
# any of them. Each bench run starts two ngspice runs, so MODEL_JOBS = 1
# runs one bench at a time.
model-params: venv layout
	signoff sim $(CONFIG) model_params --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) \
	    --out $(MODEL_OUT)/params
	@for corner in $(MODEL_CORNERS); do \
	    mkdir -p model/params/$$corner; \
	    cp $(MODEL_OUT)/params/spec/model_params/$$corner/params/brulat_params.svh model/params/$$corner/; \
	done

# Access and DOUT hold of the model against the transistors at every corner
# that has parameters, at both ends of each mode's supply, outside CI.
# signoff's exit status is logged, and the record writer decides whether
# each corner ran.
model-record: venv layout
	@mkdir -p $(MODEL_OUT)
	@{ echo "date   $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	   echo "commit $$(git rev-parse HEAD)"; \
	   echo "dirty  $$(git status --porcelain --untracked-files=no | wc -l)"; } > $(MODEL_OUT)/record.run.txt
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_HELD)) -j $(MODEL_JOBS) \
	    --out $(MODEL_OUT)/record > $(MODEL_OUT)/record.log 2>&1 \
	    || echo "signoff sim exit status $$?" | tee -a $(MODEL_OUT)/record.log
	@echo "end    $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(MODEL_OUT)/record.run.txt
	$(PYTHON) scripts/model_bench.py record --folder $(MODEL_OUT)/record --corners $(MODEL_HELD) \
	    --stamp $(MODEL_OUT)/record.run.txt --doc doc/model_record.rst

# ------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------
SHEET_OUT := build/datasheet
SHEET_JOBS ?= 3

# Access against supply at tt, ss and ff at their own temperatures, and the
# nominal-plus-mismatch cell curves at the worst corners of their rows.
datasheet-runs: venv layout
	signoff sim $(CONFIG) read_fast --corner tt --at vdd=1.62,1.80,1.98 --at temp=25 -j $(SHEET_JOBS) --out $(SHEET_OUT)/fast_tt
	signoff sim $(CONFIG) read_fast --corner ss --at vdd=1.62,1.80,1.98 --at temp=0 -j $(SHEET_JOBS) --out $(SHEET_OUT)/fast_ss
	signoff sim $(CONFIG) read_fast --corner ff --at vdd=1.62,1.80,1.98 --at temp=70 -j $(SHEET_JOBS) --out $(SHEET_OUT)/fast_ff
	signoff sim $(CONFIG) read_lp --corner tt --at vdd=1.45,1.55,1.65 --at temp=25 -j $(SHEET_JOBS) --out $(SHEET_OUT)/lp_tt
	signoff sim $(CONFIG) read_lp --corner ss --at vdd=1.45,1.55,1.65 --at temp=0 -j $(SHEET_JOBS) --out $(SHEET_OUT)/lp_ss
	signoff sim $(CONFIG) read_lp --corner ff --at vdd=1.45,1.55,1.65 --at temp=70 -j $(SHEET_JOBS) --out $(SHEET_OUT)/lp_ff
	signoff sim $(CONFIG) hold_snm --corner sf --at vdd=1.45 --out $(SHEET_OUT)/hold_snm
	signoff sim $(CONFIG) write_margin --corner fs --at vdd=1.45 --at temp=0 --out $(SHEET_OUT)/write_margin
	cat $(SHEET_OUT)/fast_*/spec/values.csv | awk 'NR == 1 || !/^row,/' > $(SHEET_OUT)/access_fast.csv
	cat $(SHEET_OUT)/lp_*/spec/values.csv | awk 'NR == 1 || !/^row,/' > $(SHEET_OUT)/access_lp.csv

# The worst mismatch samples of the two cell rows: sf sample 18 for hold
# SNM and fs, 0 C, sample 1 for write margin in the sign-off seeds.
datasheet-plots: plots-venv
	$(PYTHON) scripts/plot_datasheet.py --access-fast $(SHEET_OUT)/access_fast.csv \
	    --access-lp $(SHEET_OUT)/access_lp.csv \
	    --butterfly $(SHEET_OUT)/hold_snm/spec/hold_snm/sf_vdd_1.45_sample_18/butterfly.dat \
	    --write-a $(SHEET_OUT)/write_margin/spec/write_margin/fs_temp_0.0_vdd_1.45_sample_1/write_a.dat \
	    --write-b $(SHEET_OUT)/write_margin/spec/write_margin/fs_temp_0.0_vdd_1.45_sample_1/write_b.dat \
	    --cell-labels "sf, 1.45 V, 0 C, sample 18" "fs, 1.45 V, 0 C, sample 1" \
	    --params model/params/tt/brulat_params.svh --out doc

# ------------------------------------------------------------------------
# Range crossings of every block, outside CI
# ------------------------------------------------------------------------
# CASES takes all, cell, macro, a crossing or a case name pattern.
CASES ?= all

crossings: venv
	$(PYTHON) scripts/crossings.py --jobs $(MC_JOBS) $(CASES)

crossings-doc: venv
	$(PYTHON) scripts/crossings.py --doc-only

# Wire capacitance scaled by the kit's interconnect spread, one case at a
# time with its two read benches side by side (doc/crossings_wire.rst)
crossings-wire: venv layout
	$(PYTHON) scripts/wire_crossing.py run

crossings-wire-doc: venv
	$(PYTHON) scripts/wire_crossing.py doc

# ------------------------------------------------------------------------
# Self-test controller through the stock OpenROAD flow
# ------------------------------------------------------------------------
BIST_GDS := build/flow/bist/results/sky130hd/brulat_bist/base/6_final.gds

bist-flow:
	sh scripts/bist_flow.sh

bist-picture: venv
	$(PYTHON) layout/plot_bist.py $(BIST_GDS) doc/bist_layout.png

# Flip-flop register file of the same size, for the area comparison
ffrf-area:
	sh scripts/ffrf_flow.sh doc/ffrf_area.rst

# ------------------------------------------------------------------------
# Input setup, hold and WCLK lead, outside CI
# ------------------------------------------------------------------------
TIMING_CORES ?= 3

input-timing: venv layout
	$(PYTHON) scripts/input_timing_record.py --cores $(TIMING_CORES)

input-timing-doc: venv
	$(PYTHON) scripts/input_timing_record.py --doc-only

# RA alone in both directions at ss and ff; the record takes the write
# inputs' figures from the committed doc/input_timing.csv.
input-timing-ra: venv layout
	$(PYTHON) scripts/input_timing_record.py --ra --cores $(TIMING_CORES)

# ------------------------------------------------------------------------
# Time step record of the long benches, outside CI
# ------------------------------------------------------------------------
# The array and read benches run at tt and ss, power and standby at their
# rows' conditions, once on a worktree of the commit before the step cap and
# once on HEAD. Run it with make -j 2, so that no more than two ngspice runs
# share the machine.
STEP_OUT           := build/steprecord
STEP_COMMIT.before ?= e248c73
STEP_COMMIT.after  ?= HEAD

STEP.array_fast_tt       := array_fast --corner tt
STEP.array_fast_ss       := array_fast --corner ss
STEP.array_lp_tt         := array_lp --corner tt
STEP.array_lp_ss         := array_lp --corner ss
STEP.power_lp_tt_1v55    := power_lp --corner tt --at vdd=1.55
STEP.standby_ff_1v98_70c := standby --corner ff --at vdd=1.98 --at temp=70
STEP.read_fast_tt_70c    := read_fast --corner tt --at vdd=1.62 --at temp=70
STEP.read_fast_ss_0c     := read_fast --corner ss --at vdd=1.62 --at temp=0
STEP.read_lp_tt_70c      := read_lp --corner tt --at vdd=1.45 --at temp=70
STEP.read_lp_ss_0c       := read_lp --corner ss --at vdd=1.45 --at temp=0

# longest first
STEP_NAMES := array_lp_ss array_lp_tt array_fast_ss array_fast_tt power_lp_tt_1v55 standby_ff_1v98_70c \
              read_lp_ss_0c read_lp_tt_70c read_fast_ss_0c read_fast_tt_70c
STEP_TREES := before after
STEP_RUNS  := $(foreach name,$(STEP_NAMES),$(foreach tree,$(STEP_TREES),$(STEP_OUT)/$(tree)/$(name)/spec/values.csv))

step-record: $(STEP_RUNS)

# The two worktrees are made one after the other, because git locks its
# worktree list.
$(STEP_OUT)/after/commit.txt: | $(STEP_OUT)/before/commit.txt

$(STEP_OUT)/%/commit.txt: | venv
	@mkdir -p $(STEP_OUT)/$*
	if [ -e $(STEP_OUT)/$*/tree ]; then git worktree remove --force $(STEP_OUT)/$*/tree; fi
	git worktree add --detach $(STEP_OUT)/$*/tree $(STEP_COMMIT.$*)
	cd $(STEP_OUT)/$*/tree && $(CURDIR)/$(PYTHON) layout/brulat_column_edge.py $(GDS)
	git -C $(STEP_OUT)/$*/tree rev-parse HEAD > $@

define step_run
$(STEP_OUT)/$(1)/$(2)/spec/values.csv: $(STEP_OUT)/$(1)/commit.txt
	git -C $(STEP_OUT)/$(1)/tree rev-parse --short HEAD > $(STEP_OUT)/$(1)/$(2).commit
	cd $(STEP_OUT)/$(1)/tree && signoff sim $(CONFIG) $(STEP.$(2)) -j 1 \
	    --out $(CURDIR)/$(STEP_OUT)/$(1)/$(2) > $(CURDIR)/$(STEP_OUT)/$(1)/$(2).log 2>&1
endef
$(foreach tree,$(STEP_TREES),$(foreach name,$(STEP_NAMES),$(eval $(call step_run,$(tree),$(name)))))

step-doc: venv
	$(PYTHON) scripts/step_record.py $(STEP_OUT) $(STEP_NAMES) --doc doc/sim_step.rst

# The record's worktrees are removed once the table is written.
step-clean:
	for tree in $(STEP_TREES); do \
	    if [ -e $(STEP_OUT)/$$tree/tree ]; then git worktree remove --force $(STEP_OUT)/$$tree/tree; fi; \
	done

# ------------------------------------------------------------------------
# Read energy of each block, outside CI
# ------------------------------------------------------------------------
# ENERGY_FLAGS takes --schematic while the drawn column does not match its
# schematic. ENERGY_RUNS may add the folders of earlier runs, so that one
# table holds them side by side. The stamp is taken before the run, and
# signoff's exit status is logged for the table writer to judge.
ENERGY_OUT   := build/energy/split
ENERGY_LABEL ?= $(shell git rev-parse --short HEAD)
ENERGY_FLAGS ?=
ENERGY_RUNS  ?= $(ENERGY_OUT)
ENERGY_SIM   := $(strip signoff sim $(CONFIG) energy_split --corner tt --at vdd=1.55 -j 1 $(ENERGY_FLAGS) --out $(ENERGY_OUT))

energy-split: venv layout
	@mkdir -p $(dir $(ENERGY_OUT))
	@{ echo "label   $(ENERGY_LABEL)"; \
	   echo "commit  $$(git rev-parse HEAD)"; \
	   echo "changed $$(git status --porcelain --untracked-files=no | cut -c4- | tr '\n' ' ')"; \
	   echo "command $(ENERGY_SIM)"; } > $(ENERGY_OUT).run.txt
	$(ENERGY_SIM) > $(ENERGY_OUT).log 2>&1 || echo "signoff sim exit status $$?" | tee -a $(ENERGY_OUT).log
	@mkdir -p $(ENERGY_OUT)
	mv $(ENERGY_OUT).run.txt $(ENERGY_OUT)/run.txt
	mv $(ENERGY_OUT).log $(ENERGY_OUT)/signoff.log
	$(PYTHON) scripts/energy_record.py $(ENERGY_RUNS) --doc doc/energy_split.rst

energy-doc: venv
	$(PYTHON) scripts/energy_record.py $(ENERGY_RUNS) --doc doc/energy_split.rst

clean:
	rm -rf build
