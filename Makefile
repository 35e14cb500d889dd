PYTHON ?= python3
CORNERS := typical slow_cold fast_hot
CONFIG := signoff/thumbtrim.toml

.PHONY: all tables test sim sizing blocks signoff clean

all: tables test sim

tables: $(foreach corner,$(CORNERS),build/gmid/$(corner)/pfet_01v8.table)

build/gmid/%/pfet_01v8.table: gmid/sweep.py gmid/table.py gmid/kit.py
	$(PYTHON) -m gmid.sweep --corner $*

test: tables
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) function --corner typical

sizing: tables
	$(PYTHON) sizing/ota.py
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/trim_dac.py
	$(PYTHON) sizing/clkgen.py

blocks: tables
	for corner in $(CORNERS); do \
		$(PYTHON) benches/blocks/clkgen_measure.py --corner $$corner || exit 1; \
		$(PYTHON) benches/blocks/bias_measure.py --corner $$corner || exit 1; \
		$(PYTHON) benches/blocks/trim_dac_measure.py --corner $$corner || exit 1; \
	done

signoff: tables
	signoff run $(CONFIG)

clean:
	rm -rf build
