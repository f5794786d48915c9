# Errflf: every target runs from the repository root with relative paths.

PYTHON ?= python3
SIGNOFF_CONFIGS := cells flf3 strongarm channel

.PHONY: install cells layout signoff test design

install:
	$(PYTHON) -m pip install -e ".[test]"

cells:
	$(PYTHON) -m errflf.cli cells

layout: cells
	$(PYTHON) -m errflf.cli layout

# Every configuration runs, even after one has failed, so that CI shows them all. Each
# output is kept in build/signoff-NAME.out; only its last line, the verdict, decides:
# SIGNOFF PASS or SIGNOFF OPEN (all that fails stands in signoff/pending), else make fails.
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

# pytest first, as it is fast. Any non-zero exit fails, so exit 5 (no tests collected)
# fails too.
test:
	$(PYTHON) -m pytest
	$(MAKE) layout
	$(MAKE) signoff

design:
	$(PYTHON) -m errflf.cli design specs/flf3.toml
