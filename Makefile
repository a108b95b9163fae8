# ==============================================================
# Makefile -- kagtune main job and tests
# ==============================================================
PYTHON_EXE ?= python3
MAGIC      = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS      = kag_ota kag_eota kag_ddcc kag_bias
SCHEMATICS = kag_ota kag_eota kag_ddcc kag_bias

all: tables sizing netlists layouts signoff

# tables
tables:
	tclsh tool/kagtune tables

# plots of the tables for doc/tables.md, outside CI (needs ImageMagick)
plots: tables
	tclsh tool/bench/plot_tables.tcl

# sizing: sizes into the schematics, prediction and margin report
sizing: tables
	mkdir -p build/sizing
	tclsh sizing/kag_eota.tcl > build/sizing/kag_eota.out
	cat build/sizing/kag_eota.out
	tclsh sizing/kag_ddcc.tcl --report build/sizing/kag_ddcc.md > build/sizing/kag_ddcc.out
	cat build/sizing/kag_ddcc.out
	tclsh sizing/kag_bias.tcl --report build/sizing/kag_bias.md > build/sizing/kag_bias.out
	cat build/sizing/kag_bias.out

# the R rows' bands must name the prediction of this sizing run
check-sizing: sizing
	git diff --exit-code -- xschem/kag_ota.sch xschem/kag_eota.sch xschem/kag_ddcc.sch xschem/kag_bias.sch
	@lo=$$(sed -n 's/^r_lo_ohm = //p' build/sizing/kag_eota.out); \
	hi=$$(sed -n 's/^r_hi_ohm = //p' build/sizing/kag_eota.out); \
	grep -qF "(r_lo_ohm = $$lo, r_hi_ohm = $$hi)" signoff/eota.toml || \
	    { echo "signoff/eota.toml: R bands do not name the prediction r_lo_ohm = $$lo, r_hi_ohm = $$hi"; exit 1; }

# netlists from schematics
BENCHES = eota_ac eota_lin ddcc_ac ddcc_thd bias_tran

netlists:
	sh xschem/netlist.sh $(SCHEMATICS)
	sh benches/netlist.sh $(BENCHES)

# fresh copies for the rebuilt check of signoff
rebuilt-views:
	sh xschem/netlist.sh -o build/netlist $(SCHEMATICS)
	sh benches/netlist.sh -o build/benches $(BENCHES)

# layouts
layouts: $(CELLS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/lib.tcl netlist/%.spice
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }

build/layout/kag_eota.mag: build/layout/kag_ota.mag

# guard rings of kag_eota and kag_ddcc, on the GDS written with each .mag
check-ring: build/layout/kag_eota.mag build/layout/kag_ddcc.mag
	$(PYTHON_EXE) checks/guard_ring.py build/layout/kag_eota.gds kag_eota
	$(PYTHON_EXE) checks/guard_ring.py build/layout/kag_ddcc.gds kag_ddcc

# sign-off
signoff: layouts rebuilt-views
	signoff run signoff/kagtune.toml

# each stage prints its elapsed time for doc/budget.md
test:
	@for stage in test-tool test-checks check-ring signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "== stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

test-tool:
	tclsh tool/tests/all.tcl

test-checks: check-sizing layouts
	sh tests/predict/run_tests.sh
	sh checks/predict_eota.sh
	sh tests/eota/run_tests.sh
	python3 -m unittest discover -s tests/crossings
	sh checks/eota_share.test.sh
	sh tests/ddcc_share/run_tests.sh
	sh tests/sizing_ddcc/run_tests.sh
	sh tests/sizing_bias/run_tests.sh
	tclsh tests/sizing_ddcc/budget.test
	tclsh tests/sizing_eota/headroom.test
	sh tests/ddcc_ac/run_tests.sh
	sh tests/ddcc_thd/run_tests.sh
	sh tests/bias_tran/run_tests.sh
	sh tests/predict_extracted/run_tests.sh
	sh tests/listed_miss/run_tests.sh
	sh tests/r_sweep/run_tests.sh
	sh checks/predict_eota.sh ff 125 1.52
	sh checks/listed_miss.sh project:predict_crossing sh checks/predict_eota.sh ss -40 1.52
	sh checks/listed_miss.sh project:predict_extracted sh checks/predict_extracted.sh
	@if [ -d tests/guard_ring ]; then $(PYTHON_EXE) -m unittest discover -s tests/guard_ring -v; fi

.PHONY: all tables plots sizing check-sizing netlists rebuilt-views layouts check-ring signoff test test-tool test-checks
