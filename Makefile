# Reveille-LDO
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := iq dc dropout stb psr wake rewake startup meter
BLOCKS := tail_range tail_startup meter_startup boost_step boost_hold boost_late boost_cg_drive
CORNERS := tt slow_cold fast_hot

.PHONY: test pytest signoff pending typical blocks

# CI: unit tests, then the whole sign-off of every configuration, then the open items
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The regulator at typical: every bench once at tt, without mismatch
typical:
	@for bench in $(BENCHES); do signoff sim signoff/reveille_ldo.toml $$bench --corner tt --samples 0 --out build/typical/$$bench || exit 1; done

# Block benches at the three corners, outside CI
blocks:
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench-$$corner || exit 1; done; done

# error_amp's layout (also writes doc/plots/layout_error_amp.png); signoff reads the GDS
.PHONY: gds
signoff: gds
gds: build/gds/error_amp.gds
build/gds/error_amp.gds: layout/error_amp.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=build/gds

# tail_mirror's layout (also writes doc/plots/layout_tail_mirror.png)
gds: build/gds/tail_mirror.gds
build/gds/tail_mirror.gds: layout/tail_mirror.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=build/gds

# Two of the kit's layout rules (LU.b, wide-line spacing) measured on the drawn blocks, outside CI
.PHONY: rules
rules:
	$(PYTHON) layout/rules.py build/gds/ssf_meter.gds build/gds/tail_mirror.gds build/gds/error_amp.gds
