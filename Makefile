PYTHON ?= python3
CONFIG := signoff/autora.toml

.PHONY: setup tables sizing layout run test pytest signoff crossings clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --root-user-action=ignore -q -r requirements.txt
	$(MAKE) tables

tables: build/gmid/nmos_tt.npz

build/gmid/nmos_tt.npz: sizing/gmid.py
	$(PYTHON) sizing/gmid.py

sizing: tables
	for block in quad bias lobuf tia; do $(PYTHON) sizing/$$block.py || exit 1; done

layout: build/gds/autora_quad.gds

build/gds/autora_quad.gds: layout/autora_quad.py cells/autora_quad.sp
	$(PYTHON) layout/autora_quad.py

# the whole circuit at typical: gain, if frequency and power
run:
	signoff sim $(CONFIG) conv --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
