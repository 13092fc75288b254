# madbulkref: the two commands of the README and the longer records.
CONFIG := signoff/madbulkref.toml
BENCHES := vref line psrr loop startup slowramp tc
PYTEST := python3 -m pytest -q tests

.PHONY: sim test pytest signoff pending spread-split

# the whole reference at typical: every locked bench at the tt corner, figures printed
sim:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

# the tests: the project's pytest tests, then the whole sign-off run, then the pending list
# (printed after each run, whatever its verdict)
test: pytest signoff

pytest:
	$(PYTEST)

signoff:
	@mkdir -p build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c > build/signoff-$$(basename $$c .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$c .toml).log; $(MAKE) --no-print-directory pending; \
	  [ $$rc -eq 0 ] || exit $$rc; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

# the vref bench's spread at tt split by the devices that draw it, 30 samples a group, two
# simulations at a time (outside CI: its configuration is not in signoff/)
spread-split:
	python3 tools/spread_split.py --samples 30 --jobs 2
