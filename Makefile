PYTHON := /usr/bin/python3
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PDK := ihp-sg13g2

.PHONY: sim test pytest signoff pending stimuli switches noise sfdr-slow pedestal-figure clean

# WHOLE CIRCUIT AT TT
sim:
	$(SIGNOFF) sim signoff/goush.toml func --corner tt

# CI
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# GENERATED BENCH INPUTS
stimuli:
	$(PYTHON) benches/stimuli.py

clean:
	rm -rf build
