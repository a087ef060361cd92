# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of the track-and-hold
# ----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
SIMDIR    = build/signoff/cacfol.sim

.PHONY: test pytest signoff pending sfdr window clean

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and the first failure is kept for the exit code
signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# main job: held-sample spectrum at one corner, with its plot
sfdr:
	signoff sim signoff/cacfol.toml sfdr --corner $(CORNER)
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(SIMDIR).sfdr/spec/sfdr/$(CORNER)/run.sp | head -1) \
	  $(PYTHON) -m measure.sfdr --samples 128 --cycles 59 --amplitude 0.1 \
	  --plot doc/spectrum_$(CORNER).png $(SIMDIR).sfdr/spec/sfdr/$(CORNER)/sfdr.dat

# buffer headroom window at the two extremes
window:
	signoff sim signoff/cacfol.toml window --corner ff_hot
	signoff sim signoff/cacfol.toml window --corner ss_cold

clean:
	rm -rf build
