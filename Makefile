# madbulkref: the two commands of the README and the longer records.
CONFIG := signoff/madbulkref.toml
BENCHES := vref line psrr loop startup slowramp tc
PYTEST := python3 -m pytest -q tests

.PHONY: sim test pytest model model-sweeps kit-curvature layout extract well-diode rules layout-plots signoff pending crossings spread-split datasheet

# the whole reference at typical: the drawn blocks built and extracted, then each locked
# bench of the transistors (all but the model's) at the tt corner without the mismatch samples,
# as many runs at once as this process has cores, and the table of their figures
sim: extract
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $$(nproc) --out build/sim
	@echo "== the typical figures (build/sim/spec/table.md)"; cat build/sim/spec/table.md

# the tests: the project's pytest tests, the model and the drawn blocks built, the kit's two
# rules measured, then every sign-off configuration and the pending list (printed after each
# run, whatever its verdict)
test: pytest model layout extract rules signoff

pytest:
	$(PYTEST)

# the Verilog-A model, compiled to OSDI for ngspice (build/ is never committed)
model:
	@mkdir -p build/model
	openvaf model/madbulkref.va -o build/model/madbulkref.osdi

# the curvature of Q1's VEB from the kit's cards, for the picker (python/mbr/kit_curvature.py)
kit-curvature:
	python3 tools/kit_curvature.py

# the model at all 32 codes against temperature and supply, from its parameters at tt (not in CI)
model-sweeps: model
	signoff sim $(CONFIG) model --corner tt
	python3 python/model_sweeps.py

# the drawn blocks, one script each in layout/; build/ is never committed
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/mbr_*.py))

layout:
	@mkdir -p build/gds
	@for c in $(LAYOUTS); do echo "python3 layout/$$c.py build/gds/$$c.gds"; python3 layout/$$c.py build/gds/$$c.gds || exit 1; done

# each drawn block extracted by Magic (signoff extract), then without the floating rppd
# bodies, which is the netlist that the configurations simulate; the well diode of the
# pair, in the netlists that join the blocks, is checked against the drawing
WELL_NETLISTS := spice/madbulkref.spice benches/loop.sp benches/blocks/bulkcurrent.sp
extract: layout
	@mkdir -p build/extracted/own
	@for c in $(LAYOUTS); do signoff extract -D extracted= signoff/$$c.toml $$c || exit 1; \
	  python3 tools/own_extraction.py build/extracted/$$c.spice build/extracted/own/$$c.spice || exit 1; done
	python3 tools/well_diode.py build/gds/mbr_amp.gds VBP $(WELL_NETLISTS)

# the pair's well diode set to the drawn well in the netlists that join the blocks
well-diode: layout
	python3 tools/well_diode.py build/gds/mbr_amp.gds VBP $(WELL_NETLISTS) --write

# LU.b and the wide-metal spacing measured on each drawn block, beside signoff's DRC
rules: layout
	@for c in $(LAYOUTS); do python3 tools/kit_rules.py build/gds/$$c.gds $$c || exit 1; done

# the committed plots of the drawn blocks, from their GDS
layout-plots: layout
	@for c in $(LAYOUTS); do python3 tools/plot_layout.py build/gds/$$c.gds layout/$$c.png --size 800 || exit 1; done

signoff:
	@mkdir -p build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; begin=$$(date +%s); signoff run $$c > build/signoff-$$(basename $$c .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$c .toml).log; echo "signoff run $$c: $$(( $$(date +%s) - begin )) s"; \
	  $(MAKE) --no-print-directory pending; \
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

# the datasheet's plots: 50 mismatch samples at tt, the benches that the plots need at the
# three corners, then our own AC and supply decks on those runs' netlists (not in CI)
# The vref run names tt alone, because signoff sim draws the samples at every corner given.
datasheet: layout extract
	signoff sim $(CONFIG) vref --corner tt -j 2 --out build/datasheet/spread
	signoff sim $(CONFIG) tc startup psrr loop --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/runs
	python3 python/datasheet_plots.py --runs build/datasheet/runs/spec --spread build/datasheet/spread/spec --out doc/plots
