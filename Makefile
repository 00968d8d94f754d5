# TUSPA build and tests

KIT ?= sky130
KITS := sky130
CARGO ?= cargo
PYTHON ?= python3
TUSPA := target/release/tuspa
CONFIG = signoff/pfbamp_$(KIT).toml
BENCH_RUNS ?= 20

.PHONY: all views tuspa test unit signoff check-empty-cells pending bench clean

all: views

tuspa:
	$(CARGO) build --release --locked

# Build every kit's views into build/
views: tuspa
	@for kit in $(KITS); do echo "views: $$kit"; $(TUSPA) build --kit $$kit || exit 1; done
	@echo "views: sg13g2 is not built yet (signoff/pending: tuspa:kit:sg13g2)"

# Run every test and the sign-off
test: unit views pending signoff check-empty-cells

unit:
	$(CARGO) test --locked
	$(PYTHON) tests/test_empty_cell.py

signoff: views
	signoff run $(CONFIG)

# Stand in for signoff's lvs on cells that hold no device
check-empty-cells: views
	signoff extract $(CONFIG) guard_ring
	$(PYTHON) checks/empty_cell.py build/views/$(KIT)/guard_ring.spice build/extracted/guard_ring.spice

pending:
	@echo "pending: open items in signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Time the build of the primitives, per run
bench: tuspa
	@start=$$(date +%s%N); \
	for i in $$(seq $(BENCH_RUNS)); do $(TUSPA) build --kit $(KIT) --out build/bench prim/$(KIT)/pair_abba.toml prim/$(KIT)/guard_ring.toml > /dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "bench: tuspa build of pair_abba and guard_ring: $$(( (end - start) / $(BENCH_RUNS) / 1000 )) us per run over $(BENCH_RUNS) runs (target 100000 us)"

clean:
	rm -rf build
