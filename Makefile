# Reveille-LDO

# Python with numpy, scipy and matplotlib: the system's where it has them, else a venv of the
# project's own in build/venv (made by the target venv), first on PATH for the post scripts too
ifneq ($(shell python3 -c "import numpy, scipy, matplotlib" 2>/dev/null && echo yes),yes)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := iq dc dropout stb psr wake rewake startup meter
BLOCKS := tail_range tail_startup meter_startup boost_step boost_hold boost_late boost_cg_drive
CORNERS := tt slow_cold fast_hot

.PHONY: test pytest signoff pending typical blocks

# CI: unit tests, the whole sign-off of every configuration, the two layout rules of our own, the open items
test: pytest signoff rules pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

.PHONY: venv
venv:
	@$(PYTHON) -c "import numpy, scipy, matplotlib" 2>/dev/null || { python3 -m venv build/venv && \
	  build/venv/bin/python -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout; }

# The regulator at typical: every bench once at tt, without mismatch, on the drawn core's
# extraction, then a short table of the main figures. signoff sim exits 1 on a missed row (the
# pending release_recovery is one), so its verdict is printed and the table still follows; the
# table fails if a main figure is missing.
MAIN_ROWS := iq_typ,func_typ,dropout,pm,step_min,step_settle,psr,startup,meter_min,meter_rise
typical: venv gds
	@signoff sim signoff/reveille_ldo.toml $(BENCHES) --corner tt --samples 0 --out build/typical || \
	  echo "typical: some rows missed at tt (above; signoff/pending lists the open ones)"
	@$(PYTHON) -m reveille.results build/typical/spec/values.csv signoff/reveille_ldo.toml $(MAIN_ROWS)

# Block benches at the three corners, outside CI
blocks:
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench-$$corner || exit 1; done; done

# The drawn core: one script a block, on the primitives of layout/core.py. Each also writes its
# picture, doc/plots/layout_BLOCK.png. signoff reads the GDS.
DRAWN := ssf_meter tail_mirror error_amp
.PHONY: gds rules
signoff: gds
gds: $(DRAWN:%=build/gds/%.gds)
build/gds/%.gds: layout/%.py layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=build/gds

# Two of the kit's layout rules (LU.b, wide-line spacing) measured on the drawn blocks
rules: gds
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# The corner crossings, once, outside CI: each block's shortest bench and the wake cycle at every
# crossing of benches/crossings.toml; the figures are collected in build/crossings/figures.txt
CROSSINGS := ss_hot ff_cold fast_hot_low slow_cold_high sf_cold sf_hot fs_cold fs_hot ff_capwcs ss_capbcs
CROSS_BENCHES := meter tail_mirror_row error_amp_gain boost_step dropout dc wake
.PHONY: crossings
crossings: gds
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSSINGS); do echo "$$bench $$corner"; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.txt 2>&1'
	@cat build/crossings/*.txt | grep -v '^row \|^Not a sign-off' > build/crossings/figures.txt; cat build/crossings/figures.txt

# The datasheet's curves, outside CI: the benches of benches/plots/plots.toml, two at a time, into
# build/plots/; then doc/plots/*.png and doc/plots/figures.md.
.PHONY: plots
plots: venv gds
	$(PYTHON) -m reveille.plots run build/plots
	$(PYTHON) -m reveille.plots draw build/plots doc/plots
