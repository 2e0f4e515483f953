PYTHON ?= python3
KITS := sky130 sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find keibridge -name '*.py' -o -name '*.toml')
BUILT := build/.layouts

.PHONY: all test install layouts closure rules lvs-klayout signoff pytest tech clean

all: install $(BUILT) closure rules lvs-klayout signoff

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

# SG13G2 only: LU.b and the wide-metal spacing, measured by our own script
rules: $(BUILT)
	$(PYTHON) -m keibridge.checks.sg13g2_rules build/gds/sg13g2/*.gds

# SG13G2 only: the kit's KLayout LVS deck in deep mode, beside signoff's Magic and netgen
lvs-klayout: $(BUILT)
	$(PYTHON) -m keibridge.checks.klayout_lvs --kit sg13g2 --out build/lvs_klayout build/gds/sg13g2 build/spice/sg13g2

# Every configuration runs whole even when an earlier one fails.
signoff: $(BUILT)
	@status=0; \
	for config in $(CONFIGS); do \
		started=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== signoff run $$config took $$(( $$(date +%s) - started )) s"; \
	done; \
	exit $$status

pytest: install
	$(PYTHON) -m pytest -q

test: install $(BUILT)
	@status=0; started=$$(date +%s); \
	$(PYTHON) -m pytest -q || status=1; \
	echo "== pytest took $$(( $$(date +%s) - started )) s"; \
	$(MAKE) --no-print-directory closure || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory lvs-klayout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

tech:
	@for kit in $(KITS); do $(PYTHON) -m keibridge.tech.generate $$kit || exit 1; done

clean:
	rm -rf build
