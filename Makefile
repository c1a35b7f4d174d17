# gavcurveref

CELLS := gcr_core gcr_opamp gcr_bias gcr_startup gcr_squarer gcr_pdshift gcr_trimshift gcr_trim
CONFIG := signoff/gavcurveref.toml
BLOCKS := signoff/blocks.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := gcr_core gcr_squarer
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
PYTHON ?= python3
SEEDS ?= 40
VDD ?= 3.0
CORNER ?= slow
N ?= 20000
BLOCK_RUNS ?= build/yield/blocks
MODEL_RUNS ?= build/yield/model
JOBS ?= 2
YIELD_BENCHES := array_delta_vbe opamp_offset core_mirror core_copy_ratio core_resistors squarer_mismatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := vref_temp psrr wake supply loop power_up trim_codes trim_temp trim_step
TRIM_RUNS ?= build/trim
BLOCK_BENCHES := npn_vbe array_delta_vbe opamp_ac opamp_offset squarer_temp pdshift_toggle
CROSSING_BENCHES := opamp_ac squarer_temp pdshift_toggle vref_temp power_up
CROSSINGS := ff_3v0_hot,sf_3v0_cold,sf_3v6_hot,fs_3v0_cold,fs_3v6_hot,ss_rwcs_hbcs,ss_rbcs_hwcs,ff_rwcs_hbcs,ff_rbcs_hwcs,fs_3v6_cold_rwcs_hbcs,ss_3v6_cold,sf_3v6_cold
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(SIGNOFF_CONFIGS:signoff/%.toml=build/signoff/%)

.PHONY: all deps netlist sim wake corners mc blocks crossings stress rules test signoff layout pex model yield trim flow datasheet clean

all: netlist

# Install the Python packages that the benches and tests import
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Netlist each leaf cell from its schematic
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $<
	test -s $@

# Run the whole macro at the typical corner
sim: deps netlist
	signoff sim $(CONFIG) vref_temp --corner typical
	signoff sim $(CONFIG) supply --corner typical
	signoff sim $(CONFIG) wake --corner typical

wake: deps netlist
	signoff sim $(CONFIG) wake --corner typical

# Run every bench at every corner
corners: deps netlist
	for bench in $(BENCHES); do \
	  for corner in typical slow fast; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Run the mismatch bench with fixed seeds
mc: deps netlist
	signoff sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SEEDS) --at vdd=$(VDD)

# Run the block benches at their own corners
blocks: deps netlist
	signoff sim $(BLOCKS) $(BLOCK_BENCHES)

# Run each block's shortest bench and the whole macro at the crossings
crossings: deps netlist
	signoff sim $(BLOCKS) $(CROSSING_BENCHES) --corner $(CROSSINGS)

# Print the worst device voltages at fast and at ss, 3.6 V, -20 C
stress: deps netlist
	signoff sim $(BLOCKS) stress

# Measure LU.b and the wide-metal spacing on the drawn cells
rules: deps layout
	$(PYTHON) -m gavcurveref.rules $(LAYOUTS)

# Test the measurement code beside the sign-off, and measure the own rules
# The sign-off runs at nice 10, so that pytest keeps a whole core and its subprocess time-outs hold.
test: deps netlist layout
	@status=0; \
	mkdir -p build/pytest; rm -f build/pytest/status; \
	echo "make test: pytest in the background, log in build/pytest/pytest.log"; \
	( $(PYTHON) -m pytest -v tests > build/pytest/pytest.log 2>&1; echo $$? > build/pytest/status ) & \
	echo "make test: own rule measurements"; \
	$(PYTHON) -m gavcurveref.rules $(LAYOUTS) || status=1; \
	nice -n 10 $(MAKE) --no-print-directory signoff || status=1; \
	wait; \
	echo "make test: pytest log"; \
	cat build/pytest/pytest.log; \
	code=$$(cat build/pytest/status 2>/dev/null || echo missing); \
	echo "make test: pytest exit $$code"; \
	test "$$code" = 0 || status=1; \
	exit $$status

# Sign off every configuration side by side
# The cores add up to a little over the eight of CI, and each line is labelled with its configuration.
# blocks gets five, because with four it ran alone for its last 360 s in the CI of 85c8f47. Eight each ran
# slower still, because each simulation took more CPU time beside 16 others (doc/failures.rst).
signoff: deps netlist layout
	@status=0; started=$$(date +%s); \
	mkdir -p build/test; rm -f build/test/*.status; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in gavcurveref) cores=6 ;; blocks) cores=5 ;; *) cores=1 ;; esac; \
	  echo "make signoff: signoff run -j $$cores $$config"; \
	  ( start=$$(date +%s); \
	    { signoff run -j $$cores $$config; echo $$? > build/test/$$name.status; } 2>&1 | \
	      sed -u "s|^|[$$name] |" | tee build/test/$$name.log; \
	    echo "make signoff: signoff run $$config took $$(( $$(date +%s) - start )) s" ) & \
	done; \
	wait; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/test/$$name.status 2>/dev/null || echo missing); \
	  echo "make signoff: signoff run $$config exit $$code, $$(tail -n 1 build/test/$$name.log)"; \
	  test "$$code" = 0 || status=1; \
	done; \
	echo "make signoff: every configuration took $$(( $$(date +%s) - started )) s of wall time"; \
	exit $$status

# Draw the matched cells in Magic and add EXTBlock over their resistors
layout: $(LAYOUTS)
build/gds/%.gds: layout/%.tcl layout/extblock.py
	mkdir -p build/gds
	rm -f $@
	@echo "make layout: drawing $* in Magic, whole log in build/gds/$*.magic.log"
	@cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 || \
	  { tail -n 40 $*.magic.log; echo "make layout: Magic failed on $*" >&2; exit 1; }
	@# Print Magic's warnings and errors, which its echo of every box would hide
	@grep -i -E "warning|error" build/gds/$*.magic.log | sed "s|^|make layout: $*: |" || true
	test -s $@
	$(PYTHON) layout/extblock.py $@

# Extract both cells, then run vref_temp and psrr at typical on the schematics and on the extracted netlists
pex: deps netlist layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	for bench in vref_temp psrr; do \
	  signoff sim $(CONFIG) $$bench --corner typical --schematic --out build/pex/$$bench.schematic || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner typical --out build/pex/$$bench.extracted || exit 1; \
	  $(PYTHON) -m gavcurveref.pex build/pex/$$bench.schematic/spec build/pex/$$bench.extracted/spec || exit 1; \
	done

# Fit the error model at one corner and print it beside the transistor curve
model: deps netlist layout
	@case "$(CORNER)" in \
	  ss|slow) name=slow ;; tt|typical) name=typical ;; ff|fast) name=fast ;; \
	  *) echo "make model: CORNER=$(CORNER) is none of ss, tt, ff, slow, typical or fast" >&2; exit 1 ;; \
	esac; \
	echo "make model: signoff sim $(CONFIG) model --corner $$name -j 1 --out build/model/$$name"; \
	status=0; \
	signoff sim $(CONFIG) model --corner $$name -j 1 --out build/model/$$name || status=1; \
	echo "make model: run build/model/$$name/spec/model/$$name, $$name corner, extracted gcr_core and gcr_squarer, other blocks as schematics"; \
	$(PYTHON) -m gavcurveref.model --table build/model/$$name/spec/model/$$name/model_curve.csv || status=1; \
	exit $$status

# Run the model with mismatch and process samples and write the committed yield summary
# signoff sim also exits non-zero when a row of these benches is missed, so the target stops then as well.
yield: deps netlist layout
	@echo "make yield: model bench at slow, typical and fast, each at 3.0 and 3.3 V, into $(MODEL_RUNS)"
	signoff sim $(CONFIG) model --corner slow,typical,fast --at vdd=3.0,3.3 -j $(JOBS) --out $(MODEL_RUNS) || \
	  { echo "make yield: FAILED, a model run failed or missed its row, see $(MODEL_RUNS)/spec/model" >&2; exit 1; }
	@echo "make yield: block benches with 40 samples at slow on $(JOBS) cores into $(BLOCK_RUNS)"
	signoff sim $(BLOCKS) $(YIELD_BENCHES) --corner slow --samples 40 -j $(JOBS) --out $(BLOCK_RUNS) || \
	  { echo "make yield: FAILED, a block sample run failed or missed its row, see $(BLOCK_RUNS)/spec" >&2; exit 1; }
	$(PYTHON) -m gavcurveref.yield_run --samples $(N) --blocks $(BLOCK_RUNS) --models $(MODEL_RUNS) \
	  --csv doc/yield_summary.csv --histogram doc/img/yield_histogram.png || \
	  { echo "make yield: FAILED, the yield summary could not be written" >&2; exit 1; }

# Run the trim search on SEEDS samples at each locked corner and write the committed summary
trim: deps netlist layout
	@echo "make trim: trim_search with $(SEEDS) samples at typical, slow and fast on $(JOBS) cores into $(TRIM_RUNS)"
	signoff sim $(CONFIG) trim_search --corner typical,slow,fast --samples $(SEEDS) -j $(JOBS) --out $(TRIM_RUNS) || \
	  { echo "make trim: FAILED, a sample failed or missed its row, see $(TRIM_RUNS)/spec/trim_search" >&2; exit 1; }
	$(PYTHON) -m gavcurveref.trim_summary $(TRIM_RUNS) --csv doc/trim_summary.csv

# Run gcr_trimctl through the stock OpenROAD flow in build/flow and print its violations and slack
flow:
	$(PYTHON) -m gavcurveref.trim_flow

# Write the datasheet, first running again the sign-off and model runs that are missing or older than the sources
# A sign-off run that ends FAIL still has a report, and the datasheet shows its rows as missed.
datasheet: deps
	$(PYTHON) -m gavcurveref.freshness --committed
	$(PYTHON) -m gavcurveref.freshness $(SIGNOFF_RUNS) || $(MAKE) --no-print-directory signoff || \
	  echo "make datasheet: a sign-off run did not pass"
	for corner in typical slow fast; do \
	  $(PYTHON) -m gavcurveref.freshness --marker spec/values.csv build/model/$$corner || \
	    $(MAKE) --no-print-directory model CORNER=$$corner || exit 1; \
	done
	$(PYTHON) -m gavcurveref.datasheet

clean:
	rm -rf build
