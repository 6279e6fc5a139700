# bantam-pixel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/pixel.toml

.PHONY: all function test unit signoff blocks clean

all: function

# whole pixel at the typical corner, hit count and ToT
function:
	$(SIGNOFF) sim signoff/pixel.toml function --corner tt

# unit tests of the measurement code, then every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@echo "== pending rows"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# block benches at every corner, outside CI
blocks:
	$(SIGNOFF) sim -j 8 --out build/signoff/blocks signoff/pixel.toml feedback_block precomp_block comparator_block --corner tt,ss_cold,ff_hot

clean:
	rm -rf build
