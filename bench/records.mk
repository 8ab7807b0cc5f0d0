# BERGA records outside CI

RECORDS := build/records
RECORD_JOBS ?= 3
MISMATCH_SAMPLES ?= 100

CROSSING_BENCHES := ring pcomp delay header lshift standby
CROSSINGS := slow_cold fast_low_hot tt_high_vdd_cold tt_equal_rails tt_equal_rails_cold \
	slow_cold_fast_passives fast_hot_slow_passives
# Every crossing names its supply and temperature, so that a row's own sweep is replaced by one run
CROSSING_slow_cold := --corner slow_cold --at vdd=1.08 --at temp=-40
CROSSING_fast_low_hot := --corner fast_low_hot --at vdd=1.08 --at temp=125
CROSSING_tt_high_vdd_cold := --corner tt --at vdd=1.32 --at temp=-40
CROSSING_tt_equal_rails := --corner tt --at vdd=1.2 --at temp=27
CROSSING_tt_equal_rails_cold := --corner tt --at vdd=1.2 --at temp=-40
CROSSING_slow_cold_fast_passives := --corner slow_cold_fast_passives --at vdd=1.08 --at temp=-40
CROSSING_fast_hot_slow_passives := --corner fast_hot_slow_passives --at vdd=1.32 --at temp=125
STRESS_slow_cold := --at vstress=1.5
STRESS_fast_low_hot := --at vstress=1.2
STRESS_tt_high_vdd_cold := --at vstress=1.2
STRESS_tt_equal_rails := --at vstress=1.2
STRESS_tt_equal_rails_cold := --at vstress=1.2
STRESS_slow_cold_fast_passives := --at vstress=1.5
STRESS_fast_hot_slow_passives := --at vstress=1.2
# signoff refuses a parameter that a deck never uses, and these benches have no stress rail
RAILLESS_BENCHES := ring pcomp delay
# The standby runs are the longest, so they are queued last
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(RECORDS)/crossings/$(crossing)/$(bench).log))

LOCK_CORNERS := tt slow_cold fast_hot

.PHONY: mismatch crossings crossing-runs lock lock-runs

# Ring pair mismatch
mismatch: logic
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim bench/records/mismatch.toml pair --corner tt --samples $(MISMATCH_SAMPLES) \
	  -j $(RECORD_JOBS) --out $(RECORDS)/mismatch | tee $(RECORDS)/mismatch.log
	$(PYTHON) -m berga.mismatch $(RECORDS)/mismatch --samples $(MISMATCH_SAMPLES) --write $(RECORDS)/mismatch.txt

# Block benches at the crossings
# Each run keeps going when a bench misses or fails, so that the table lists every crossing.
crossings: logic
	rm -rf $(RECORDS)/crossings
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -k -j $(RECORD_JOBS) crossing-runs || true
	$(PYTHON) -m berga.crossings $(RECORDS)/crossings --config bench/records/crossings.toml \
	  --crossings $(CROSSINGS) --benches $(CROSSING_BENCHES) --write $(RECORDS)/crossings.txt

crossing-runs: $(CROSSING_RUNS)

$(RECORDS)/crossings/%.log:
	mkdir -p $(dir $@)
	$(SIGNOFF) sim bench/records/crossings.toml $(notdir $*) $(CROSSING_$(patsubst %/,%,$(dir $*))) \
	  $(if $(filter $(notdir $*),$(RAILLESS_BENCHES)),,$(STRESS_$(patsubst %/,%,$(dir $*)))) -j 1 \
	  --out $(RECORDS)/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

# Lock edge of the ring pair
# Each corner steps the aging MIM on ring S toward the matched pair in at most six pair runs, each
# three beats of the rings alone long (1000 reference cycles at 0.3 %). make -j2 lock runs two corners at once.
lock: $(LAYOUT_GDS)
	rm -rf $(RECORDS)/lock
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -k lock-runs || true
	$(PYTHON) -m berga.lock --record $(RECORDS)/lock --corners $(LOCK_CORNERS) --write $(RECORDS)/lock.txt

lock-runs: $(foreach corner,$(LOCK_CORNERS),$(RECORDS)/lock/$(corner).log)

$(RECORDS)/lock/%.log:
	mkdir -p $(dir $@)
	$(SIGNOFF) sim bench/records/lock.toml lock --corner $* -j 1 --out $(RECORDS)/lock/$* > $@.part 2>&1; \
	  echo "exit $$?" >> $@.part; mv $@.part $@
