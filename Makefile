# -----------------------------------------------------------------------------
# Makefile : main job and tests of Abric
# -----------------------------------------------------------------------------

.PHONY: run test build

build:
	cargo build --release --locked

# release 1 stages on the built-in default case
run: build
	target/release/abric run

# unit tests, then signoff on what was just built
test: build
	cargo test --release --locked
	signoff run signoff/abric.toml
