# TUSPA build and tests

KIT ?= sky130
KITS := sky130
CARGO ?= cargo
PYTHON ?= python3
PYTHON_EXE ?= python3
TUSPA := target/release/tuspa
CONFIG = signoff/pfbamp_$(KIT).toml
BENCH_RUNS ?= 20
JOBS ?= 2
GRID ?= full
CHAR_RUNS = build/signoff/char_$(KIT)
# Hold 10 % of GBW for the wiring and 3.5 sigma of T over the samples, for 25 ohm of driver and 24 strips a side; extraction moved T at tt by -0.012 (issue 18)
DESIGN_ARGS ?= --gbw-margin 0.1 --max-strips 24 --rs-max 25 --t-margin 0 --gain-margin-db 0.1 --extraction-shift -0.012 --sample-sigmas 3.5

.PHONY: all views tuspa test unit pex test-loop test-benches test-char char signoff check-empty-cells check-geometry hand-checks drive wiring extracted-core test-xcore-table check-gain-schematic pending bench corners pictures clean

all: views

tuspa:
	$(CARGO) build --release --locked

# Build every kit's views and corner grid into build/
views: tuspa
	@for kit in $(KITS); do echo "views: $$kit"; $(TUSPA) build --kit $$kit || exit 1; done
	@for kit in $(KITS); do $(TUSPA) grid --kit $$kit --out build/corners/corners_$${kit}_full.toml || exit 1; done
	@echo "views: sg13g2 is not built yet (signoff/pending: tuspa:kit:sg13g2)"

# Run every test and the sign-off
test: unit views pending signoff check-empty-cells check-geometry hand-checks

unit: tuspa test-loop test-benches test-char test-xcore-table
	$(CARGO) test --release --locked
	$(PYTHON) tests/test_join_supplies.py
	$(PYTHON) tests/test_rows_table.py
	$(PYTHON) tests/test_empty_cell.py
	$(PYTHON) tests/test_hand_rs.py
	$(PYTHON) tests/test_hand_step.py
	$(PYTHON) tests/test_block_instances.py
	$(PYTHON_EXE) tests/test_geometry.py
	$(PYTHON_EXE) tests/test_render.py
	$(PYTHON) tests/test_wiring.py
	$(PYTHON) tests/test_gain_schematic.py

# Run the loop-gain bench on hand-made netlists of ideal parts
test-loop:
	$(PYTHON) tests/test_loop.py

# Run the ngspice benches on stand-ins of ideal parts behind the kit's header
test-benches:
	$(PYTHON) tests/test_benches.py

# Read the char runs into core.csv on fake run folders, and the char deck on stand-ins
test-char:
	$(PYTHON) tests/test_char.py

# Characterise amp_open at every corner and sample, then choose R1 and R2
char: views
	signoff sim signoff/char_$(KIT).toml char --schematic -D grid=$(GRID) -j $(JOBS) --out $(CHAR_RUNS)
	$(PYTHON) char/core_csv.py --config signoff/char_$(KIT).toml -D grid=$(GRID) --runs $(CHAR_RUNS)/spec/char --out design/$(KIT)/core.csv
	$(TUSPA) design --kit $(KIT) $(DESIGN_ARGS)

# Read the block's input and output resistance at the CI corners, at both ends of the input common mode
drive: views
	@corners=$$($(PYTHON) -c 'import sys, tomllib; print(",".join(c["name"] for f in sys.argv[1:] for c in tomllib.load(open(f, "rb"))["corner"]))' signoff/pfbamp_$(KIT).limits.toml signoff/corners_$(KIT)_ci.toml) || exit 1; \
	echo "drive: corners $$corners"; \
	signoff sim signoff/char_$(KIT).toml drive --schematic -D grid=none --corner $$corners --at cm_scale=0,1 -j $(JOBS) --out build/signoff/drive

# Read the extracted-core table on hand-made run folders
test-xcore-table:
	$(PYTHON) tests/test_xcore_table.py

# Read T, gain enhancement and GBW of the extracted amp_pfb and amp_open with the schematic bias, at the CI corners
XCORE_RUNS = build/signoff/xcore
XCORE_BENCHES = loop_x dc_x ac_x
extracted-core: views
	@corners=$$($(PYTHON) -c 'import sys, tomllib; print(",".join(c["name"] for f in sys.argv[1:] for c in tomllib.load(open(f, "rb"))["corner"]))' signoff/pfbamp_$(KIT).limits.toml signoff/corners_$(KIT)_ci.toml) || exit 1; \
	echo "extracted-core: corners $$corners"; \
	echo "extracted-core: extracted into $(XCORE_RUNS)"; \
	signoff sim signoff/xcore_$(KIT).toml $(XCORE_BENCHES) --corner $$corners --samples 0 -j $(JOBS) --out $(XCORE_RUNS) || exit 1; \
	echo "extracted-core: schematic into $(XCORE_RUNS)_schematic"; \
	signoff sim signoff/xcore_$(KIT).toml $(XCORE_BENCHES) --corner $$corners --samples 0 -j $(JOBS) --schematic --out $(XCORE_RUNS)_schematic || exit 1; \
	$(PYTHON) char/xcore_table.py --corners $$corners --schematic $(XCORE_RUNS)_schematic --extracted $(XCORE_RUNS)

signoff: pex
	signoff run signoff/primitives_$(KIT).toml
	signoff run $(CONFIG)

# Extract the simulated blocks with Magic and join the supply pieces that the wells link
PEX_CELLS ?= pfbamp amp_open bias_cgm
pex: views
	@mkdir -p build/pex/$(KIT)
	signoff extract -D pex= $(CONFIG) $(PEX_CELLS)
	@for cell in $(PEX_CELLS); do \
	  $(PYTHON) pex/join_supplies.py build/extracted/$$cell.spice build/pex/$(KIT)/$$cell.spice || exit 1; \
	done

# Stand in for the gain items that signoff reads with the extracted amp_open: the dc bench on schematics only
check-gain-schematic: views
	@corners=$$($(PYTHON) -c 'import sys, tomllib; print(",".join(c["name"] for f in sys.argv[1:] for c in tomllib.load(open(f, "rb"))["corner"]))' signoff/pfbamp_$(KIT).limits.toml signoff/corners_$(KIT)_ci.toml) || exit 1; \
	echo "check-gain-schematic: corners $$corners"; \
	rm -rf build/signoff/gain_schematic; \
	signoff sim signoff/xcore_$(KIT).toml dc_x --schematic --corner $$corners --at cm_scale=0,1 --samples 0 -j $(JOBS) --out build/signoff/gain_schematic > build/signoff/gain_schematic.txt 2>&1 || { tail -20 build/signoff/gain_schematic.txt; exit 1; }; \
	$(PYTHON) char/gain_schematic.py --runs build/signoff/gain_schematic --corners $$corners --min-db 6

# Run the sign-off at the thesis's whole grid and the crossings too
corners: views
	signoff run $(CONFIG) -D grid=full

# Stand in for signoff's lvs on cells that hold no device
check-empty-cells: views
	signoff extract signoff/primitives_$(KIT).toml guard_ring
	$(PYTHON) checks/empty_cell.py build/views/$(KIT)/guard_ring.spice build/extracted/guard_ring.spice

# Prove centroids, dummies and rings on every built primitive of the kit, and on the primitives and groups inside every laid-out block
check-geometry: views
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "check-geometry: $(PYTHON_EXE) cannot import klayout.db"; exit 1; }
	@mkdir -p build/geometry
	@failed=0; \
	for description in prim/$(KIT)/*.toml; do \
	  cell=$$($(PYTHON_EXE) -c 'import sys, tomllib; d = tomllib.load(open(sys.argv[1], "rb")); print(d["kind"], d["name"])' $$description) || exit 1; \
	  set -- $$cell; \
	  echo "check-geometry: $$2 ($$1) from $$description"; \
	  $(PYTHON_EXE) checks/geometry.py --kit $(KIT) --kind $$1 --cell $$2 build/gds/$(KIT)/$$2.gds || failed=$$((failed + 1)); \
	done; \
	$(PYTHON) checks/block_instances.py --config $(CONFIG) --blocks block/$(KIT) --prims prim/$(KIT) > build/geometry/blocks_$(KIT).txt || exit 1; \
	if [ ! -s build/geometry/blocks_$(KIT).txt ]; then echo "check-geometry: no block of $(KIT) has a layout in $(CONFIG), so no block was proven"; fi; \
	while read -r name gds instances; do \
	  echo "check-geometry: $$name (block) from block/$(KIT)/$$name.toml"; \
	  $(PYTHON_EXE) checks/geometry.py --kit $(KIT) --kind block --cell $$name $$instances $$gds < /dev/null || failed=$$((failed + 1)); \
	done < build/geometry/blocks_$(KIT).txt; \
	if [ $$failed -ne 0 ]; then echo "check-geometry: $$failed cells failed"; exit 1; fi; \
	echo "check-geometry: every cell of $(KIT) passed"

# Compare figures with hand values in ngspice, in the kit's own compatibility mode, and T against Rs with its model
HAND_DECKS := res_strip mirror_ratio hand_pair_op hand_offset hand_bias
hand-checks: views
	@mkdir -p build/hand
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/hand/.spiceinit
	@for deck in $(HAND_DECKS); do \
	  echo "hand-checks: $$deck"; \
	  sed "s|\$$PDK_ROOT|$(PDK_ROOT)|" tests/cases/spice/$$deck.sp > build/hand/$$deck.sp; \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/hand ngspice -b build/hand/$$deck.sp > build/hand/$$deck.txt 2>&1; status=$$?; \
	  grep "^$$deck:" build/hand/$$deck.txt; \
	  [ $$status -eq 0 ] || { echo "hand-checks: $$deck failed (build/hand/$$deck.txt)"; exit 1; }; \
	done
	@echo "hand-checks: hand_rs"
	@$(PYTHON) tests/hand_rs.py --kit $(KIT)
	@echo "hand-checks: hand_step"
	@$(PYTHON) tests/hand_step.py --config $(CONFIG) --out build/hand

# Render the layout pictures of the kit's cells into doc/pictures/
PICTURES ?= pair_abba mirror_cascode res_array guard_ring amp_core amp_pfb amp_open bias_cgm pfbamp
pictures: views
	@for cell in $(PICTURES); do \
	  $(PYTHON_EXE) doc/pictures/render.py --cell $$cell --out doc/pictures/$$cell.png build/gds/$(KIT)/$$cell.gds || exit 1; \
	done

# Extract the laid-out blocks and table the wiring capacitance of their inputs, outputs and the inner nodes of the strips
WIRING_CELLS := amp_core amp_pfb amp_open
WIRING_STRIPS := sky130_fd_pr__res_high_po
wiring: views
	@mkdir -p build/wiring
	signoff extract -D pex= $(CONFIG) $(WIRING_CELLS)
	@for cell in $(WIRING_CELLS); do \
	  case $$cell in amp_core) inner=;; *) inner=core/;; esac; \
	  echo "wiring: $$cell"; \
	  $(PYTHON) char/wiring.py build/extracted/$$cell.spice $${inner}XP $${inner}XN OUTP OUTN --strips $(WIRING_STRIPS) > build/wiring/$$cell.txt; status=$$?; \
	  cat build/wiring/$$cell.txt; \
	  [ $$status -eq 0 ] || { echo "wiring: $$cell failed"; exit 1; }; \
	done
	@printf '\nwiring: fF per net\n%-9s %9s %9s %9s %9s %9s %9s %9s %9s\n' cell XP XN OUTP OUTN XP-XN OUTP-OUTN inner total
	@for cell in $(WIRING_CELLS); do \
	  case $$cell in amp_core) inner=;; *) inner=core_;; esac; \
	  row=; \
	  for name in $${inner}XP $${inner}XN OUTP OUTN $${inner}XP_to_$${inner}XN OUTP_to_OUTN inner total; do \
	    value=$$(sed -n "s/^wiring_$${name}_ff = //p" build/wiring/$$cell.txt); \
	    [ -n "$$value" ] || { echo "wiring: $$cell has no wiring_$${name}_ff"; exit 1; }; \
	    row="$$row $$(printf '%9s' $$value)"; \
	  done; \
	  printf '%-9s%s\n' $$cell "$$row"; \
	done

pending:
	@echo "pending: open items in signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Time the build of the primitives and the geometric check, per run
bench: views
	@start=$$(date +%s%N); \
	for i in $$(seq $(BENCH_RUNS)); do $(TUSPA) build --kit $(KIT) --out build/bench prim/$(KIT)/pair_abba.toml prim/$(KIT)/guard_ring.toml > /dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "bench: tuspa build of pair_abba and guard_ring: $$(( (end - start) / $(BENCH_RUNS) / 1000 )) us per run over $(BENCH_RUNS) runs (target 100000 us)"
	@start=$$(date +%s%N); \
	for i in $$(seq 5); do $(PYTHON_EXE) checks/geometry.py --kit $(KIT) --kind pair_abba --cell pair_abba build/gds/$(KIT)/pair_abba.gds > /dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "bench: geometry.py on pair_abba: $$(( (end - start) / 5 / 1000000 )) ms per run over 5 runs"

clean:
	rm -rf build
