# bantam-pixel

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
MAGIC ?= magic
OPENVAF ?= openvaf
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := signoff/pixel.toml signoff/pixel_layout.toml
CROSSINGS := ss_hot_low,ss_hot_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs

.PHONY: all function test unit layout model signoff blocks crossings noise-terms curves clean

all: function

# whole pixel at the typical corner, hit count and ToT
function: layout model
	$(SIGNOFF) sim signoff/pixel.toml function --corner tt

# unit tests of the measurement code and the column fixture, then every configuration
test: unit model signoff

# the column fixture's test simulates the extracted pixel, so draw it first
unit: layout
	$(PYTHON) -m pytest -q tests

# draw the pixel into build/layout, then add the EXTBlock that Magic leaves out
layout:
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pixel.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@test -s build/layout/pixel.gds || { tail -n 20 build/layout/magic.log; echo "layout: build/layout/pixel.gds was not written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/pixel.gds

# compile the Verilog-A model of the front end
model: build/model/pixel_fe.osdi

build/model/pixel_fe.osdi: model/pixel_fe.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# plot the pixel for the datasheet
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pixel.gds doc/pixel_layout.png

signoff: model
	@mkdir -p build
	@echo "== pending rows"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# block benches at every corner, outside CI
blocks: model
	$(SIGNOFF) sim -j 8 --out build/signoff/blocks signoff/pixel.toml feedback_block precomp_block comparator_block --corner tt,ss_cold,ff_hot

# crossing corners and the trim range at ss_cold, outside CI
crossings: layout model
	$(SIGNOFF) sim -j 8 --out build/signoff/crossings signoff/crossings.toml \
		feedback_block precomp_block comparator_block loop noise current startup function supply walk --corner $(CROSSINGS)
	$(SIGNOFF) sim -j 8 --out build/signoff/trim_cold signoff/pixel.toml trim --corner ss_cold

# ENC by block on the schematic at ff_hot, outside CI
noise-terms: model
	$(SIGNOFF) sim --schematic --out build/signoff/noise_terms signoff/pixel.toml noise_terms --corner ff_hot

# the datasheet's curves on the drawn pixel, outside CI
curves: layout model
	$(SIGNOFF) sim -j 8 --out build/signoff/model signoff/pixel.toml model --corner tt,ss_cold,ff_hot
	$(SIGNOFF) sim -j 8 --out build/signoff/recovery signoff/pixel.toml recovery --corner tt,ss_cold,ff_hot
	$(SIGNOFF) sim -j 8 --out build/signoff/enc_cdet signoff/pixel.toml noise --corner tt,ss_cold,ff_hot --at cdet=0f,50f,100f,150f,200f
	$(SIGNOFF) sim -j 8 --out build/signoff/trim_tt signoff/pixel.toml trim --corner tt --samples 30
	$(PYTHON) doc/curves.py --tot build/signoff/model --scurves build/signoff/model --recovery build/signoff/recovery \
		--enc build/signoff/enc_cdet --trim build/signoff/trim_tt

clean:
	rm -rf build
