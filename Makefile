PYTHON ?= python3
KITS := sky130
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test install layouts closure signoff pytest tech clean

all: install layouts closure signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@mkdir -p build && touch $@

layouts:
	@for kit in $(KITS); do $(PYTHON) -m keibridge.build $$kit || exit 1; done

closure: layouts
	$(PYTHON) -m keibridge.checks.closure build/gds/*/*.gds

# Every configuration runs whole even when an earlier one fails.
signoff: layouts
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pytest: install
	$(PYTHON) -m pytest -q

test: install layouts
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory closure || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

tech:
	@for kit in $(KITS); do $(PYTHON) -m keibridge.tech.generate $$kit || exit 1; done

clean:
	rm -rf build
