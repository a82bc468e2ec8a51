PYTHON ?= python3
CONFIG := signoff/autora.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INSTALLED := build/installed

.PHONY: setup tables sizing layout antenna model run test pytest signoff crossings lobuf-crossings mismatch linearity plots step-reference clean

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

# every configuration is run whole, in two lanes whose core counts sum to the machine's: the whole circuit on
# SIGNOFF_SIDE cores fewer than nproc, and every drawn block's own configuration after one another on the rest.
# each log is printed when its run ends, and a failure in one does not stop the others
SIGNOFF_SIDE ?= 2
signoff: $(INSTALLED) layout model
	@mkdir -p build/logs; cores=$$(nproc); side=$(SIGNOFF_SIDE); [ $$cores -gt $$side ] || side=1; \
	main=$$(( cores > side ? cores - side : 1 )); echo "signoff: $$main cores for autora, $$side for the blocks"; \
	signoff run $(CONFIG) -j $$main > build/logs/signoff-autora.log 2>&1 & whole=$$!; \
	status=0; for config in $(filter-out $(CONFIG),$(CONFIGS)); do name=$$(basename $$config .toml); \
	  signoff run $$config -j $$side > build/logs/signoff-$$name.log 2>&1 || status=1; \
	  echo "--- signoff run $$config"; cat build/logs/signoff-$$name.log; done; \
	wait $$whole || status=1; echo "--- signoff run $(CONFIG)"; cat build/logs/signoff-autora.log; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest antenna signoff

RUN_COMMIT := $(shell git describe --always --dirty)

# each block's shortest bench at the corners' crossings, outside ci: about 20 minutes on 4 cores
CROSSINGS := ss_cold_bcs,ss_hot_wcs,ff_hot_low_bcs,ff_hot_wcs
CROSSINGS_RUN := signoff sim crossings/autora_crossings.toml conv comp stb vref_stb startup lo_only \
	--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# the record fails on a failed run or a missing figure; signoff sim's own status is not used, because with
# --corner it also judges the rows that hold at typical alone
crossings:
	-$(CROSSINGS_RUN)
	$(PYTHON) -m autora.records crossings build/crossings --command "$(CROSSINGS_RUN)" --commit $(RUN_COMMIT)

# the lo buffer's bench at its own crossings, outside ci: about 5 minutes on 4 cores
LOBUF_CROSSINGS := ss_cold_bcs,ss_hot_wcs,ff_hot_low_bcs,ff_hot_wcs,ff_cold_bcs,sf,fs
LOBUF_CROSSINGS_RUN := signoff sim crossings/autora_lobuf_crossings.toml lobuf --corner $(LOBUF_CROSSINGS) \
	--samples 0 -j 4 --out build/lobuf_crossings

lobuf-crossings:
	-$(LOBUF_CROSSINGS_RUN)
	$(PYTHON) -m autora.records lobuf_crossings build/lobuf_crossings --command "$(LOBUF_CROSSINGS_RUN)" \
	  --commit $(RUN_COMMIT) --doc doc/lobuf_crossings.md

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

# the step study's reference (doc/step_study.md): every whole-circuit bench with its own step control set back to
# reltol=1e-4 on the default solver, three seeds of lo_only, at every corner: about 3 hours of one core
STUDY_BENCHES := conv comp lo_only ifbw startup supply stb vref_stb
STUDY_RUN := signoff sim build/study/reference.toml $(addsuffix _reference,$(STUDY_BENCHES)) --corner tt,slow,fast \
	--samples 3 -j 4 --out build/study/reference/run

step-reference: $(INSTALLED) layout model
	$(PYTHON) -m autora.study reference "reltol=1e-4" --samples 3 $(STUDY_BENCHES)
	$(STUDY_RUN)

clean:
	rm -rf build
