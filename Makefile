PYTHON ?= python3
KITS := sky130
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find keibridge -name '*.py' -o -name '*.toml')
BUILT := build/.layouts

.PHONY: all test install layouts closure signoff pytest tech clean

all: install $(BUILT) closure signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@mkdir -p build && touch $@

# Later steps read what was built once; `make layouts` always draws again.
layouts:
	@for kit in $(KITS); do $(PYTHON) -m keibridge.build $$kit || exit 1; done
	@touch $(BUILT)

# No install here: signoff rebuilds in copies of the project, and a `pip install -e` there would
# point the package at a folder that is gone after the run. `python3 -m` from the root finds it.
$(BUILT): $(SOURCES)
	@$(MAKE) --no-print-directory layouts

closure: $(BUILT)
	@status=0; \
	for kit in $(KITS); do \
		$(PYTHON) -m keibridge.checks.closure --kit $$kit build/gds/$$kit/*.gds || status=1; \
	done; \
	exit $$status

# Every configuration runs whole even when an earlier one fails.
signoff: $(BUILT)
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pytest: install
	$(PYTHON) -m pytest -q

test: install $(BUILT)
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory closure || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

tech:
	@for kit in $(KITS); do $(PYTHON) -m keibridge.tech.generate $$kit || exit 1; done

clean:
	rm -rf build
