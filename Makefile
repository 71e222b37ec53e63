SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all

VENV ?= .venv
PYTHON = $(VENV)/bin/python
CUREG = $(VENV)/bin/cureg

CELLS = $(PYTHON) -m cureg.cli cells
# kit cells that the pulse bench and the comparison measure beside ours
KIT_CELLS = sg13g2_dfrbp_1
STAGES = views extract char macro block unit signoff

.PHONY: all venv views extract char macro block unit signoff pending test clean

all: venv views extract char macro block

# PYTHON ENVIRONMENT
venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# CELL VIEWS
# every list of cells comes from cells/cells.toml
views: venv
	for cell in $$($(CELLS) --build leaf); do \
		$(PYTHON) -m cureg.cli leaf $$cell --views build/rebuilt; done
	for cell in $$($(CELLS) --build tile); do \
		$(PYTHON) -m cureg.cli tile $$cell --views build/rebuilt; done

extract: venv
	signoff extract signoff/cureg.toml $$($(CELLS) --build leaf --full) \
		$$($(CELLS) --build tile --full) $(KIT_CELLS)

char: venv
	for corner in typ slow; do for cell in $$($(CELLS) --build char); do \
		$(PYTHON) -m cureg.cli char $$cell --corner $$corner --views build/rebuilt; done; done

# REGISTER MACRO
# Its Liberty is summed from the bit's characterisation and the macro's own extraction, so it
# follows char, and the sums are compared with one whole-macro run at typ.
macro: venv
	$(PYTHON) -m cureg.cli macro --bits 8 --out build --views build/rebuilt
	$(PYTHON) -m cureg.study.macrosum --lib build/rebuilt/lib/cureg_reg8_typ.lib

# ROUTED BLOCK
# The flow writes every result, log, report and object under build/block, none under FLOW_HOME.
# Yosys's abc can hang with a long TMPDIR, so it is set short.
BLOCK = build/block
FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath flow/cfgblk/config.mk) WORK_HOME=$(abspath $(BLOCK)) \
	NUM_CORES=$$(nproc) TMPDIR=/tmp

block: venv
	@for cell in $$($(CELLS) --full); do test -f build/gds/$$cell.gds || \
		{ echo "block: build/gds/$$cell.gds is missing, run make views first" >&2; exit 1; }; done
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	/usr/bin/time -f '%e %U %S' -o $(BLOCK)/time.txt $(FLOW) > $(BLOCK)/flow.log 2>&1 || \
		{ tail -n 40 $(BLOCK)/flow.log >&2; exit 1; }
	grep -h 'Design area' $(BLOCK)/logs/ihp-sg13g2/cfgblk/base/6_report.log
	grep -h -A2 'report_worst_slack\|report_tns' $(BLOCK)/reports/ihp-sg13g2/cfgblk/base/6_finish.rpt | grep -v '^--\|^=\|finish'
	awk '{ printf "block flow: %.0f s wall, %.1f core-minutes\n", $$1, ($$2 + $$3) / 60 }' $(BLOCK)/time.txt
	$(PYTHON) -m cureg.study.strobe

# TESTS
# one worker a CPU that make may run on (nproc follows taskset), each test file on one worker so
# that its module fixtures are built once
unit: venv
	$(PYTHON) -m pytest -q -n $$(nproc) --dist loadfile tests

signoff: venv
	mkdir -p build
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/cureg.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || \
		{ echo "signoff did not end with SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1; }

pending:
	@echo "== signoff/pending =="
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing" >&2; exit 1; fi

test: venv
	@status=0; \
	for stage in $(STAGES); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || status=$$?; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
		if [ $$status -ne 0 ]; then break; fi; \
	done; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory pending || if [ $$status -eq 0 ]; then status=1; fi; \
	echo "stage pending: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
