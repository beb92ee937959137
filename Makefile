# -----------------------------------------------------------------------------
# Makefile : main job and tests of Abric
# -----------------------------------------------------------------------------

.PHONY: run test build models readers tests test-liberty test-others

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

# unit and integration tests, then signoff on what was just built
test: build
	$(MAKE) tests
	$(MAKE) models
	$(MAKE) readers
	signoff run signoff/abric.toml

# The Liberty tests run beside the other test binaries, because a long single ngspice run in
# one binary would otherwise leave a core idle; the doc tests follow.
OTHER_TESTS := $(filter-out liberty,$(basename $(notdir $(wildcard tests/*.rs))))

tests: build
	cargo test --release --locked --no-run
	$(MAKE) --no-print-directory -j2 --output-sync=target test-liberty test-others
	cargo test --release --locked --doc

test-liberty:
	cargo test --release --locked --test liberty

test-others:
	cargo test --release --locked --lib --bins $(addprefix --test ,$(OTHER_TESTS))
