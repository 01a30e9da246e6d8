SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: sim sim-light test pytest signoff clean

sim:
	$(SIGNOFF) sim signoff/dawnbuck.toml buck --corner $(CORNER)
	$(SIGNOFF) sim signoff/dawnbuck.toml light --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build spec
