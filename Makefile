PYTHON ?= python3
CONFIG := signoff/autora.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INSTALLED := build/installed

.PHONY: setup tables sizing layout run test pytest signoff crossings clean

setup: $(INSTALLED) tables layout

$(INSTALLED): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --root-user-action=ignore -q -r requirements.txt
	touch $@

tables: build/gmid/nmos_tt.npz

build/gmid/nmos_tt.npz: sizing/gmid.py $(INSTALLED)
	$(PYTHON) sizing/gmid.py

sizing: tables
	for block in quad bias lobuf tia; do $(PYTHON) sizing/$$block.py || exit 1; done

layout: build/extracted/autora_quad.joined.spice

build/gds/autora_quad.gds: layout/autora_quad.py cells/autora_quad.sp $(INSTALLED)
	$(PYTHON) layout/autora_quad.py

# magic's extraction with each transistor's fingers joined, which the benches simulate
build/extracted/autora_quad.joined.spice: build/gds/autora_quad.gds layout/fingers.py layout/extract.toml
	signoff extract layout/extract.toml autora_quad
	$(PYTHON) layout/fingers.py build/extracted/autora_quad.spice $@

# the whole circuit at typical: gain, if frequency and power
run: $(INSTALLED) layout
	signoff sim $(CONFIG) conv --corner tt --samples 0

pytest: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# every configuration is run whole, even after one fails
signoff: $(INSTALLED) layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
