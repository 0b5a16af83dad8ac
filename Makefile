# Pinor build, characterisation and tests

PINOR := target/release/pinor
CARGO ?= cargo

.PHONY: all build lib test unit ci-lib signoff-report clean

all: build

build:
	$(CARGO) build --release --locked

# Characterise the built-in run into lib/ and keep its report
lib: build
	$(PINOR) characterize --floor --lib-dir lib
	mkdir -p reports
	cp build/runs/baseline/report.md reports/baseline.md

# What CI runs: unit tests, then the CI sample characterised again into build/lib/ci
test: unit ci-lib

unit: build
	$(CARGO) test --release --locked --lib --test ngspice
	python3 scripts/test_signoff_figures.py

ci-lib: build
	$(PINOR) characterize runs/ci.toml --lib-dir build/lib/ci

# Summarise the last signoff runs of both configurations
signoff-report:
	python3 scripts/signoff_figures.py build/signoff/hd/report.json build/signoff/hdll/report.json > build/signoff.md
	mv build/signoff.md reports/signoff.md

clean:
	rm -rf build
