PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages sim test check pending crossings skew fitcheck offset-device gds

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

# outside CI: the sync fit against runs of ten hold time constants at the four corners
fitcheck: packages gds
	signoff run sweeps/fitcheck.toml -j $(JOBS)

# outside CI: the offset bench at tt on a copy with one OTA input device 10 % narrower
offset-device: packages
	rm -rf build/offset_device && mkdir -p build/offset_device
	git ls-files | tar -cf - -T - | tar -xf - -C build/offset_device
	cd build/offset_device && patch -p1 < ../../tests/cases/offset_device.patch && $(MAKE) --no-print-directory gds
	cd build/offset_device && signoff sim signoff/ovamix.toml offset --corner tt --samples 0 --out ../runs/offset_device
