# Pinor build, characterisation and tests

PINOR := target/release/pinor
CARGO ?= cargo

# Run a recipe's commands and print their wall seconds
timed = @echo "make: $(1)"; started=$$(date +%s); $(2); status=$$?; \
	echo "make: $(1) took $$(( $$(date +%s) - started )) s"; exit $$status

.PHONY: all build lib test unit ci-lib committed-sample signoff-report clean

all: build

build:
	$(CARGO) build --release --locked

# Characterise the built-in run into lib/ and keep its report
lib: build
	$(PINOR) characterize --floor --lib-dir lib
	mkdir -p reports
	cp build/runs/baseline/report.md reports/baseline.md

# What CI runs: unit tests, the CI sample characterised again into build/lib/ci, and the same
# cells cut out of the committed libraries into build/lib/committed for signoff's [[rebuilt]]
test: unit ci-lib committed-sample

unit: build
	$(call timed,unit tests,$(CARGO) test --release --locked --lib --test ngspice \
		&& python3 scripts/test_signoff_figures.py && python3 scripts/test_pending_gates.py)

ci-lib: build
	$(call timed,CI sample,$(PINOR) characterize runs/ci.toml --lib-dir build/lib/ci)

committed-sample: build
	$(call timed,committed sample,$(PINOR) subset --run runs/ci.toml --from lib --to build/lib/committed)

# Summarise the last signoff runs of both configurations
signoff-report:
	python3 scripts/signoff_figures.py build/signoff/hd/report.json build/signoff/hdll/report.json > build/signoff.md
	mv build/signoff.md reports/signoff.md

clean:
	rm -rf build
