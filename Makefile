# madbulkref: the two commands of the README and the longer records.
CONFIG := signoff/madbulkref.toml
BENCHES := vref line psrr loop startup slowramp tc
PYTEST := python3 -m pytest -q tests

.PHONY: sim test pytest layout rules signoff pending crossings spread-split

# the whole reference at typical: every locked bench at the tt corner, figures printed
sim:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

# the tests: the project's pytest tests, then the whole sign-off run, then the pending list
# (printed after each run, whatever its verdict)
test: pytest layout rules signoff

pytest:
	$(PYTEST)

# the drawn core; build/ is never committed
layout:
	@mkdir -p build/gds
	python3 layout/mbr_core.py build/gds/mbr_core.gds

# LU.b and the wide-metal spacing measured on the drawn core, beside signoff's DRC
rules: layout
	python3 tools/kit_rules.py build/gds/mbr_core.gds mbr_core

signoff:
	@mkdir -p build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c > build/signoff-$$(basename $$c .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$c .toml).log; $(MAKE) --no-print-directory pending; \
	  [ $$rc -eq 0 ] || exit $$rc; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

# each block's shortest bench once at each crossing of sweeps/crossings.toml (not in CI)
crossings:
	@python3 sweeps/crossings.py

# the vref bench's spread at tt split by the devices that draw it, 30 samples a group, two
# simulations at a time (outside CI: its configuration is not in signoff/)
spread-split:
	python3 tools/spread_split.py --samples 30 --jobs 2
