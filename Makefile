# -----------------------------------------------------------------------------
# Makefile : main job and tests of Abric
# -----------------------------------------------------------------------------

.PHONY: run test build models readers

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

# unit tests, then signoff on what was just built
test: build
	cargo test --release --locked
	$(MAKE) models
	$(MAKE) readers
	signoff run signoff/abric.toml
