# -----------------------------------------------------------------------------
# Makefile  Build, sign-off and test targets of Errflf
# -----------------------------------------------------------------------------

PYTHON          ?= python3
SIGNOFF_CONFIGS := cells flf3 strongarm channel

.PHONY: install synth tables size report cells layout signoff test design

# ---- Build ------------------------------------------------------------------

install:
	$(PYTHON) -m pip install -e ".[test]"

synth:
	$(PYTHON) -m errflf.cli synth specs/flf3.toml

cells:
	$(PYTHON) -m errflf.cli cells

layout: cells
	$(PYTHON) -m errflf.cli layout

design: tables
	$(PYTHON) -m errflf.cli design specs/flf3.toml

tables:
	$(PYTHON) -m errflf.gmid.sweep

size:
	$(PYTHON) -m errflf.cli size specs/flf3.toml

report:
	$(PYTHON) -m errflf.cli report specs/flf3.toml

# ---- Sign-off and tests -----------------------------------------------------

# Every configuration runs even after one has failed, so that CI shows them all. Only
# the last line decides, and SIGNOFF OPEN passes here because signoff/pending holds
# all that fails.
signoff:
	@mkdir -p build
	@status=0; \
	for n in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$n.toml > build/signoff-$$n.out 2>&1; \
	  last=$$(tail -n 1 build/signoff-$$n.out); \
	  echo "$$n: $$last"; \
	  if ! printf '%s\n' "$$last" | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; then \
	    echo "$$n: no SIGNOFF PASS or SIGNOFF OPEN verdict; see build/signoff-$$n.out" >&2; \
	    status=1; \
	  fi; \
	done; \
	exit $$status

# The layout comes first because pytest simulates the extracted cells, and the gm/ID
# tables because the sizing tests read them. The guard-ring check runs on the GDS of
# every built cell.
test: layout tables
	$(PYTHON) -m errflf.cli rules
	$(PYTHON) -m pytest
	$(MAKE) signoff
