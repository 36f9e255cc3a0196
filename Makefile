# pushout-ledger: `make` runs the study, `make test` the tests and both sign-offs
SHELL := /bin/bash
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CELLS := DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_L DHLx1_ASAP7_75t_SL SDFHx1_ASAP7_75t_R
CRITERIA := pushout passfail
BUILD := build
TOOL := $(BUILD)/pushout
CACHE := $(BUILD)/cache/runs.sqlite
LAUNCH ?=
JOB_CACHE_DIR ?=
JOBS ?= $(shell nproc)

APT_PACKAGES := cmake g++ make pkg-config patch ccache libsqlite3-dev libssl-dev libtomlplusplus-dev \
	nlohmann-json3-dev libcli11-dev libgtest-dev libeigen3-dev
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h' -o -name '*.in') $(wildcard decks/*.sp) CMakeLists.txt

.PHONY: all deps tool ledger unseen kit-implied pulse libs test unit sample replay replay-all reference-ci unseen-ci \
	accuracy-check signoff pending clean compare-tools merge-caches cluster-cache slurm-test

all: pulse leakage libs replay-all pulse-replay-all kit-implied reports/accuracy.md $(if $(strip $(LAUNCH)),merge-caches)

# Set-up
deps: $(BUILD)/.deps
$(BUILD)/.deps:
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing $$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in ngspice signoff sta yosys; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@test -e /usr/local/lib/libngspice.so.0 || ldconfig -p | grep -q libngspice.so.0 || { echo "libngspice is missing"; exit 1; }
	@mkdir -p $(BUILD) && touch $@

tool: $(TOOL)
$(TOOL): $(BUILD)/.deps $(SOURCES)
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j$(JOBS)

# One job a cell, criterion and group; make is the only job control
$(BUILD)/groups.mk: $(TOOL) $(wildcard cells/*.toml)
	@for cell in $(CELLS); do \
	  echo "GROUPS_$$cell := $$($(TOOL) groups --cell cells/$$cell.toml | tr '\n' ' ')"; \
	  echo "PULSE_GROUPS_$$cell := $$($(TOOL) pulse-groups --cell cells/$$cell.toml | tr '\n' ' ')"; \
	done > $@

ifneq ($(filter all ledger libs unseen kit-implied merge-caches pulse pulse-replay-all,$(or $(MAKECMDGOALS),all)),)
include $(BUILD)/groups.mk
endif

# With LAUNCH set, jobs may run on other hosts, which can't share SQLite's WAL. A job then only reads the
# shared cache and writes its new runs to a file on node-local disk (JOB_CACHE_DIR, else the node's
# $TMPDIR), which it hands back beside its output as .runs.sqlite. make merges those files into the
# shared cache once the jobs of a cell have ended. Before the jobs start, the shared cache is turned to
# rollback mode, which hosts that only read it can share.
ifneq ($(strip $(LAUNCH)),)
cache_options = --cache $(CACHE) --job-cache $(basename $(1)).runs.sqlite $(if $(JOB_CACHE_DIR),--job-cache-dir $(JOB_CACHE_DIR))
CLUSTER_CACHE := cluster-cache
else
cache_options = --cache $(CACHE)
CLUSTER_CACHE :=
endif

cluster-cache: $(TOOL)
	$(TOOL) cache-merge --into $(CACHE)

# Each constraint group's reference sweeps and unseen points are split over shards, so that a
# table keeps several cores busy. The reference entries are dealt by period, so each shard gets a
# share of the slow corner of the grid.
SHARDS := 1 2 3 4 5 6 7 8
constraint_groups = $(filter-out delay.% pins,$(GROUPS_$(1)))
delay_groups = $(filter delay.%,$(GROUPS_$(1)))

# A cell's pulse-width and leakage ledgers (criterion, cell) join its library; every built cell has them
part_ledgers = ledger/$(1)/$(2).pulse.csv ledger/$(1)/$(2).pulse.unseen.csv ledger/leakage/$(2).csv
part_options = --pulse ledger/$(1)/$(2).pulse.csv --pulse-unseen ledger/$(1)/$(2).pulse.unseen.csv \
  --leakage ledger/leakage/$(2).csv

define cell_rules
$(BUILD)/parts/$(2)/$(1)/%.csv: $(TOOL) cells/$(1).toml | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) characterise --cell cells/$(1).toml --criterion $(2) --group $$* --refine \
	  $$(call cache_options,$$@) --out $$@ 2> $$(@:.csv=.progress)

ledger/$(2)/$(1).csv: $$(foreach group,$$(GROUPS_$(1)),$(BUILD)/parts/$(2)/$(1)/$$(group).csv) \
    $$(foreach group,$$(call constraint_groups,$(1)),$$(foreach shard,$(SHARDS),$(BUILD)/reference/$(1)/$$(group)/$$(shard).csv))
	$(TOOL) join --cell cells/$(1).toml --criterion $(2) --out $$@ \
	  --references $$(filter $(BUILD)/reference/%,$$^) -- $$(filter $(BUILD)/parts/%,$$^)

# A delay group's unseen points take one run each, so they stay one job
$(BUILD)/unseen/$(2)/$(1)/delay.%.csv: ledger/$(2)/$(1).csv $(TOOL) | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) unseen --cell cells/$(1).toml --criterion $(2) --group delay.$$* --ledger $$< --points all \
	  $$(call cache_options,$$@) --out $$@ 2> $$(@:.csv=.progress)

ledger/$(2)/$(1).unseen.csv: ledger/$(2)/$(1).csv \
    $$(foreach group,$$(call delay_groups,$(1)),$(BUILD)/unseen/$(2)/$(1)/$$(group).csv) \
    $$(foreach group,$$(call constraint_groups,$(1)),$$(foreach shard,$(SHARDS),$(BUILD)/unseen/$(2)/$(1)/$$(group)/$$(shard).csv))
	$(TOOL) unseen-join --cell cells/$(1).toml --ledger $$< --out $$@ $$(filter $(BUILD)/unseen/%,$$^)

lib/$(2)/$(1).lib: ledger/$(2)/$(1).csv ledger/$(2)/$(1).unseen.csv $(call part_ledgers,$(2),$(1)) $(TOOL)
	$(TOOL) liberty --cell cells/$(1).toml --criterion $(2) --ledger $$< --unseen ledger/$(2)/$(1).unseen.csv \
	  $(call part_options,$(2),$(1)) --omitted $(BUILD)/lib/$(2)/$(1).omitted --out $$@
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(eval $(call cell_rules,$(cell),$(criterion)))))

# One sweep serves both criteria: it covers the entries of both criteria's parts
define reference_rules
$(BUILD)/reference/$(1)/$(2)/%.csv: $(TOOL) $(foreach criterion,$(CRITERIA),$(BUILD)/parts/$(criterion)/$(1)/$(2).csv) \
    | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) reference --cell cells/$(1).toml --group $(2) --shard $$*/$(words $(SHARDS)) \
	  --parts $(foreach criterion,$(CRITERIA),$(BUILD)/parts/$(criterion)/$(1)/$(2).csv) \
	  $$(call cache_options,$$@) --out $$@ 2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach group,$(call constraint_groups,$(cell)),$(eval $(call reference_rules,$(cell),$(group)))))

define unseen_shard_rules
$(BUILD)/unseen/$(2)/$(1)/$(3)/%.csv: ledger/$(2)/$(1).csv $(TOOL) | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) unseen --cell cells/$(1).toml --criterion $(2) --group $(3) --ledger $$< --points all \
	  --shard $$*/$(words $(SHARDS)) $$(call cache_options,$$@) --out $$@ 2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call constraint_groups,$(cell)),\
  $(eval $(call unseen_shard_rules,$(cell),$(criterion),$(group))))))

# The kit's own constraints judged by our push-out, for the kit comparison
define kit_rules
$(BUILD)/kit/$(1)/$(2).csv: $(TOOL) $(foreach criterion,$(CRITERIA),$(BUILD)/parts/$(criterion)/$(1)/$(2).csv) \
    | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) kit-implied --cell cells/$(1).toml --group $(2) $$(call cache_options,$$@) --out $$@ \
	  2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach group,$(call constraint_groups,$(cell)),$(eval $(call kit_rules,$(cell),$(group)))))

# Pulse widths of the clock: a ledger of their own beside each cell's ledger, with its references
# and unseen points, all sharded as the constraint groups are
PULSE_SHARDS := 1 2 3 4
define pulse_rules
$(BUILD)/pulse-parts/$(2)/$(1)/%.csv: $(TOOL) cells/$(1).toml
	@mkdir -p $$(@D)
	$(TOOL) pulse-characterise --cell cells/$(1).toml --criterion $(2) --group $$* --refine --cache $(CACHE) \
	  --out $$@ 2> $$(@:.csv=.progress)

ledger/$(2)/$(1).pulse.csv: $$(foreach group,$$(PULSE_GROUPS_$(1)),$(BUILD)/pulse-parts/$(2)/$(1)/$$(group).csv \
    $$(foreach shard,$(PULSE_SHARDS),$(BUILD)/pulse-reference/$(1)/$$(group)/$$(shard).csv))
	$(TOOL) pulse-join --cell cells/$(1).toml --criterion $(2) --out $$@ \
	  --references $$(filter $(BUILD)/pulse-reference/%,$$^) -- $$(filter $(BUILD)/pulse-parts/%,$$^)

ledger/$(2)/$(1).pulse.unseen.csv: ledger/$(2)/$(1).pulse.csv \
    $$(foreach group,$$(PULSE_GROUPS_$(1)),$$(foreach shard,$(PULSE_SHARDS),$(BUILD)/pulse-unseen/$(2)/$(1)/$$(group)/$$(shard).csv))
	$(TOOL) pulse-unseen-join --cell cells/$(1).toml --ledger $$< --out $$@ $$(filter $(BUILD)/pulse-unseen/%,$$^)
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(eval $(call pulse_rules,$(cell),$(criterion)))))

define pulse_reference_rules
$(BUILD)/pulse-reference/$(1)/$(2)/%.csv: $(TOOL) $(foreach criterion,$(CRITERIA),$(BUILD)/pulse-parts/$(criterion)/$(1)/$(2).csv)
	@mkdir -p $$(@D)
	$(TOOL) pulse-reference --cell cells/$(1).toml --group $(2) --shard $$*/$(words $(PULSE_SHARDS)) \
	  --parts $(foreach criterion,$(CRITERIA),$(BUILD)/pulse-parts/$(criterion)/$(1)/$(2).csv) \
	  --cache $(CACHE) --out $$@ 2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach group,$(PULSE_GROUPS_$(cell)),$(eval $(call pulse_reference_rules,$(cell),$(group)))))

define pulse_unseen_rules
$(BUILD)/pulse-unseen/$(2)/$(1)/$(3)/%.csv: ledger/$(2)/$(1).pulse.csv $(TOOL)
	@mkdir -p $$(@D)
	$(TOOL) pulse-unseen --cell cells/$(1).toml --criterion $(2) --group $(3) --ledger $$< --points all \
	  --shard $$*/$(words $(PULSE_SHARDS)) --cache $(CACHE) --out $$@ 2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(PULSE_GROUPS_$(cell)),\
  $(eval $(call pulse_unseen_rules,$(cell),$(criterion),$(group))))))

# The study replays every written push-out pulse width in batch ngspice
define pulse_replay_all_rules
$(BUILD)/pulse-replay-all/$(1)/$(2).txt: $(TOOL) ledger/pushout/$(1).pulse.csv
	@mkdir -p $$(@D)
	$(TOOL) pulse-replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).pulse.csv --slews all \
	  --folder $(BUILD)/pulse-replay-all/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(PULSE_GROUPS_$(cell)),$(eval $(call pulse_replay_all_rules,$(cell),$(group)))))
pulse-replay-all: $(foreach cell,$(CELLS),$(foreach group,$(PULSE_GROUPS_$(cell)),$(BUILD)/pulse-replay-all/$(cell)/$(group).txt))
	@grep -c '^PASS' $^
.PHONY: pulse-replay-all

pulse: $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).pulse.csv ledger/$(criterion)/$(cell).pulse.unseen.csv))

# The job files of a cell go into the shared cache once all of its jobs have ended. Jobs run without
# LAUNCH leave none, and a cluster job that can't hand its file back fails.
cell_jobs = $(foreach criterion,$(CRITERIA),$(foreach group,$(GROUPS_$(1)),$(BUILD)/parts/$(criterion)/$(1)/$(group).csv) \
  $(foreach group,$(call delay_groups,$(1)),$(BUILD)/unseen/$(criterion)/$(1)/$(group).csv) \
  $(foreach group,$(call constraint_groups,$(1)),$(foreach shard,$(SHARDS),$(BUILD)/unseen/$(criterion)/$(1)/$(group)/$(shard).csv))) \
  $(foreach group,$(call constraint_groups,$(1)),$(BUILD)/kit/$(1)/$(group).csv \
    $(foreach shard,$(SHARDS),$(BUILD)/reference/$(1)/$(group)/$(shard).csv))

define cache_merge_rules
$(BUILD)/cache/merged/$(1): $(TOOL) $(call cell_jobs,$(1))
	$(TOOL) cache-merge --into $(CACHE) $$(wildcard $$(patsubst %.csv,%.runs.sqlite,$$(filter %.csv,$$^)))
	@mkdir -p $$(@D) && touch $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cache_merge_rules,$(cell))))
merge-caches: $(foreach cell,$(CELLS),$(BUILD)/cache/merged/$(cell))

ledger: $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).csv))

# Leakage in every state of the kit's leakage_power groups, one job a cell, run by all. The jobs
# are phony and no file rule writes the ledgers, because the libraries of make test take the
# committed ledgers and a newer tool must not measure them again there.
LEAKAGE_JOBS := $(foreach cell,$(CELLS),leakage-$(cell))
$(LEAKAGE_JOBS): leakage-%: $(TOOL)
	@mkdir -p ledger/leakage
	$(TOOL) leakage --cell cells/$*.toml --cache $(CACHE) --out ledger/leakage/$*.csv
leakage: $(LEAKAGE_JOBS)
.PHONY: leakage $(LEAKAGE_JOBS)

unseen: $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).unseen.csv))
kit-implied: $(foreach cell,$(CELLS),$(foreach group,$(call constraint_groups,$(cell)),$(BUILD)/kit/$(cell)/$(group).csv))

libs: ledger unseen $(foreach criterion,$(CRITERIA),$(BUILD)/lib/$(criterion)/tt/pushout_ledger_$(criterion)_tt.lib)

reports/accuracy.md: $(TOOL) $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).csv ledger/$(criterion)/$(cell).unseen.csv))
	$(TOOL) accuracy --markdown $@ $(foreach cell,$(CELLS),--cell cells/$(cell).toml) \
	  $(foreach criterion,$(CRITERIA),--criterion $(criterion)) --ledgers ledger

define merge_rules
$(BUILD)/lib/$(1)/tt/pushout_ledger_$(1)_tt.lib: $(TOOL) $(foreach cell,$(CELLS),lib/$(1)/$(cell).lib)
	$(TOOL) merge --name pushout_ledger_$(1)_tt --out $$@ $(foreach cell,$(CELLS),lib/$(1)/$(cell).lib)
endef
$(foreach criterion,$(CRITERIA),$(eval $(call merge_rules,$(criterion))))

clean:
	rm -rf $(BUILD)

# Tests: unit tests, rebuilt libraries, the fixed sample, replay, both sign-offs, the unmet list
# Fixed CI lists of each cell; the groups follow the clock edge of its constraint arcs
EDGE_DFFHQNx1_ASAP7_75t_R := rising
EDGE_DFFLQNx2_ASAP7_75t_L := falling
EDGE_DHLx1_ASAP7_75t_SL := falling
EDGE_SDFHx1_ASAP7_75t_R := rising
DELAY_GROUPS_DFFHQNx1_ASAP7_75t_R := delay.CLK.QN
DELAY_GROUPS_DFFLQNx2_ASAP7_75t_L := delay.CLK.QN
DELAY_GROUPS_DHLx1_ASAP7_75t_SL := delay.CLK.Q delay.D.Q
DELAY_GROUPS_SDFHx1_ASAP7_75t_R := delay.CLK.QN
cell_constraint_groups = setup_$(EDGE_$(1)).D.rise setup_$(EDGE_$(1)).D.fall hold_$(EDGE_$(1)).D.rise hold_$(EDGE_$(1)).D.fall
SAMPLE_ENTRIES_DFFHQNx1_ASAP7_75t_R := 5:5,40:40,320:320,20:80,160:320
SAMPLE_ENTRIES_DFFLQNx2_ASAP7_75t_L := 5:5
SAMPLE_ENTRIES_DHLx1_ASAP7_75t_SL := 5:5
SAMPLE_ENTRIES_SDFHx1_ASAP7_75t_R := 5:5
REFERENCE_CI_GROUPS_DFFHQNx1_ASAP7_75t_R := $(call cell_constraint_groups,DFFHQNx1_ASAP7_75t_R)
REFERENCE_CI_GROUPS_DFFLQNx2_ASAP7_75t_L := setup_falling.D.rise
REFERENCE_CI_GROUPS_DHLx1_ASAP7_75t_SL := hold_falling.D.rise
REFERENCE_CI_GROUPS_SDFHx1_ASAP7_75t_R := setup_rising.D.fall
# A group with side states sweeps one of them in CI
REFERENCE_CI_WHEN_SDFHx1_ASAP7_75t_R := !SE & SI
UNSEEN_CI_POINTS_DFFHQNx1_ASAP7_75t_R := ci
UNSEEN_CI_POINTS_DFFLQNx2_ASAP7_75t_L := last
UNSEEN_CI_POINTS_DHLx1_ASAP7_75t_SL := last
UNSEEN_CI_POINTS_SDFHx1_ASAP7_75t_R := last
REPLAY_ENTRIES := 5:5,40:40
REPLAY_ENTRIES_SDFHx1_ASAP7_75t_R := 5:5
SAMPLE := $(BUILD)/sample

unit: $(TOOL)
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)
	python3 -m unittest discover -s tests/reports
	@echo "Known misses (each stands on signoff/pending as study:miss):"
	$(BUILD)/known_misses --gtest_brief=1 --gtest_output=json:$(BUILD)/known_misses.json || true
	@test -s $(BUILD)/known_misses.json || { echo "known_misses wrote no report"; exit 1; }

# A pattern rule cannot name the stem's own part ledgers as prerequisites, so every cell's
# library follows all of them; each takes seconds to write
define rebuilt_rules
$(BUILD)/lib/$(1)/cells/%.lib: ledger/$(1)/%.csv ledger/$(1)/%.unseen.csv \
    $(foreach cell,$(CELLS),$(call part_ledgers,$(1),$(cell))) $(TOOL)
	$(TOOL) liberty --cell cells/$$*.toml --criterion $(1) --ledger $$< --unseen ledger/$(1)/$$*.unseen.csv \
	  $$(call part_options,$(1),$$*) --omitted $(BUILD)/lib/$(1)/cells/$$*.omitted --out $$@

$(BUILD)/lib/$(1)/rebuilt.stamp: $(foreach cell,$(CELLS),$(BUILD)/lib/$(1)/cells/$(cell).lib)
	$(TOOL) merge --name pushout_ledger_$(1)_tt --out $(BUILD)/lib/$(1)/tt/pushout_ledger_$(1)_tt.lib $$^
	touch $$@
endef
$(foreach criterion,$(CRITERIA),$(eval $(call rebuilt_rules,$(criterion))))

rebuilt: $(foreach criterion,$(CRITERIA),$(BUILD)/lib/$(criterion)/rebuilt.stamp)

# The sample starts from an empty cache of its own
$(SAMPLE)/.empty: $(TOOL)
	rm -rf $(SAMPLE) && mkdir -p $(SAMPLE) && touch $@

define sample_rules
$(SAMPLE)/$(1)/$(2)/$(3).txt: $(SAMPLE)/.empty ledger/$(2)/$(1).csv
	@mkdir -p $$(@D)
	$(TOOL) sample --cell cells/$(1).toml --criterion $(2) --group $(3) --ledger ledger/$(2)/$(1).csv \
	  --entries $(SAMPLE_ENTRIES_$(1)) --tolerance 0.5 --cache $(SAMPLE)/cache.sqlite --report $$@
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call cell_constraint_groups,$(cell)),\
  $(eval $(call sample_rules,$(cell),$(criterion),$(group))))))

SAMPLE_REPORTS := $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call cell_constraint_groups,$(cell)),\
  $(SAMPLE)/$(cell)/$(criterion)/$(group).txt)))
sample: $(SAMPLE_REPORTS)

define replay_rules
$(BUILD)/replay/$(1)/$(2).txt: $(TOOL) ledger/pushout/$(1).csv
	$(TOOL) replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).csv \
	  --entries $(or $(REPLAY_ENTRIES_$(1)),$(REPLAY_ENTRIES)) --folder $(BUILD)/replay/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(call cell_constraint_groups,$(cell)),$(eval $(call replay_rules,$(cell),$(group)))))

REPLAY_REPORTS := $(foreach cell,$(CELLS),$(foreach group,$(call cell_constraint_groups,$(cell)),$(BUILD)/replay/$(cell)/$(group).txt))
replay: $(REPLAY_REPORTS)

# The study replays every written push-out entry
define replay_all_rules
$(BUILD)/replay-all/$(1)/$(2).txt: $(TOOL) ledger/pushout/$(1).csv
	$(TOOL) replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).csv \
	  --entries all --folder $(BUILD)/replay-all/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(call cell_constraint_groups,$(cell)),$(eval $(call replay_all_rules,$(cell),$(group)))))

replay-all: $(foreach cell,$(CELLS),$(foreach group,$(call cell_constraint_groups,$(cell)),$(BUILD)/replay-all/$(cell)/$(group).txt))
	@grep -c '^PASS' $^

# Planted-fault check: the tool is built from these sources and re-measures the
# 5 ps / 5 ps push-out setup entries with the sample's cache present, then replays them.
# signoff builds the tool afresh in every copy that it makes, clean and planted. They all build in
# the same folder of their copy and ccache takes paths relative to the copy, so each source is
# compiled once for all of them and a planted fault recompiles only what it touches.
FAULT_TOOL := $(BUILD)/fault-tool
fault-tool: $(BUILD)/.deps
	CCACHE_BASEDIR=$(CURDIR) cmake -S . -B $(FAULT_TOOL) -DCMAKE_BUILD_TYPE=Release \
	  -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
	CCACHE_BASEDIR=$(CURDIR) cmake --build $(FAULT_TOOL) -j$(JOBS) --target pushout >/dev/null
.PHONY: fault-tool

FAULT := $(BUILD)/fault
fault-check: fault-tool
	@mkdir -p $(FAULT)/cache && test -f $(SAMPLE)/cache.sqlite && cp $(SAMPLE)/cache.sqlite $(FAULT)/cache/runs.sqlite
	for group in setup_rising.D.rise setup_rising.D.fall; do \
	  $(FAULT_TOOL)/pushout characterise --cell cells/DFFHQNx1_ASAP7_75t_R.toml --criterion pushout --group $$group \
	    --entries 5:5 --cache $(FAULT)/cache/runs.sqlite --out $(FAULT)/$$group.csv || exit 1; \
	  $(FAULT_TOOL)/pushout replay --cell cells/DFFHQNx1_ASAP7_75t_R.toml --group $$group \
	    --ledger $(FAULT)/$$group.csv --entries 5:5 --folder $(FAULT)/replay || exit 1; \
	done

# Latch fault check: the tool is built from these sources, writes the DHLx1 library of
# LATCH_CRITERION from the committed ledger and re-measures every constraint table that the
# library states at 5 ps / 5 ps, with the sample's cache present. Both libraries state the latch's
# setup, so each sign-off runs the check on its own library.
LATCH := DHLx1_ASAP7_75t_SL
LATCH_CRITERION ?= passfail
LATCH_FAULT := $(BUILD)/latch-fault/$(LATCH_CRITERION)
latch-fault-check: fault-tool
	@mkdir -p $(LATCH_FAULT)/cache
	if [ -f $(SAMPLE)/cache.sqlite ]; then cp $(SAMPLE)/cache.sqlite $(LATCH_FAULT)/cache/runs.sqlite; fi
	$(FAULT_TOOL)/pushout liberty --cell cells/$(LATCH).toml --criterion $(LATCH_CRITERION) \
	  --ledger ledger/$(LATCH_CRITERION)/$(LATCH).csv --unseen ledger/$(LATCH_CRITERION)/$(LATCH).unseen.csv \
	  --omitted $(LATCH_FAULT)/$(LATCH).omitted --out $(LATCH_FAULT)/$(LATCH).lib
	$(FAULT_TOOL)/pushout recheck --cell cells/$(LATCH).toml --criterion $(LATCH_CRITERION) \
	  --liberty $(LATCH_FAULT)/$(LATCH).lib --omitted $(LATCH_FAULT)/$(LATCH).omitted \
	  --entries 5:5 --tolerance 0.5 --cache $(LATCH_FAULT)/cache/runs.sqlite --report $(LATCH_FAULT)/recheck.txt
.PHONY: latch-fault-check

# The linear reference afresh: a plain 1 ps sweep of the smallest slews of every table, from an
# empty cache, must give exactly the committed offsets and lie within 2 ps of bisection
REFERENCE_CI := $(BUILD)/reference-ci
$(REFERENCE_CI)/.empty: $(TOOL)
	rm -rf $(REFERENCE_CI) && mkdir -p $(REFERENCE_CI) && touch $@

define reference_ci_rules
$(REFERENCE_CI)/$(1)/$(2).txt: $(REFERENCE_CI)/.empty $(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(1).csv)
	@mkdir -p $$(@D)
	$(TOOL) reference --cell cells/$(1).toml --group $(2) --entries 5:5 --coarse-steps 1 \
	  $(if $(REFERENCE_CI_WHEN_$(1)),--when '$(REFERENCE_CI_WHEN_$(1))') \
	  --cache $(REFERENCE_CI)/cache.sqlite --out $$(@:.txt=.csv) \
	  $(foreach criterion,$(CRITERIA),--compare $(criterion)=ledger/$(criterion)/$(1).csv) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(REFERENCE_CI_GROUPS_$(cell)),$(eval $(call reference_ci_rules,$(cell),$(group)))))
reference-ci: $(foreach cell,$(CELLS),$(foreach group,$(REFERENCE_CI_GROUPS_$(cell)),$(REFERENCE_CI)/$(cell)/$(group).txt))

# Unseen points afresh: both points of the first and the last cell of every table, from an
# empty cache, against the committed direct values
UNSEEN_CI := $(BUILD)/unseen-ci
$(UNSEEN_CI)/.empty: $(TOOL)
	rm -rf $(UNSEEN_CI) && mkdir -p $(UNSEEN_CI) && touch $@

define unseen_ci_rules
$(UNSEEN_CI)/$(1)/$(2)/$(3).txt: $(UNSEEN_CI)/.empty ledger/$(2)/$(1).csv ledger/$(2)/$(1).unseen.csv
	@mkdir -p $$(@D)
	$(TOOL) unseen --cell cells/$(1).toml --criterion $(2) --group $(3) --ledger ledger/$(2)/$(1).csv \
	  --points $(UNSEEN_CI_POINTS_$(1)) \
	  --compare ledger/$(2)/$(1).unseen.csv --cache $(UNSEEN_CI)/cache.sqlite --out $$(@:.txt=.csv) --report $$@
endef
unseen_ci_groups = $(call cell_constraint_groups,$(1)) $(DELAY_GROUPS_$(1))
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call unseen_ci_groups,$(cell)),\
  $(eval $(call unseen_ci_rules,$(cell),$(criterion),$(group))))))
unseen-ci: $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call unseen_ci_groups,$(cell)),\
  $(UNSEEN_CI)/$(cell)/$(criterion)/$(group).txt)))

# The accuracy gates from the committed ledger and unseen results
accuracy-check: $(TOOL)
	$(TOOL) accuracy $(foreach cell,$(CELLS),--cell cells/$(cell).toml) \
	  $(foreach criterion,$(CRITERIA),--criterion $(criterion)) --ledgers ledger

# Both sign-offs run whole; either failing fails the target
signoff: rebuilt $(SAMPLE_REPORTS) $(REPLAY_REPORTS)
	status=0; \
	signoff run signoff/pushout.toml || status=1; \
	signoff run signoff/passfail.toml || status=1; \
	exit $$status

# The unmet list, and the check that it holds every left-out table and known miss and no
# accuracy check of a built cell
pending: $(TOOL) rebuilt
	@echo "Unmet list (signoff/pending):"
	@cat signoff/pending
	$(TOOL) pending-check --pending signoff/pending $(foreach cell,$(CELLS),--built $(cell)) \
	  $(foreach criterion,$(CRITERIA),--omitted $(criterion)=$(BUILD)/lib/$(criterion)/cells) \
	  --misses $(BUILD)/known_misses.json

# Cluster mode on a one-node Slurm of this machine: the sample entries of one DFFHQNx1 table run under
# both criteria as one srun job each, from an empty shared cache. The job files are merged, and a second
# pass must take every run from the merged cache without touching the shared file.
SLURM := $(BUILD)/slurm
SLURM_CELL := DFFHQNx1_ASAP7_75t_R
SLURM_GROUP := setup_rising.D.rise
SLURM_LAUNCH := srun -c1 -I60 --time=20 --quit-on-interrupt
SLURM_CACHE := $(SLURM)/cache.sqlite
comma := ,
SLURM_ENTRIES := $(subst $(comma), ,$(SAMPLE_ENTRIES_$(SLURM_CELL)))
slurm_jobs = $(foreach criterion,$(CRITERIA),$(foreach entry,$(SLURM_ENTRIES),$(SLURM)/pass$(1)/$(criterion)/$(subst :,_,$(entry)).txt))

define slurm_job_rules
$(SLURM)/pass$(1)/$(2)/$(subst :,_,$(3)).txt: $(TOOL) ledger/$(2)/$(SLURM_CELL).csv | $(CLUSTER_CACHE)
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) sample --cell cells/$(SLURM_CELL).toml --criterion $(2) --group $(SLURM_GROUP) \
	  --ledger ledger/$(2)/$(SLURM_CELL).csv --entries $(3) --tolerance 0.5 $$(call cache_options,$$@) --report $$@ \
	  2> $$(@:.txt=.progress)
endef
$(foreach pass,1 2,$(foreach criterion,$(CRITERIA),$(foreach entry,$(SLURM_ENTRIES),\
  $(eval $(call slurm_job_rules,$(pass),$(criterion),$(entry))))))
slurm-pass-1: $(call slurm_jobs,1)
slurm-pass-2: $(call slurm_jobs,2)

slurm-passes:
	$(MAKE) -j$(JOBS) LAUNCH="$(SLURM_LAUNCH)" CACHE=$(SLURM_CACHE) slurm-pass-1
	set -o pipefail; $(TOOL) cache-merge --into $(SLURM_CACHE) $(patsubst %.txt,%.runs.sqlite,$(call slurm_jobs,1)) | tee $(SLURM)/merge1.txt
	sha256sum < $(SLURM_CACHE) > $(SLURM)/cache-before-pass2.sha256
	$(MAKE) -j$(JOBS) LAUNCH="$(SLURM_LAUNCH)" CACHE=$(SLURM_CACHE) slurm-pass-2
	sha256sum < $(SLURM_CACHE) > $(SLURM)/cache-after-pass2.sha256
	set -o pipefail; $(TOOL) cache-merge --into $(SLURM_CACHE) $(patsubst %.txt,%.runs.sqlite,$(call slurm_jobs,2)) | tee $(SLURM)/merge2.txt

slurm-test: $(TOOL)
	rm -rf $(SLURM)/pass1 $(SLURM)/pass2 $(SLURM)/merge*.txt $(SLURM)/*.sha256 $(SLURM_CACHE)*
	bash tests/slurm/with_cluster.sh $(SLURM)/cluster -- $(MAKE) --no-print-directory slurm-passes
	python3 tests/slurm/check_passes.py --folder $(SLURM) --criteria $(CRITERIA) \
	  --entries $(SAMPLE_ENTRIES_$(SLURM_CELL))
.PHONY: slurm-pass-1 slurm-pass-2 slurm-passes

# Pulse widths in CI (design review row 28), each from an empty cache: every pulse table's 5 ps
# entry under both criteria, one 320 ps entry, one plain 1 ps sweep from a quarter period, two
# unseen points, and the replay of the 5 ps push-out entries in batch ngspice
PULSE_CI := $(BUILD)/pulse-ci
PULSE_CI_GROUPS_DFFHQNx1_ASAP7_75t_R := min_pulse_width.CLK.high min_pulse_width.CLK.low
PULSE_CI_GROUPS_DFFLQNx2_ASAP7_75t_L := min_pulse_width.CLK.high min_pulse_width.CLK.low
PULSE_CI_GROUPS_DHLx1_ASAP7_75t_SL := min_pulse_width.CLK.high
PULSE_CI_GROUPS_SDFHx1_ASAP7_75t_R := min_pulse_width.CLK.high min_pulse_width.CLK.low
PULSE_CI_CELL := DFFHQNx1_ASAP7_75t_R
$(PULSE_CI)/.empty: $(TOOL)
	rm -rf $(PULSE_CI) && mkdir -p $(PULSE_CI) && touch $@

define pulse_ci_rules
$(PULSE_CI)/sample/$(1)/$(2)/$(3).txt: $(PULSE_CI)/.empty ledger/$(2)/$(1).pulse.csv
	@mkdir -p $$(@D)
	$(TOOL) pulse-sample --cell cells/$(1).toml --criterion $(2) --group $(3) --ledger ledger/$(2)/$(1).pulse.csv \
	  --slews 5 --tolerance 0.5 --cache $(PULSE_CI)/cache.sqlite --report $$@
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(PULSE_CI_GROUPS_$(cell)),\
  $(eval $(call pulse_ci_rules,$(cell),$(criterion),$(group))))))

define pulse_replay_rules
$(PULSE_CI)/replay/$(1)/$(2).txt: $(PULSE_CI)/.empty ledger/pushout/$(1).pulse.csv
	@mkdir -p $$(@D)
	$(TOOL) pulse-replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).pulse.csv --slews 5 \
	  --folder $(PULSE_CI)/replay/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(PULSE_CI_GROUPS_$(cell)),$(eval $(call pulse_replay_rules,$(cell),$(group)))))

$(PULSE_CI)/long.txt: $(PULSE_CI)/.empty ledger/pushout/$(PULSE_CI_CELL).pulse.csv
	$(TOOL) pulse-sample --cell cells/$(PULSE_CI_CELL).toml --criterion pushout --group min_pulse_width.CLK.high \
	  --ledger ledger/pushout/$(PULSE_CI_CELL).pulse.csv --slews 320 --tolerance 0.5 --cache $(PULSE_CI)/cache.sqlite \
	  --report $@

$(PULSE_CI)/sweep.txt: $(PULSE_CI)/.empty $(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(PULSE_CI_CELL).pulse.csv)
	$(TOOL) pulse-reference --cell cells/$(PULSE_CI_CELL).toml --group min_pulse_width.CLK.high --when D --slews 5 \
	  --coarse-steps 1 --cache $(PULSE_CI)/cache.sqlite --out $(@:.txt=.csv) \
	  $(foreach criterion,$(CRITERIA),--compare $(criterion)=ledger/$(criterion)/$(PULSE_CI_CELL).pulse.csv) --report $@

$(PULSE_CI)/unseen.txt: $(PULSE_CI)/.empty ledger/passfail/$(PULSE_CI_CELL).pulse.csv \
    ledger/passfail/$(PULSE_CI_CELL).pulse.unseen.csv
	$(TOOL) pulse-unseen --cell cells/$(PULSE_CI_CELL).toml --criterion passfail --group min_pulse_width.CLK.low \
	  --ledger ledger/passfail/$(PULSE_CI_CELL).pulse.csv --points last \
	  --compare ledger/passfail/$(PULSE_CI_CELL).pulse.unseen.csv --cache $(PULSE_CI)/cache.sqlite \
	  --out $(@:.txt=.csv) --report $@

pulse-ci: $(foreach cell,$(CELLS),$(foreach group,$(PULSE_CI_GROUPS_$(cell)),$(PULSE_CI)/replay/$(cell)/$(group).txt \
    $(foreach criterion,$(CRITERIA),$(PULSE_CI)/sample/$(cell)/$(criterion)/$(group).txt))) \
    $(PULSE_CI)/long.txt $(PULSE_CI)/sweep.txt $(PULSE_CI)/unseen.txt
.PHONY: pulse-ci

test: $(BUILD)/.deps
	$(MAKE) unit
	$(MAKE) -j$(JOBS) rebuilt sample replay reference-ci unseen-ci accuracy-check pulse-ci
	status=0; $(MAKE) slurm-test || status=1; $(MAKE) signoff || status=1; $(MAKE) pending || status=1; exit $$status
.PHONY: fault-check rebuilt

# Equal copies of the specification's locked files (a developer step; CI never reads shared/)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
.PHONY: lock

# Committed reports from the last sign-off runs (not part of the tests)
kit-report:
	python3 reports/kit_comparison.py --criterion pushout=$(BUILD)/signoff/pushout \
	  --criterion passfail=$(BUILD)/signoff/passfail \
	  $(foreach cell,$(CELLS),$(foreach group,$(call cell_constraint_groups,$(cell)),--implied $(BUILD)/kit/$(cell)/$(group).csv)) \
	  > reports/kit_comparison.md.tmp
	mv reports/kit_comparison.md.tmp reports/kit_comparison.md
.PHONY: kit-report

# Pulse widths and leakage against the kit, from the ledgers written so far (not part of all or test)
PULSE_LEAKAGE_LEDGERS := $(wildcard $(foreach cell,$(CELLS),ledger/leakage/$(cell).csv \
  $(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).pulse.csv)))
reports/pulse_leakage.md: reports/pulse_leakage.py reports/benchmark.py $(foreach cell,$(CELLS),cells/$(cell).toml) \
    $(PULSE_LEAKAGE_LEDGERS)
	python3 reports/pulse_leakage.py --out $@ $(foreach cell,$(CELLS),--cell $(cell)) \
	  $(foreach criterion,$(CRITERIA),--criterion $(criterion))

# Degradation against offset near the setup cliff, from the curve runs (not part of all or test).
# The plot runs under Debian's python3, which has matplotlib; CI's python3 does not.
CURVES := $(BUILD)/curves
CURVE_STEP := 0.5
CURVE_FLOP := DFFHQNx1_ASAP7_75t_R
CURVE_LATCH := DHLx1_ASAP7_75t_SL
CURVE_FILES := $(foreach slew,80 90 100 110 120,$(CURVES)/$(CURVE_FLOP)/setup_rising.D.fall_5_$(slew).csv) \
	$(CURVES)/$(CURVE_LATCH)/setup_falling.D.fall_5_5.csv

define curve_rules
$(CURVES)/$(1)/$(2)_$(3)_$(4).csv: $(TOOL) cells/$(1).toml
	@mkdir -p $$(@D)
	@status=0; $(TOOL) curve --cell cells/$(1).toml --group $(2) --data-slew $(3) --clock-slew $(4) \
	  --step $(CURVE_STEP) --cache $(CACHE) --out $$@ 2> $$(@:.csv=.progress) || status=$$$$?; \
	tail -n 1 $$(@:.csv=.progress); exit $$$$status
endef
$(foreach slew,80 90 100 110 120,$(eval $(call curve_rules,$(CURVE_FLOP),setup_rising.D.fall,5,$(slew))))
$(eval $(call curve_rules,$(CURVE_LATCH),setup_falling.D.fall,5,5))

plot-deps:
	@dpkg -s python3-matplotlib >/dev/null 2>&1 || { \
	  echo "installing python3-matplotlib"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; \
	}

plots: plot-deps $(CURVE_FILES)
	/usr/bin/python3 reports/degradation_plot.py --png reports/degradation.png --markdown reports/degradation.md \
	  $(CURVE_FILES)
.PHONY: plots plot-deps

# Old tool against new: the CI sample of every cell and constraint table under both criteria, measured
# by the tool of OLD_COMMIT and by this checkout's tool, each from an empty cache of its own. The old
# and new jobs of a table are listed side by side, so make -j8 runs them on the same cores at the same
# time. Both tools read this checkout's cells/. A job that failed runs again with the cache that its tool
# has filled since, so remove build/compare/*/.empty to measure everything afresh. The jobs compare seconds,
# so they always run on this machine and never through LAUNCH.
OLD_COMMIT ?= e7c5061
COMPARE := $(BUILD)/compare
COMPARE_TOOL_old := $(COMPARE)/old/build/pushout
COMPARE_TOOL_new := $(TOOL)

# The exported tree follows OLD_COMMIT: the commit file changes only when OLD_COMMIT names another commit
ifneq ($(filter compare-tools,$(MAKECMDGOALS)),)
include $(BUILD)/groups.mk
OLD_HASH := $(shell git rev-parse --verify --quiet '$(OLD_COMMIT)^{commit}')
ifeq ($(OLD_HASH),)
$(error OLD_COMMIT=$(OLD_COMMIT) names no commit of this repository)
endif
$(shell mkdir -p $(COMPARE)/old && [ "$$(cat $(COMPARE)/old/commit 2>/dev/null)" = $(OLD_HASH) ] || \
  echo $(OLD_HASH) > $(COMPARE)/old/commit)
endif

$(COMPARE_TOOL_old): $(BUILD)/.deps $(COMPARE)/old/commit
	rm -rf $(COMPARE)/old/src && mkdir -p $(COMPARE)/old/src
	git archive --format=tar --output=$(COMPARE)/old/src.tar $$(cat $(COMPARE)/old/commit)
	tar -xf $(COMPARE)/old/src.tar -C $(COMPARE)/old/src && rm $(COMPARE)/old/src.tar
	cmake -S $(COMPARE)/old/src -B $(COMPARE)/old/build -DCMAKE_BUILD_TYPE=Release \
	  -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
	cmake --build $(COMPARE)/old/build -j$(JOBS) --target pushout
	touch $@

# Either tool changing empties both caches, so that the two tools always run side by side.
# SQLite keeps its write-ahead log beside the cache, so that goes too.
$(COMPARE)/%/.empty: $(COMPARE_TOOL_old) $(COMPARE_TOOL_new)
	rm -rf $(COMPARE)/$*/cache.sqlite $(COMPARE)/$*/cache.sqlite-wal $(COMPARE)/$*/cache.sqlite-shm \
	  $(foreach criterion,$(CRITERIA),$(COMPARE)/$*/$(criterion))
	mkdir -p $(@D) && touch $@

define compare_rules
$(COMPARE)/$(1)/$(3)/$(2)/$(4).csv: $(COMPARE)/$(1)/.empty cells/$(2).toml
	@mkdir -p $$(@D)
	$(COMPARE_TOOL_$(1)) characterise --cell cells/$(2).toml --criterion $(3) --group $(4) \
	  --entries $(SAMPLE_ENTRIES_$(2)) --cache $(COMPARE)/$(1)/cache.sqlite --out $$@ 2> $$(@:.csv=.progress)
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call constraint_groups,$(cell)),\
  $(foreach tool,old new,$(eval $(call compare_rules,$(tool),$(cell),$(criterion),$(group)))))))

COMPARE_PARTS := $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(call constraint_groups,$(cell)),\
  $(foreach tool,old new,$(COMPARE)/$(tool)/$(criterion)/$(cell)/$(group).csv))))

compare-tools: $(COMPARE_PARTS)
	python3 reports/compare_tools.py --old $(COMPARE)/old --new $(COMPARE)/new \
	  --old-commit $$(git rev-parse --short $(OLD_HASH)) \
	  --new-commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src decks CMakeLists.txt || \
	    echo ' with uncommitted changes to the tool')" \
	  --note "$$COMPARE_NOTE" --into reports/benchmark.md
