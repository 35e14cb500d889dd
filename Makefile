PYTHON ?= python3
CORNERS := typical slow_cold slow_cold_high_cm fast_hot
CONFIG := signoff/thumbtrim.toml
# simulations at once in the long records
JOBS ?= 4

.PHONY: all tables layout test sim sizing blocks signoff yield crossings model-record offset-model plots clean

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
YIELD_ABOUT ?= the working tree they were run in
yield: layout
	mkdir -p build/yield
	for corner in $(YIELD_CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --samples 24 -j $(JOBS) --out build/yield/$$corner \
			> build/yield/$$corner.log 2>&1; \
		echo "$$corner: signoff sim exit status $$?"; \
	done
	$(PYTHON) -m records.write doc/yield.rst --title "Trim yield" --about "$(YIELD_ABOUT)" \
		--command "signoff sim $(CONFIG) trim --corner CORNER --samples 24 -j $(JOBS) --out build/yield/CORNER" \
		$(foreach corner,$(YIELD_CORNERS),$(corner)=build/yield/$(corner))

CROSSINGS_ABOUT ?= the working tree they were run in
crossings: layout
	$(PYTHON) -m records.crossings --about "$(CROSSINGS_ABOUT)"

# the model bench over the common-mode range at every corner in both modes (the record's own runs),
# and on mismatch samples at fast_hot in each mode
MODEL_ABOUT ?= the working tree it was run in
model-record: layout
	mkdir -p build/model_cm build/model_samples
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --at vcm=0.8,0.9,1.0 -j 3 --out build/model_cm/$$corner \
			> build/model_cm/$$corner.log 2>&1; \
		echo "$$corner: signoff sim exit status $$?"; \
	done
	signoff sim $(CONFIG) model --corner fast_hot --samples 8 -j 4 --out build/model_samples \
		> build/model_samples.log 2>&1; echo "fast_hot samples: signoff sim exit status $$?"
	signoff sim $(CONFIG) model --corner fast_hot --samples 8 --at g50=1 -j 4 --out build/model_samples_g50 \
		> build/model_samples_g50.log 2>&1; echo "fast_hot samples at 50 V/V: signoff sim exit status $$?"
	$(PYTHON) -m model.record --cm build/model_cm --samples build/model_samples --samples-g50 build/model_samples_g50 \
		--out doc/model.rst --about "$(MODEL_ABOUT)"

# trimmed offset over 1000 drawn samples, from the trim samples of the last whole signoff run
OFFSET_RUN ?= build/signoff/thumbtrim
OFFSET_ABOUT ?= the last whole signoff run left there
offset-model:
	$(PYTHON) -m model.trimmed --run $(OFFSET_RUN) --samples 1000 --out doc/offset_model.rst --about "$(OFFSET_ABOUT)"

# the datasheet's curves from the run that signoff run leaves; matplotlib is needed here only
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.10.0
	$(PYTHON) doc/plots.py --run build/signoff/thumbtrim

clean:
	rm -rf build
