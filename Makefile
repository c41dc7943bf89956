PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages sim test check pending crossings skew gds

all: check

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

sim: packages gds
	signoff sim signoff/ovamix.toml sync --corner tt --samples 0 -j $(JOBS)

test: packages
	$(PYTHON) -m pytest -q tests

gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixcore.py

# signoff exits 0 on PASS and on OPEN, where every failing item is listed in signoff/pending
check: test gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# outside CI: the crossings of the corner ranges, recorded in doc/corners.rst
crossings: packages gds
	signoff run sweeps/crossings.toml -j $(JOBS)

# outside CI: each block's share of the I/Q skew, 20 mismatch samples at tt on the schematics
skew: packages
	signoff run sweeps/skew.toml -j $(JOBS)
