PYTHON ?= python3
CONFIG := signoff/autora.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INSTALLED := build/installed

.PHONY: setup tables sizing layout antenna model run test pytest signoff crossings mismatch linearity plots clean

setup: $(INSTALLED) tables layout model

$(INSTALLED): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --root-user-action=ignore -q -r requirements.txt
	touch $@

tables: build/gmid/nmos_tt.npz

build/gmid/nmos_tt.npz: sizing/gmid.py $(INSTALLED)
	$(PYTHON) sizing/gmid.py

sizing: tables
	for block in quad bias lobuf tia; do $(PYTHON) sizing/$$block.py || exit 1; done

# every drawn block: its gdstk script, its extraction (capacitance only) with each transistor's fingers
# joined, which the benches simulate, and the kit's antenna deck as the project's own check
DRAWN := quad rftune lobuf tia bias
layout: $(foreach block,$(DRAWN),build/extracted/autora_$(block).joined.spice)

build/gds/autora_%.gds: layout/autora_%.py layout/kit.py cells/autora_%.sp $(INSTALLED)
	$(PYTHON) layout/autora_$*.py

build/extracted/autora_%.joined.spice: build/gds/autora_%.gds layout/fingers.py layout/extract.toml
	signoff extract layout/extract.toml autora_$*
	$(PYTHON) layout/fingers.py build/extracted/autora_$*.spice $@

antenna: $(foreach block,$(DRAWN),build/gds/autora_$(block).gds)
	$(PYTHON) layout/antenna.py $(foreach block,$(DRAWN),autora_$(block))

model: build/model/autora.osdi

build/model/autora.osdi: model/autora.va
	mkdir -p build/model
	openvaf $< -o $@

# the whole circuit at typical: gain, if frequency and power
run: $(INSTALLED) layout
	signoff sim $(CONFIG) conv --corner tt --samples 0

pytest: $(INSTALLED) model
	$(PYTHON) -m pytest -q tests

# every configuration is run whole, all at once so that the short ones fill the long one's idle cores;
# each log is printed when its run ends, and a failure in one does not stop the others; the whole circuit takes
# every core, the quad's one a core for each corner and the rest one each, so that the runs do not crowd the machine
# past their time-outs
signoff: $(INSTALLED) layout model
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  case $$name in autora) cores=8;; autora_quad) cores=3;; *) cores=1;; esac; \
	  signoff run $$config -j $$cores > build/logs/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; done; \
	status=0; for run in $$runs; do pid=$${run%%:*}; name=$${run#*:}; \
	  wait $$pid || status=1; echo "--- signoff run signoff/$$name.toml"; cat build/logs/signoff-$$name.log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest antenna signoff

RUN_COMMIT := $(shell git describe --always --dirty)

# each block's shortest bench at the corners' crossings, outside ci: about an hour on 4 cores
CROSSINGS := ss_cold_bcs,ss_hot_wcs,ff_hot_low_bcs,ff_hot_wcs
CROSSINGS_RUN := signoff sim crossings/autora_crossings.toml conv comp stb vref_stb startup lo_only \
	--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# the record fails on a failed run or a missing figure; signoff sim's own status is not used, because with
# --corner it also judges the rows that hold at typical alone
crossings:
	-$(CROSSINGS_RUN)
	$(PYTHON) -m autora.records crossings build/crossings --command "$(CROSSINGS_RUN)" --commit $(RUN_COMMIT)

MISMATCH_RUN := signoff sim $(CONFIG) lo_only --corner tt -j 4 --out build/mismatch

mismatch:
	-$(MISMATCH_RUN)
	$(PYTHON) -m autora.records mismatch build/mismatch --command "$(MISMATCH_RUN)" --commit $(RUN_COMMIT)

# gain against rf power, the 1 db point and two tones, from the model fitted at each corner: about 10 minutes
LINEARITY_RUN := signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3 --out build/linearity

linearity: $(INSTALLED) layout model
	-$(LINEARITY_RUN)
	$(PYTHON) -m autora.linearity build/linearity --command "$(LINEARITY_RUN)" --commit $(RUN_COMMIT)

# the datasheet's curves at typical, doc/datasheet_*.png
PLOTS_RUN := signoff sim $(CONFIG) ifresp nf stb vref_stb startup --corner tt --samples 0 -j 2 --out build/plots

plots: $(INSTALLED) layout
	$(PLOTS_RUN)
	$(PYTHON) doc/plots.py build/plots $(RUN_COMMIT)

clean:
	rm -rf build
