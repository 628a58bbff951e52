PYTHON ?= python3
WORKERS ?= $(shell nproc)
CORNER = tt_025C_1v80
LIBRARIES = sky130_fd_sc_hd sky130_fd_sc_hdll

.PHONY: setup lib check test bench pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# main job: 200 samples, copies kept under liberty/
lib: setup
	$(PYTHON) -m clover_sigma lib --stage main --workers $(WORKERS)
	mkdir -p liberty/$(CORNER)
	for name in $(LIBRARIES); do cp build/lib/$(CORNER)/$${name}__$(CORNER)__lvf.lib liberty/$(CORNER)/; done
	for name in $(LIBRARIES); do signoff run signoff/$$name.toml; done
	$(PYTHON) -m clover_sigma report
	$(PYTHON) -m clover_sigma twins

test: setup
	$(PYTHON) -m pytest -q tests

# CI: unit tests, the CI sample, then signoff on both libraries
check: setup
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m clover_sigma lib --stage ci --workers $(WORKERS)
	status=0; for name in $(LIBRARIES); do signoff run signoff/$$name.toml || status=1; done; \
	$(PYTHON) -m clover_sigma pending; exit $$status

bench: setup
	$(PYTHON) tests/bench/bench.py

pending:
	$(PYTHON) -m clover_sigma pending

clean:
	rm -rf build
