# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of the track-and-hold
# ----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
SIMDIR    = build/signoff/cacfol.sim
EXTRACTED = build/layout/cacfol.merged.spice

.PHONY: test packages pytest signoff signoff-models signoff-pd signoff-drawn pending sfdr model-spectrum window layout extract rules layout-plot crossings pd-crossings pd-crossing-runs \
        crossing-runs review-runs seed-runs level-runs boot-load datasheet-data iin-corners offset-seeds sfdr-frequency trackbw-plot spectrum-worst datasheet-tables clean

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

test: packages pytest pending extract signoff

# the Python packages that the scripts and tests import
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

pytest: packages
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and any failure fails the target. The two
# models configurations take most of the time, so they run beside each other
# and beside the drawn blocks' configurations, which run one after another,
# each output kept whole.
signoff:
	@$(MAKE) --no-print-directory -k -j3 -O signoff-models signoff-pd signoff-drawn

signoff-models:
	signoff run signoff/cacfol.toml

signoff-pd:
	signoff run signoff/cacfol_pd.toml

signoff-drawn:
	@status=0; for config in $(filter-out signoff/cacfol.toml signoff/cacfol_pd.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# main job: held-sample spectrum at one corner, with its plot
sfdr: packages $(EXTRACTED)
	signoff sim signoff/cacfol.toml sfdr --corner $(CORNER)
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(SIMDIR).sfdr/spec/sfdr/$(CORNER)/run.sp | head -1) \
	  $(PYTHON) -m measure.sfdr --samples 128 --cycles 59 --amplitude 0.1 \
	  --plot doc/spectrum_$(CORNER).png $(SIMDIR).sfdr/spec/sfdr/$(CORNER)/sfdr.dat

# model fitted at one corner, with its long-record spectrum
MODELDIR = build/model/$(CORNER)

model-spectrum:
	signoff sim signoff/cacfol.toml model --corner $(CORNER) --samples 0 --out $(MODELDIR)
	$(PYTHON) -m model.predict --plot doc/model_spectrum_$(CORNER).png \
	  $(MODELDIR)/spec/model/$(CORNER)/model.json

# buffer headroom window at the two extremes
window:
	signoff sim signoff/cacfol.toml window --corner ff_hot
	signoff sim signoff/cacfol.toml window --corner ss_cold

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS   = cacfol_core cacfol_bootstrap cacfol_clockgen cacfol

# drawn cells, from the device generators of the kit
layout:
	mkdir -p build/layout
	@set -e; for cell in $(CELLS); do \
	  echo "magic layout/$$cell.tcl"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl); \
	done

# Magic's netlists with each device's fingers merged back, which the sign-off
# configurations simulate
extract: layout
	@set -e; for cell in $(CELLS); do \
	  signoff extract layout/extract.toml $$cell; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.merged.spice; \
	done

# LU.b and wide-metal spacing by the project's own script on the top level,
# which holds every drawn cell, zero required
rules: layout
	$(PYTHON) layout/rules.py build/layout/cacfol.gds cacfol --require-zero

# pictures of the drawn top level and core for the documents
layout-plot: layout
	$(PYTHON) layout/plot.py --width 900 build/layout/cacfol.gds cacfol doc/layout_top.png
	$(PYTHON) layout/plot.py build/layout/cacfol_core.gds cacfol_core doc/layout_core.png

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

CROSSINGS        = crossings/crossings.toml
CROSSDIR         = build/crossings
CROSS_CORNERS    = ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSS_BENCHES    = loop window trackbw settle
CROSS_AMP        = 0.12
CROSS_AMP_AT     = ff_hot ss_cold
CROSS_SFDR_AT    = ff_hot_low
CROSS_RUNS       = $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(CROSSDIR)/$(bench).$(corner).txt)) \
                   $(foreach corner,$(CROSS_SFDR_AT),$(CROSSDIR)/sfdr.$(corner).txt) \
                   $(foreach corner,$(CROSS_AMP_AT),$(CROSSDIR)/sfdr.$(corner)_amp.txt)

# Each run has its own output folder, so two can run at once. A failed run is
# kept with its message and exit status and does not stop make.
define cross_run
	@mkdir -p $(CROSSDIR)
	@command="$(strip signoff sim $(CROSSINGS) $(1) --corner $(2) --samples 0 $(3) --out $(CROSSDIR)/runs/$(basename $(notdir $@)))"; \
	  echo "$$ $$command" > $@.part; echo "$$ $$command"; \
	  $$command >> $@.part 2>&1; echo "exit = $$?" >> $@.part
	@mv $@.part $@
endef

# the specification's crossings, not run by CI; at most two at once
crossings: extract
	$(MAKE) -j2 crossing-runs
	$(PYTHON) crossings/table.py $(CROSS_RUNS) > $(CROSSDIR)/table.rst
	cat $(CROSSDIR)/table.rst

crossing-runs: $(CROSS_RUNS)

$(CROSSDIR)/sfdr.%_amp.txt: $(CROSSINGS)
	$(call cross_run,sfdr,$*,--at amp=$(CROSS_AMP))

$(CROSSDIR)/%.txt: $(CROSSINGS)
	$(call cross_run,$(word 1,$(subst ., ,$*)),$(word 2,$(subst ., ,$*)))

# The pseudo-differential version's crossings: its short benches at ff, 85 C
# and 1.08 V and against the passives, the sfdr bench at ff, 85 C and 1.08 V,
# with 0.12 V on each input at ss_hot and ff_hot, and with both inputs 20 mV
# above vcm at ss_hot
PD_CROSSINGS     = crossings/pd_crossings.toml
PD_CROSSDIR      = build/pd_crossings
PD_CROSS_CORNERS = ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
PD_CROSS_RUNS    = $(foreach bench,pd_timing pd_loop pd_noise pd_settle pd_sfdr,$(PD_CROSSDIR)/$(bench).ff_hot_low.txt) \
                   $(foreach corner,$(PD_CROSS_CORNERS),$(foreach bench,pd_timing pd_loop pd_settle,$(PD_CROSSDIR)/$(bench).$(corner).txt)) \
                   $(foreach corner,ss_hot ff_hot,$(PD_CROSSDIR)/pd_sfdr.$(corner)_amp.txt) \
                   $(PD_CROSSDIR)/pd_sfdr.ss_hot_common.txt

define pd_cross_run
	@mkdir -p $(PD_CROSSDIR)
	@command="$(strip signoff sim $(PD_CROSSINGS) $(1) --corner $(2) --samples 0 -j 1 $(3) --out $(PD_CROSSDIR)/runs/$(basename $(notdir $@)))"; \
	  echo "$$ $$command" > $@.part; echo "$$ $$command"; \
	  $$command >> $@.part 2>&1; echo "exit = $$?" >> $@.part
	@mv $@.part $@
endef

# not run by CI; at most three at once
pd-crossings:
	$(MAKE) -j3 pd-crossing-runs
	$(PYTHON) crossings/table.py $(PD_CROSS_RUNS) > $(PD_CROSSDIR)/table.rst
	cat $(PD_CROSSDIR)/table.rst

pd-crossing-runs: $(PD_CROSS_RUNS)

$(PD_CROSSDIR)/pd_sfdr.%_amp.txt: $(PD_CROSSINGS)
	$(call pd_cross_run,pd_sfdr,$*,--at amp=$(CROSS_AMP))

$(PD_CROSSDIR)/pd_sfdr.%_common.txt: $(PD_CROSSINGS)
	$(call pd_cross_run,pd_sfdr,$*,--at offset=0.02)

$(PD_CROSSDIR)/%.txt: $(PD_CROSSINGS)
	$(call pd_cross_run,$(word 1,$(subst ., ,$*)),$(word 2,$(subst ., ,$*)))

# ----------------------------------------------------------------------------
# Seeds, crossings and input level where the corners leave least margin
# ----------------------------------------------------------------------------

REVIEWDIR      = build/review
REVIEW_SAMPLES = 8
LEVEL_STEPS    = -0.06,-0.04,-0.02,0.02,0.04,0.06
SEED_RUNS      = $(REVIEWDIR)/seeds.sfdr.ss_hot.log $(REVIEWDIR)/seeds.sfdr.ff_hot_low.log \
                 $(REVIEWDIR)/seeds.settle.ss_cold.log $(REVIEWDIR)/seeds.settle.ss_bcs_cold.log
LEVEL_RUNS_SS  = $(REVIEWDIR)/level.ss_hot.log $(REVIEWDIR)/level.ff_hot_low.log
REVIEW_CROSS   = $(CROSSDIR)/sfdr.ff_wcs_hot.txt $(CROSSDIR)/sfdr.ff_wcs_hot_low.txt \
                 $(CROSSDIR)/noise.ss_bcs_hot.txt $(CROSSDIR)/noise.ff_hot_low.txt

# Not run by CI: about 150 CPU-minutes, at most three simulations at once.
# Each record is kept, failed or not, and its table lists a failed case.
review-runs: $(EXTRACTED)
	$(MAKE) -j3 seed-runs level-runs $(REVIEW_CROSS)
	$(PYTHON) crossings/table.py $(REVIEW_CROSS) > $(REVIEWDIR)/crossings.rst
	@status=0; \
	for record in $(filter $(REVIEWDIR)/seeds.sfdr.%,$(SEED_RUNS)) $(LEVEL_RUNS_SS); do \
	  $(PYTHON) datasheet/cases.py --figure sfdr_db:dB --figure hd2_dbc:dBc --figure hd3_dbc:dBc \
	    --output $${record%.log}.txt $$record || status=1; \
	done; \
	for record in $(filter $(REVIEWDIR)/seeds.settle.%,$(SEED_RUNS)); do \
	  $(PYTHON) datasheet/cases.py --figure error_pct:% --output $${record%.log}.txt $$record || status=1; \
	done; \
	cat $(REVIEWDIR)/crossings.rst $(REVIEWDIR)/*.txt; exit $$status

seed-runs: $(SEED_RUNS)

level-runs: $(LEVEL_RUNS_SS)

# seeds.BENCH.CORNER.log
$(REVIEWDIR)/seeds.%.log: $(CROSSINGS)
	$(call data_run,signoff sim $(CROSSINGS) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples $(REVIEW_SAMPLES) -j 1)

# the driver's level moved from vcm by each step, amplitude unchanged
$(REVIEWDIR)/level.%.log: $(CROSSINGS) benches/sfdr.sp
	$(call data_run,signoff sim $(CROSSINGS) sfdr --corner $* --samples 0 -j 1 --at offset=$(LEVEL_STEPS))

# ----------------------------------------------------------------------------
# Datasheet runs
# ----------------------------------------------------------------------------

DATASHEET      = datasheet/datasheet.toml
DATADIR        = build/datasheet
DATA_CORNERS   = tt ss_hot ss_cold ff_cold ff_hot
OFFSET_SAMPLES = 30
SFDR_BINS      = 5 15 29 45 59
TRACK_TONES    = 10e6,50e6,100e6,200e6,300e6,400e6,500e6,600e6,800e6,1000e6,1300e6,1600e6

IIN_RUNS       = $(foreach corner,$(DATA_CORNERS),$(DATADIR)/iin/$(corner).log)
LEVEL_RUNS     = $(foreach corner,$(DATA_CORNERS),$(DATADIR)/level/$(corner).log)
SFDR_RUNS      = $(foreach bin,$(SFDR_BINS),$(DATADIR)/sfdr/bin$(bin).log)
WHOLE          = benches/drive.inc benches/guard.ngs

# Each run keeps its command, output and exit status in NAME.log beside its
# output folder NAME. A failed run is kept and does not stop make, and the
# script that collects it reports it as failed.
define data_run
	@mkdir -p $(dir $@)
	@command="$(strip $(1) --out $(basename $@))"; \
	  echo "$$ $$command" > $@.part; echo "$$ $$command"; \
	  $$command >> $@.part 2>&1; echo "exit = $$?" >> $@.part
	@mv $@.part $@
endef

# Not run by CI. Each target keeps to at most three simulations at once, so
# run this one without -j.
datasheet-data: iin-corners offset-seeds sfdr-frequency trackbw-plot spectrum-worst

# input and substrate current at each corner, with the input level from the
# offset bench
iin-corners: $(EXTRACTED)
	$(MAKE) -j3 $(IIN_RUNS) $(LEVEL_RUNS)
	$(PYTHON) datasheet/iin_table.py --output $(DATADIR)/iin.txt \
	  $(foreach corner,$(DATA_CORNERS),$(DATADIR)/iin/$(corner).log $(DATADIR)/level/$(corner).log)
	cat $(DATADIR)/iin.txt

# what the drawn bootstrap draws from vout in track, for the block benches'
# stand-in, on the drawn leaf cells
BOOT_LOAD_RUNS = $(foreach corner,$(DATA_CORNERS),$(DATADIR)/boot_load/$(corner).log)

boot-load: $(EXTRACTED)
	$(MAKE) -j3 $(BOOT_LOAD_RUNS)
	@grep -h "^boot_load" $(BOOT_LOAD_RUNS)

$(DATADIR)/boot_load/%.log: benches/boot_load.sp datasheet/bootload.toml
	$(call data_run,signoff sim datasheet/bootload.toml boot_load --corner $* --samples 0 -j 1)

# held offset over fixed mismatch seeds at tt
offset-seeds: $(EXTRACTED) $(DATADIR)/offset.log
	$(PYTHON) datasheet/cases.py --samples $(OFFSET_SAMPLES) --figure offset_mv:mV --figure shift_mv:mV \
	  --figure vhold_v:V --output $(DATADIR)/offset.txt $(DATADIR)/offset.log
	cat $(DATADIR)/offset.txt

# held SFDR against input frequency at tt, on coherent bins of 128 samples
sfdr-frequency: $(EXTRACTED)
	$(MAKE) -j3 $(SFDR_RUNS)
	$(PYTHON) datasheet/sfdr_frequency.py --output $(DATADIR)/sfdr_frequency.txt \
	  --plot doc/sfdr_frequency.png $(SFDR_RUNS)
	cat $(DATADIR)/sfdr_frequency.txt

# track-mode response at tt, with its -3 dB frequency
trackbw-plot: $(EXTRACTED)
	signoff sim signoff/cacfol.toml trackbw --corner tt --samples 0 -j 1 --out $(DATADIR)/trackbw
	$(PYTHON) -m measure.trackbw --tones $(TRACK_TONES) --window 100e-9 --plot doc/trackbw.png \
	  $(DATADIR)/trackbw/spec/trackbw/tt/trackbw.dat

# held spectrum at the corner with the lowest SFDR
spectrum-worst: $(EXTRACTED)
	signoff sim $(DATASHEET) sfdr --corner ss_hot --samples 0 -j 1 --out $(DATADIR)/spectrum_ss_hot
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(DATADIR)/spectrum_ss_hot/spec/sfdr/ss_hot/run.sp | head -1) \
	  $(PYTHON) -m measure.sfdr --samples 128 --cycles 59 --amplitude 0.1 \
	  --plot doc/spectrum_ss_hot.png $(DATADIR)/spectrum_ss_hot/spec/sfdr/ss_hot/sfdr.dat

# Row tables and SFDR against corner from the values of a whole signoff run,
# e.g. make datasheet-tables RUN_DIR=/path/build/signoff RUN_NAME="the CI run of ..."
RUN_DIR       ?= build/signoff
RUN_NAME      ?= the signoff run in $(RUN_DIR)
WHOLE_SOURCES  = $(foreach bench,sfdr trackbw settle power,--source "$(bench)=extracted layout") \
                 $(foreach bench,loop noise bwratio window,--source "$(bench)=schematic") \
                 --source "model=extracted layout, model" --source "rules=drawn layout"
BLOCK_TABLES   = bootstrap:bootstrap clockgen:clockgen top:power
PD_SOURCES     = $(foreach bench,pd_sfdr pd_settle pd_loop pd_noise pd_timing,--source "$(bench)=schematic")

datasheet-tables:
	$(PYTHON) datasheet/rows.py --title "$(RUN_NAME)" $(WHOLE_SOURCES) \
	  $(RUN_DIR)/cacfol/spec/values.csv signoff/cacfol.limits.toml signoff/cacfol.toml > doc/datasheet_rows.rst.part
	$(PYTHON) datasheet/rows.py --title "$(RUN_NAME)" --source "trackbw=extracted" \
	  $(RUN_DIR)/core/spec/values.csv signoff/core.limits.toml > doc/datasheet_core_rows.rst.part
	@set -e; for pair in $(BLOCK_TABLES); do \
	  config=$${pair%%:*}; bench=$${pair#*:}; \
	  $(PYTHON) datasheet/rows.py --title "$(RUN_NAME)" --source "$$bench=extracted" \
	    $(RUN_DIR)/$$config/spec/values.csv signoff/$$config.limits.toml signoff/$$config.toml \
	    > doc/datasheet_$${config}_rows.rst.part; \
	done
	$(PYTHON) datasheet/rows.py --title "$(RUN_NAME)" $(PD_SOURCES) \
	  $(RUN_DIR)/cacfol_pd/spec/values.csv signoff/cacfol_pd.limits.toml signoff/cacfol_pd.toml \
	  > doc/datasheet_pd_rows.rst.part
	@for part in doc/datasheet_*rows.rst.part; do mv $$part $${part%.part}; done
	$(PYTHON) datasheet/sfdr_corner.py --limit 60 $(RUN_DIR)/cacfol/spec/values.csv doc/sfdr_corner.png
	$(PYTHON) datasheet/pd_spectrum.py --title "held samples at ss_hot" \
	  --single-threshold $$(sed -n 's/^\.param vdd=//p' $(RUN_DIR)/cacfol/spec/sfdr/ss_hot/run.sp | head -1 | awk '{print $$1 / 2}') \
	  --pd-threshold $$(sed -n 's/^\.param vdd=//p' $(RUN_DIR)/cacfol_pd/spec/pd_sfdr/ss_hot/run.sp | head -1 | awk '{print $$1 / 2}') \
	  $(RUN_DIR)/cacfol/spec/sfdr/ss_hot/sfdr.dat $(RUN_DIR)/cacfol_pd/spec/pd_sfdr/ss_hot/pd_sfdr.dat \
	  doc/pd_spectrum_ss_hot.png

# the core is drawn and extracted only when its netlist is missing
$(EXTRACTED):
	$(MAKE) extract

$(DATADIR)/iin/%.log: benches/iin.sp
	$(call data_run,signoff sim signoff/cacfol.toml iin --corner $* --samples 0 -j 1)

$(DATADIR)/level/%.log: benches/offset.sp $(WHOLE)
	$(call data_run,signoff sim signoff/cacfol.toml offset --corner $* --samples 0 -j 1)

$(DATADIR)/offset.log: benches/offset.sp $(WHOLE)
	$(call data_run,signoff sim signoff/cacfol.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j 3)

# the bench takes the tone's frequency and the post its bin, k * 80 MHz / 128
$(DATADIR)/sfdr/bin%.log: benches/sfdr.sp $(WHOLE) $(DATASHEET)
	$(call data_run,signoff sim $(DATASHEET) sfdr --corner tt --samples 0 -j 1 -D cycles=$* --at fin=$(shell expr $* \* 625000))

clean:
	rm -rf build
