# ============================================================================
# Makefile      Benches, tests and sign-off of jolt-lead
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/jolt_lead.toml
CORNER  ?= tt

.PHONY: function bench test unit signoff lock records cmrr-zero-step cmrr-300mv cmrr-slow cmrr-slow-hot overload-300mv held-points crossings

# ----------------------------------------------------------------------------
# Main job: the whole circuit at typical
# ----------------------------------------------------------------------------
function:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner: make bench BENCH=ripple CORNER=ss_3v0_0c;
# block benches and held_points come from the crossings configuration
bench:
	$(SIGNOFF) sim $(if $(filter block_% held_points,$(BENCH)),$(CROSSINGS),$(CONFIG)) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
records: cmrr-zero-step cmrr-300mv cmrr-slow cmrr-slow-hot overload-300mv held-points

# the cmrr bench with no common-mode step: its two windows differ by drift alone
cmrr-zero-step:
	$(SIGNOFF) sim $(CONFIG) cmrr --corner $(CORNER) --samples 0 --at step=0

# the cmrr row's 16 mismatch samples at the slow corner; CI, already over
# its time, runs them at tt alone
cmrr-slow:
	$(SIGNOFF) sim $(CONFIG) cmrr --corner ss_3v0_0c --samples 16 --out build/cmrr-slow

# the cmrr row's 16 mismatch samples at the slow corner taken to 70 C,
# about 2 hours of run time, too long for CI
cmrr-slow-hot:
	$(SIGNOFF) sim $(CONFIG) cmrr --corner ss_3v0_0c --at temp=70 --samples 16 --out build/cmrr-slow-hot

# chopped starts at +-300 mV of electrode offset on 1 nF, one folder each
overload-300mv:
	$(SIGNOFF) sim $(CROSSINGS) overload --corner $(CORNER) --out build/overload/$(CORNER)/plus
	$(SIGNOFF) sim $(CROSSINGS) overload --corner $(CORNER) --at offset=-0.3 --out build/overload/$(CORNER)/minus

# the common-mode step on +300 mV of electrode offset, C_HP preset near
# its point, since from zero the servo on 1 nF reaches it only after the
# held phase 2 has ended
cmrr-300mv:
	$(SIGNOFF) sim $(CONFIG) cmrr --corner $(CORNER) --samples 0 --at offset=0.3 --at servo_preset=1.05

# held outputs across the step with C_HP fixed
held-points:
	$(SIGNOFF) sim $(CROSSINGS) held_points --corner $(CORNER)

# ----------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------------
CROSSINGS        := benches/blocks/crossings.toml
CROSSING_BENCHES := block_bias block_phase_generator block_chopper block_output_ota block_cfia_core \
                    block_servo follower_loop startup offset_range
CROSSING_CORNERS := ss_3v0_0c ss_3v0_70c ff_3v0_70c ss_3v0_0c_bcs ff_3v6_70c_wcs
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench)))

.PHONY: $(CROSSING_RUNS)

# one folder per run, build/crossings/CORNER/BENCH; make -j2 runs two at once
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): build/crossings/%:
	$(SIGNOFF) sim $(CROSSINGS) $(lastword $(subst /, ,$*)) --corner $(firstword $(subst /, ,$*)) --out $@
