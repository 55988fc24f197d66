PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/quillct.toml
# present values of the fitted resistors (ip/qct_int2.sp, ip/qct_sum.sp), ohm
RD2 ?= 34.79e3
RA ?= 5.99e3
RB ?= 34.01e3

.PHONY: typical sine agree test pytest signoff tables trim fit cmpff switches crossings lock clean plots

# the model with its block runs and the transistor dc runs, at tt
typical: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

# the transistor sine at one corner (CORNER=ss_cold for the slow cold one),
# about 55 minutes on one core at tt; CI runs it at tt only
CORNER ?= tt
sine: layout
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER) --out build/sine_$(CORNER)

# the model against the transistors at the five corners, as CI runs it
agree: layout
	$(SIGNOFF) sim $(CONFIG) agree --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the two configurations run at once, int1 on one slot and the modulator on
# twenty-four. signoff starts benches in the order of the locked rows, which
# puts the model's and the agreement bench's five runs each and the ten dc
# runs ahead of the sine, so it needs a 21st slot to start with them (on
# sixteen it waited 8 minutes for the first dc run to end); the model,
# agreement, impulse and flow benches lower their own priority (nice 10) so
# that the sine keeps most of a core (75 to 89 % in CI). Each log is printed when both are done,
# whatever their verdicts.
signoff:
	@echo "--- signoff/pending (unmet rows and parts not built yet) ---"
	@cat signoff/pending
	@mkdir -p build && rm -f build/signoff_*.rc build/signoff_*.log
	@set -e; pids=""; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  n=$$(basename $$c .toml); j=$$([ $$n = int1 ] && echo 1 || echo 24); \
	  echo "=== $(SIGNOFF) run -j $$j $$c (log build/signoff_$$n.log)"; \
	  ( r=0; $(SIGNOFF) run -j $$j $$c > build/signoff_$$n.log 2>&1 || r=$$?; echo $$r > build/signoff_$$n.rc ) & pids="$$pids $$!"; \
	done; for p in $$pids; do wait $$p || true; done; rc=0; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  n=$$(basename $$c .toml); echo "=== $(SIGNOFF) run $$c"; cat build/signoff_$$n.log; \
	  r=$$(cat build/signoff_$$n.rc 2>/dev/null || echo 1); [ "$$r" = 0 ] || rc=1; done; exit $$rc

tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/flicker.py
	$(PYTHON) tools/delays.py

trim:
	$(PYTHON) tools/trim.py

fit:
	mkdir -p build
	$(PYTHON) tools/impulse.py --paths --corner tt --out build/fit_paths.txt
	$(PYTHON) tools/loop.py fit build/fit_paths.txt --rd2 $(RD2) --ra $(RA) --rb $(RB)

cmpff:
	tools/ngrun benches/cmpff.sp build/cmpff

switches:
	tools/ngrun benches/switches.sp build/switches | grep -E '^(ron|r_)'

# crossings: outside CI, from benches/crossings.toml (which CI never reads).
# Each bench's run is kept in build/crossings until a source changes, so the
# summary can be printed again without simulating.
CROSS := benches/crossings.toml
CROSS_CORNERS := ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold,ff_cold_low,tt_low,tt_high
CROSS_DC := ff_wcs_hot,ff_wcs_cold,ss_bcs_hot
CROSS_JOBS ?= 2
CROSS_RUNS := pm headroom noise impulse startup offset dc overload f0 modeswitch
CROSS_DEPS := $(CROSS) $(CONFIG) signoff/quillct.limits.toml $(wildcard ip/*.sp benches/*.inc tools/*.py)

crossings: $(CROSS_RUNS:%=build/crossings/%.rc)
	@echo "--- crossings: figures and rows ---"
	@rc=0; for n in $(CROSS_RUNS); do \
	  r=$$(cat build/crossings/$$n.rc); echo "$$n: signoff sim exit $$r (log build/crossings/$$n.log)"; \
	  [ "$$r" = 0 ] || rc=1; \
	  grep -E "^(row |$$n )" build/crossings/$$n.log || { echo "$$n: no figures"; rc=1; }; \
	done; exit $$rc

# the exit status is kept, not passed on, so that every bench runs and the
# summary above fails for it
.SECONDEXPANSION:
build/crossings/%.rc: $(CROSS_DEPS) $$(wildcard benches/$$*.sp benches/$$*_post.py)
	@mkdir -p build/crossings
	@case $* in \
	  offset) a="--corner $(CROSS_CORNERS) --samples 0";; \
	  dc) a="--corner $(CROSS_DC)";; \
	  overload) a="--corner ss_cold,ff_hot";; \
	  modeswitch) a="--corner tt,ss_cold";; \
	  *) a="--corner $(CROSS_CORNERS)";; \
	esac; \
	echo "=== $(SIGNOFF) sim $(CROSS) $* $$a -j $(CROSS_JOBS) --out build/crossings/$*"; \
	$(SIGNOFF) sim $(CROSS) $* $$a -j $(CROSS_JOBS) --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	echo $$? > $@

# layout/ is a folder, so the target must be phony
.PHONY: layout
layout:
	$(PYTHON) layout/qct_int1.py
	$(SIGNOFF) extract layout/extract.toml qct_int1
	$(PYTHON) tools/merge_fingers.py build/extracted/qct_int1.spice build/extracted/qct_int1_merged.spice

# the datasheet's plots from signoff sim runs in build/plots, outside CI;
# REUSE=1 keeps every run there that finished, so only the drawing is redone
PLOTS_JOBS ?= 4
plots:
	$(PYTHON) tools/plots.py --jobs $(PLOTS_JOBS) --signoff $(SIGNOFF) $(if $(REUSE),--reuse)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
