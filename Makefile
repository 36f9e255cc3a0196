# pushout-ledger: `make` runs the study, `make test` the tests and both sign-offs
SHELL := /bin/bash
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CELLS := DFFHQNx1_ASAP7_75t_R
CRITERIA := pushout passfail
BUILD := build
TOOL := $(BUILD)/pushout
CACHE := $(BUILD)/cache/runs.sqlite
LAUNCH ?=
JOBS ?= $(shell nproc)

APT_PACKAGES := cmake g++ make pkg-config patch libsqlite3-dev libssl-dev libtomlplusplus-dev \
	nlohmann-json3-dev libcli11-dev libgtest-dev libeigen3-dev
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h' -o -name '*.in') CMakeLists.txt

.PHONY: all deps tool ledger libs test unit sample replay replay-all signoff pending clean

all: libs replay-all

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
	done > $@

ifneq ($(filter all ledger libs,$(or $(MAKECMDGOALS),all)),)
include $(BUILD)/groups.mk
endif

define cell_rules
$(BUILD)/parts/$(2)/$(1)/%.csv: $(TOOL) cells/$(1).toml
	@mkdir -p $$(@D)
	$(LAUNCH) $(TOOL) characterise --cell cells/$(1).toml --criterion $(2) --group $$* --cache $(CACHE) --out $$@ 2> $$(@:.csv=.progress)

ledger/$(2)/$(1).csv: $$(foreach group,$$(GROUPS_$(1)),$(BUILD)/parts/$(2)/$(1)/$$(group).csv)
	$(TOOL) join --cell cells/$(1).toml --criterion $(2) --out $$@ $$^

lib/$(2)/$(1).lib: ledger/$(2)/$(1).csv $(TOOL)
	$(TOOL) liberty --cell cells/$(1).toml --criterion $(2) --ledger $$< --out $$@
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(eval $(call cell_rules,$(cell),$(criterion)))))

ledger: $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),ledger/$(criterion)/$(cell).csv))

libs: ledger $(foreach criterion,$(CRITERIA),$(BUILD)/lib/$(criterion)/tt/pushout_ledger_$(criterion)_tt.lib)

define merge_rules
$(BUILD)/lib/$(1)/tt/pushout_ledger_$(1)_tt.lib: $(TOOL) $(foreach cell,$(CELLS),lib/$(1)/$(cell).lib)
	$(TOOL) merge --name pushout_ledger_$(1)_tt --out $$@ $(foreach cell,$(CELLS),lib/$(1)/$(cell).lib)
endef
$(foreach criterion,$(CRITERIA),$(eval $(call merge_rules,$(criterion))))

clean:
	rm -rf $(BUILD)

# Tests: unit tests, rebuilt libraries, the fixed sample, replay, both sign-offs, the unmet list
SAMPLE_ENTRIES := 5:5,40:40,320:320,20:80,160:320
REPLAY_ENTRIES := 5:5,40:40
CONSTRAINT_GROUPS := setup_rising.D.rise setup_rising.D.fall hold_rising.D.rise hold_rising.D.fall
SAMPLE := $(BUILD)/sample

unit: $(TOOL)
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

define rebuilt_rules
$(BUILD)/lib/$(1)/cells/%.lib: ledger/$(1)/%.csv $(TOOL)
	$(TOOL) liberty --cell cells/$$*.toml --criterion $(1) --ledger $$< --out $$@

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
	  --entries $(SAMPLE_ENTRIES) --tolerance 0.5 --cache $(SAMPLE)/cache.sqlite --report $$@
endef
$(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(CONSTRAINT_GROUPS),\
  $(eval $(call sample_rules,$(cell),$(criterion),$(group))))))

SAMPLE_REPORTS := $(foreach cell,$(CELLS),$(foreach criterion,$(CRITERIA),$(foreach group,$(CONSTRAINT_GROUPS),\
  $(SAMPLE)/$(cell)/$(criterion)/$(group).txt)))
sample: $(SAMPLE_REPORTS)

define replay_rules
$(BUILD)/replay/$(1)/$(2).txt: $(TOOL) ledger/pushout/$(1).csv
	$(TOOL) replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).csv \
	  --entries $(REPLAY_ENTRIES) --folder $(BUILD)/replay/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(CONSTRAINT_GROUPS),$(eval $(call replay_rules,$(cell),$(group)))))

REPLAY_REPORTS := $(foreach cell,$(CELLS),$(foreach group,$(CONSTRAINT_GROUPS),$(BUILD)/replay/$(cell)/$(group).txt))
replay: $(REPLAY_REPORTS)

# The study replays every written push-out entry
define replay_all_rules
$(BUILD)/replay-all/$(1)/$(2).txt: $(TOOL) ledger/pushout/$(1).csv
	$(TOOL) replay --cell cells/$(1).toml --group $(2) --ledger ledger/pushout/$(1).csv \
	  --entries all --folder $(BUILD)/replay-all/$(1) --report $$@
endef
$(foreach cell,$(CELLS),$(foreach group,$(CONSTRAINT_GROUPS),$(eval $(call replay_all_rules,$(cell),$(group)))))

replay-all: $(foreach cell,$(CELLS),$(foreach group,$(CONSTRAINT_GROUPS),$(BUILD)/replay-all/$(cell)/$(group).txt))
	@grep -c '^PASS' $^

# Planted-fault check: the tool is built afresh from these sources and re-measures the
# 5 ps / 5 ps push-out setup entries with the sample's cache present, then replays them.
FAULT := $(BUILD)/fault
fault-check:
	cmake -S . -B $(FAULT)/tool -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(FAULT)/tool -j$(JOBS) --target pushout >/dev/null
	@mkdir -p $(FAULT)/cache && test -f $(SAMPLE)/cache.sqlite && cp $(SAMPLE)/cache.sqlite $(FAULT)/cache/runs.sqlite
	for group in setup_rising.D.rise setup_rising.D.fall; do \
	  $(FAULT)/tool/pushout characterise --cell cells/DFFHQNx1_ASAP7_75t_R.toml --criterion pushout --group $$group \
	    --entries 5:5 --cache $(FAULT)/cache/runs.sqlite --out $(FAULT)/$$group.csv || exit 1; \
	  $(FAULT)/tool/pushout replay --cell cells/DFFHQNx1_ASAP7_75t_R.toml --group $$group \
	    --ledger $(FAULT)/$$group.csv --entries 5:5 --folder $(FAULT)/replay || exit 1; \
	done

# Both sign-offs run whole; either failing fails the target
signoff: rebuilt $(SAMPLE_REPORTS) $(REPLAY_REPORTS)
	status=0; \
	signoff run signoff/pushout.toml || status=1; \
	signoff run signoff/passfail.toml || status=1; \
	exit $$status

pending:
	@echo "Unmet list (signoff/pending):"
	@cat signoff/pending

test: $(BUILD)/.deps
	$(MAKE) unit
	$(MAKE) -j$(JOBS) rebuilt sample replay
	status=0; $(MAKE) signoff || status=1; $(MAKE) pending; exit $$status
.PHONY: fault-check rebuilt

# Equal copies of the specification's locked files (a developer step; CI never reads shared/)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
.PHONY: lock

# Committed reports from the last sign-off runs (not part of the tests)
kit-report:
	python3 reports/kit_comparison.py --criterion pushout=$(BUILD)/signoff/pushout \
	  --criterion passfail=$(BUILD)/signoff/passfail > reports/kit_comparison.md
.PHONY: kit-report
