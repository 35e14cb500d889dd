PYTHON ?= python3
CORNERS := typical slow_cold slow_cold_high_cm fast_hot
CONFIG := signoff/thumbtrim.toml

.PHONY: all tables layout test sim sizing blocks signoff yield crossings clean

all: tables test sim

tables: $(foreach corner,$(CORNERS),build/gmid/$(corner)/pfet_01v8.table)

build/gmid/%/pfet_01v8.table: gmid/sweep.py gmid/table.py gmid/kit.py
	$(PYTHON) -m gmid.sweep --corner $*

# the drawn ota core; GDS is built, never committed
layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py
	$(PYTHON) layout/ota.py --out $@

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

signoff: tables layout
	signoff run signoff/ota.toml
	signoff run $(CONFIG)

# trim yield outside CI: 24 samples at the corners farthest from the trim condition
YIELD_CORNERS := slow_cold slow_cold_high_cm fast_hot
yield:
	mkdir -p build/yield
	for corner in $(YIELD_CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --samples 24 --out build/yield/$$corner \
			> build/yield/$$corner.log 2>&1; \
		echo "$$corner: signoff sim exit status $$?"; \
	done
	$(PYTHON) -m records.write doc/yield.rst --title "Trim yield" \
		--command "signoff sim $(CONFIG) trim --corner CORNER --samples 24 --out build/yield/CORNER" \
		$(foreach corner,$(YIELD_CORNERS),$(corner)=build/yield/$(corner))

crossings:
	$(PYTHON) -m records.crossings

clean:
	rm -rf build
