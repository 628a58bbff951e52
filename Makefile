PYTHON ?= python3
WORKERS ?= $(shell nproc)
# make lib CELLS="clkinv_4" builds the sigma of those cells alone and holds the other cells' committed sigma to the
# route on the 3 x 3 subgrid. The validation, off-grid and mid-table gates draw the samples of those cells alone
# and judge the committed samples of the others against the new tables; the ring gates run whole.
CELLS ?=
LIB_CELLS = $(if $(strip $(CELLS)),--cells $(CELLS) --others held,)
KEEP = $(if $(strip $(CELLS)),--cells $(CELLS) --keep liberty/$(CORNER)/$(1),)
CORNER = tt_025C_1v80
LIBRARIES = sky130_fd_sc_hd sky130_fd_sc_hdll

.PHONY: setup lib constraints check test bench pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# main job: the mismatch law, the libraries with sigma by the sensitivity route on the sigma index, the validation
# gate, the off-grid check, the mid-table gate, the ring gates and the mapped design's timed path with its Monte
# Carlo, copies kept under liberty/. A gate that misses still lets the rest run, so that its figures are written,
# and fails the job at the end.
lib: setup
	$(PYTHON) -m clover_sigma law --stage main --workers $(WORKERS)
	rm -rf build/lib/$(CORNER)
	status=0; \
	$(PYTHON) -m clover_sigma lib --stage main $(LIB_CELLS) --workers $(WORKERS) || status=1; \
	test -f build/lib/$(CORNER)/unfiltered/sky130_fd_sc_hd__$(CORNER)__lvf.lib || exit 1; \
	$(PYTHON) -m clover_sigma validate --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --committed build/lib/$(CORNER)/validation $(call KEEP,validation) --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma offgrid --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --committed build/lib/$(CORNER)/offgrid $(call KEEP,offgrid) --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma midtable --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --committed build/lib/$(CORNER)/midtable $(call KEEP,midtable) --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma ring-check --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --committed build/lib/$(CORNER)/ring --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma release --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --figures build/lib/$(CORNER) --out build/lib/$(CORNER) || exit 1; \
	$(PYTHON) -m clover_sigma constraint-check --libraries build/lib/$(CORNER) \
	    --figures build/lib/$(CORNER)/constraints --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma mapping --stage main --libraries build/lib/$(CORNER) \
	    --figures build/lib/$(CORNER)/mapping --workers $(WORKERS) || status=1; \
	mkdir -p liberty/$(CORNER)/unfiltered liberty/$(CORNER)/offgrid liberty/$(CORNER)/midtable \
	    liberty/$(CORNER)/validation liberty/$(CORNER)/refinement liberty/$(CORNER)/ring liberty/$(CORNER)/mapping \
	    liberty/$(CORNER)/constraints; \
	for name in $(LIBRARIES); do \
	    cp build/lib/$(CORNER)/$${name}__$(CORNER)__lvf.lib liberty/$(CORNER)/; \
	    cp build/lib/$(CORNER)/unfiltered/$${name}__$(CORNER)__lvf.lib liberty/$(CORNER)/unfiltered/; \
	done; \
	cp build/lib/$(CORNER)/offgrid/*.csv liberty/$(CORNER)/offgrid/; \
	cp build/lib/$(CORNER)/midtable/*.csv liberty/$(CORNER)/midtable/; \
	cp build/lib/$(CORNER)/refinement/*.csv liberty/$(CORNER)/refinement/; \
	cp build/lib/$(CORNER)/validation/*.csv liberty/$(CORNER)/validation/; \
	cp build/lib/$(CORNER)/ring/*.csv liberty/$(CORNER)/ring/; \
	cp build/lib/$(CORNER)/mapping/paths.csv liberty/$(CORNER)/mapping/; \
	cp build/lib/$(CORNER)/constraints/figures.csv liberty/$(CORNER)/constraints/; \
	cp build/law/mismatch-law.$(CORNER).toml liberty/$(CORNER)/; \
	for name in $(LIBRARIES); do signoff run signoff/$$name.toml || status=1; done; \
	$(PYTHON) -m clover_sigma report; \
	$(PYTHON) -m clover_sigma law-report; \
	$(PYTHON) -m clover_sigma routes-report; \
	$(PYTHON) -m clover_sigma twins; \
	$(PYTHON) -m clover_sigma ring-report; \
	$(PYTHON) -m clover_sigma flop-report; \
	$(PYTHON) -m clover_sigma mapping-report; \
	exit $$status

# the flops' constraint tables bisected again in the committed libraries, which keep every other table and the
# gates' committed figures, then the release, the constraint check, signoff (whose planted faults run the law's
# commands on CI's pair decks) and the flop report
constraints: setup
	rm -rf build/lib/$(CORNER)
	$(PYTHON) -m clover_sigma constraints --tables liberty/$(CORNER)/unfiltered \
	    --out build/lib/$(CORNER)/unfiltered --workers $(WORKERS)
	status=0; \
	$(PYTHON) -m clover_sigma release --stage main --tables build/lib/$(CORNER)/unfiltered \
	    --figures liberty/$(CORNER) --out build/lib/$(CORNER) || exit 1; \
	$(PYTHON) -m clover_sigma constraint-check --libraries build/lib/$(CORNER) \
	    --figures build/lib/$(CORNER)/constraints --workers $(WORKERS) || status=1; \
	mkdir -p liberty/$(CORNER)/constraints; \
	for name in $(LIBRARIES); do \
	    cp build/lib/$(CORNER)/$${name}__$(CORNER)__lvf.lib liberty/$(CORNER)/; \
	    cp build/lib/$(CORNER)/unfiltered/$${name}__$(CORNER)__lvf.lib liberty/$(CORNER)/unfiltered/; \
	done; \
	cp build/lib/$(CORNER)/constraints/figures.csv liberty/$(CORNER)/constraints/; \
	$(PYTHON) -m clover_sigma law --stage ci --workers $(WORKERS) || status=1; \
	for name in $(LIBRARIES); do signoff run signoff/$$name.toml || status=1; done; \
	$(PYTHON) -m clover_sigma flop-report --keep-sigma; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q -n $(WORKERS) tests

# CI: unit tests, the held-out gate, the CI sample with the spot check of the committed cells, the validation
# gate, the off-grid check, the mid-table gate and the ring gates of the committed figures, the mapped design on
# the libraries just written with its timed-path gate, then signoff with the planted faults
check: setup
	$(PYTHON) -m pytest -q -n $(WORKERS) tests
	$(PYTHON) -m clover_sigma law --stage ci --workers $(WORKERS)
	$(PYTHON) -m clover_sigma lib --stage ci --workers $(WORKERS)
	status=0; \
	$(PYTHON) -m clover_sigma validate --stage ci --tables build/lib/$(CORNER)/unfiltered --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma offgrid --stage ci --tables liberty/$(CORNER)/unfiltered \
	    --committed liberty/$(CORNER)/offgrid --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma midtable --stage ci --tables liberty/$(CORNER)/unfiltered \
	    --committed liberty/$(CORNER)/midtable --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma ring-check --stage ci --tables liberty/$(CORNER)/unfiltered \
	    --committed liberty/$(CORNER)/ring --workers $(WORKERS) || status=1; \
	$(PYTHON) -m clover_sigma release --stage ci --tables build/lib/$(CORNER)/unfiltered \
	    --figures liberty/$(CORNER) --out build/lib/$(CORNER) || exit 1; \
	$(PYTHON) -m clover_sigma mapping --stage ci --libraries build/lib/$(CORNER) --workers $(WORKERS) || status=1; \
	for name in $(LIBRARIES); do signoff run signoff/$$name.toml || status=1; done; \
	$(PYTHON) -m clover_sigma pending; exit $$status

bench: setup
	$(PYTHON) tests/bench/bench.py

pending:
	$(PYTHON) -m clover_sigma pending

clean:
	rm -rf build
