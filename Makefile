# -----------------------------------------------------------------------------
# Makefile : main job and tests of Abric
# -----------------------------------------------------------------------------

.PHONY: run test build test-build models readers tests test-liberty test-paths test-others

build:
	cargo build --release --locked

# solve, fit, ladders and SPEF of the built-in default case
run: build
	target/release/abric run

# models of the CI sample, written afresh for signoff; abric run has OpenSTA read every SPEF it writes,
# and the M7 case's ladders feed the path bench beside the default case's
models: build
	target/release/abric run
	target/release/abric run tests/cases/shielded_playback.toml
	target/release/abric run tests/cases/m7_minimum.toml
	target/release/abric playback tests/cases/shielded_playback.toml
	target/release/abric liberty --sample

# each written Liberty, lib/ and the CI sample's, maps the comparator and the counter in Yosys and times them in OpenSTA
readers: build
	target/release/abric readers lib/*.lib build/lib/*.lib

# Each stage of make test prints its time as it ends, and .ci/run adds them up.
STAGE = @stage() { name=$$1; shift; start=$$(date +%s); "$$@"; status=$$?; echo "stage $$name took $$(( $$(date +%s) - start )) s"; return $$status; }; stage

# unit and integration tests, then signoff on what was just built
test:
	$(STAGE) build $(MAKE) --no-print-directory test-build
	$(STAGE) tests $(MAKE) --no-print-directory tests
	$(STAGE) models $(MAKE) --no-print-directory models
	$(STAGE) readers $(MAKE) --no-print-directory readers
	$(STAGE) signoff signoff run signoff/abric.toml

test-build: build
	cargo test --release --locked --no-run

# Three groups of test binaries run side by side, because most tests hold one single-threaded
# ngspice process at a time and two cores would otherwise stand idle between them. The Liberty
# tests hold more than half of the CPU time, so they take six test threads against three for
# each other group, and all three groups end near the same time.
OTHER_TESTS := $(filter-out liberty paths,$(basename $(notdir $(wildcard tests/*.rs))))

tests: test-build
	$(MAKE) --no-print-directory -j3 --output-sync=target test-liberty test-paths test-others

test-liberty:
	cargo test --release --locked --test liberty -- --test-threads=6

test-paths:
	cargo test --release --locked --test paths -- --test-threads=3

test-others:
	cargo test --release --locked --lib --bins $(addprefix --test ,$(OTHER_TESTS)) -- --test-threads=3
