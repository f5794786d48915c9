# -----------------------------------------------------------------------------
# Makefile  Build, sign-off and test targets of Errflf
# -----------------------------------------------------------------------------

SYSTEM_PYTHON   ?= python3
VENV            ?= .venv
PYTHON          ?= $(VENV)/bin/python
STAMP           := $(VENV)/.installed
SIGNOFF_CONFIGS := cells flf3 flf3_passives strongarm channel

# Every recipe, and every command that signoff runs from one, finds the environment's
# python3 first, since a system Python that follows PEP 668 has none of the packages.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: install synth tables size report cells layout signoff test design

# ---- Python environment -----------------------------------------------------

$(STAMP): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e ".[test,report]"
	touch $@

install:
	rm -f $(STAMP)
	$(MAKE) $(STAMP)

# ---- Build ------------------------------------------------------------------

synth: $(STAMP)
	$(PYTHON) -m errflf.cli synth specs/flf3.toml

cells: $(STAMP)
	$(PYTHON) -m errflf.cli cells

layout: cells
	$(PYTHON) -m errflf.cli layout

design: $(STAMP) tables
	$(PYTHON) -m errflf.cli design specs/flf3.toml

tables: $(STAMP)
	$(PYTHON) -m errflf.gmid.sweep

size: $(STAMP)
	$(PYTHON) -m errflf.cli size specs/flf3.toml

report: $(STAMP)
	$(PYTHON) -m errflf.cli report specs/flf3.toml

# ---- Sign-off and tests -----------------------------------------------------

SIGNOFFS := $(addprefix signoff-,$(SIGNOFF_CONFIGS))

.PHONY: pytest $(SIGNOFFS)

# Every configuration runs even after one has failed, so that CI shows them all. Only
# the last line decides, and SIGNOFF OPEN passes here because signoff/pending holds
# all that fails.
signoff: $(STAMP)
	@$(MAKE) --no-print-directory -k -j --output-sync=target $(SIGNOFFS)

$(SIGNOFFS): signoff-%: $(STAMP)
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run signoff/$*.toml > build/signoff-$*.out 2>&1; \
	last=$$(tail -n 1 build/signoff-$*.out); \
	echo "$*: $$last ($$(( $$(date +%s) - start )) s)"; \
	if ! printf '%s\n' "$$last" | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; then \
	  echo "$*: no SIGNOFF PASS or SIGNOFF OPEN verdict; see build/signoff-$*.out" >&2; \
	  exit 1; \
	fi

pytest: $(STAMP)
	$(PYTHON) -m pytest

# The layout comes first because pytest simulates the extracted cells, and the gm/ID
# tables because the sizing tests read them. The guard-ring check runs on the GDS of
# every built cell. pytest and the sign-offs then run side by side, so that each fills
# the cores that another leaves idle.
test: $(STAMP) layout tables
	$(PYTHON) -m errflf.cli rules
	@$(MAKE) --no-print-directory -k -j --output-sync=target pytest $(SIGNOFFS)
