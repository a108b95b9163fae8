# ==============================================================
# Makefile -- kagtune main job and tests
# ==============================================================
PYTHON_EXE ?= python3

all: signoff

signoff:
	signoff run signoff/kagtune.toml

test: test-tool test-checks signoff

test-tool:
	tclsh tool/tests/all.tcl

test-checks:
	sh tests/predict/run_tests.sh
	@if [ -d tests/guard_ring ]; then $(PYTHON_EXE) -m unittest discover -s tests/guard_ring -v; fi

.PHONY: all signoff test test-tool test-checks
