SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
VENV := .venv
BIN := $(VENV)/bin

# Every test step runs even after one has failed, so that CI shows all of them
# with their times, and so does each command within a step. make still exits
# non-zero if any of them failed.
MAKEFLAGS += --keep-going
.NOTPARALLEL:
.PHONY: all test unit sample paths mapped clocked capacitance loads signoff pending

# STEP TIMING
# $(call step,NAME,COMMAND)
step = @start=$$EPOCHREALTIME; $(2); status=$$?; \
	LC_ALL=C awk -v start=$$start -v end=$$EPOCHREALTIME -v status=$$status \
		'BEGIN { printf "time %-8s %8.1f s  exit %d\n", "$(1)", end - start, status }'; \
	exit $$status

# MAIN JOB
all: $(BIN)/alstave
	$(call step,build,$(BIN)/alstave build --jobs $(JOBS))
	$(call step,kit,$(BIN)/alstave build --library kit_reference --jobs $(JOBS))
	$(call step,closed,$(BIN)/alstave closed --jobs $(JOBS))

# VIRTUAL ENVIRONMENT
$(BIN)/alstave: pyproject.toml
	$(call step,install,test -x $(BIN)/python || $(PYTHON) -m venv $(VENV); \
		$(BIN)/python -m pip install --quiet --editable '.[test]' && touch $@)

# TESTS
test: unit sample paths mapped clocked capacitance loads signoff pending

unit: $(BIN)/alstave
	$(call step,unit,$(BIN)/python -m pytest -q -p no:cacheprovider)

sample: $(BIN)/alstave
	$(call step,sample,(status=0; \
		$(BIN)/alstave build --sample --jobs $(JOBS) || status=1; \
		$(BIN)/alstave build --library kit_reference --sample --jobs $(JOBS) || status=1; \
		$(BIN)/alstave closed --out build/closed --jobs $(JOBS) || status=1; \
		exit $$status))

paths: $(BIN)/alstave
	$(call step,paths,$(BIN)/alstave check paths --jobs $(JOBS))

mapped: $(BIN)/alstave
	$(call step,mapped,$(BIN)/alstave check mapped --jobs $(JOBS))

clocked: $(BIN)/alstave
	$(call step,clocked,$(BIN)/alstave check clocked --jobs $(JOBS))

capacitance: $(BIN)/alstave
	$(call step,capacitance,$(BIN)/alstave check capacitance --jobs $(JOBS))

loads: $(BIN)/alstave
	$(call step,loads,$(BIN)/alstave check loads --jobs $(JOBS))

signoff: $(BIN)/alstave
	$(call step,signoff,(status=0; \
		signoff run -j $(JOBS) signoff/jm_cells.toml || status=1; \
		signoff run -j $(JOBS) signoff/kit_reference.toml || status=1; \
		exit $$status))

# prints signoff/pending and fails on a row that excuses an accuracy check
pending: $(BIN)/alstave
	$(call step,pending,$(BIN)/alstave pending --check)
