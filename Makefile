PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/quillct.toml
# present values of the fitted resistors (ip/qct_int2.sp, ip/qct_sum.sp), ohm
RD2 ?= 33.51e3
RA ?= 6.39e3
RB ?= 33.61e3

.PHONY: typical test pytest signoff tables trim fit cmpff switches crossings lock clean

typical:
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the two configurations run at once: int1 on two cores, the modulator (whose
# sine is the long pole) on the rest; each log is printed when both are done
signoff:
	@echo "--- signoff/pending (unmet rows and parts not built yet) ---"
	@cat signoff/pending
	@mkdir -p build && rm -f build/signoff_*.rc build/signoff_*.log
	@set -e; pids=""; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  n=$$(basename $$c .toml); j=$$([ $$n = int1 ] && echo 2 || echo 6); \
	  echo "=== $(SIGNOFF) run -j $$j $$c (log build/signoff_$$n.log)"; \
	  ( $(SIGNOFF) run -j $$j $$c > build/signoff_$$n.log 2>&1; echo $$? > build/signoff_$$n.rc ) & pids="$$pids $$!"; \
	done; wait $$pids; rc=0; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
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

# crossings: outside CI, from benches/crossings.toml (which CI never reads)
CROSS := benches/crossings.toml
CROSS_CORNERS := ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold,ff_cold_low,tt_low,tt_high
CROSS_DC := ss_bcs_hot
CROSS_JOBS ?= 2

crossings:
	@mkdir -p build/crossings
	@rc=0; \
	run() { name=$$1; shift; \
	  echo "=== $(SIGNOFF) sim $(CROSS) $$* -j $(CROSS_JOBS) (log build/crossings/$$name.log)"; \
	  $(SIGNOFF) sim $(CROSS) "$$@" -j $(CROSS_JOBS) --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	  r=$$?; echo $$r > build/crossings/$$name.rc; [ $$r = 0 ] || rc=1; }; \
	for b in pm headroom noise impulse startup; do run $$b $$b --corner $(CROSS_CORNERS); done; \
	run offset offset --corner $(CROSS_CORNERS) --samples 0; \
	run dc dc --corner $(CROSS_DC); \
	run overload overload --corner ss_cold,ff_hot; \
	echo "--- crossings: figures and rows ---"; \
	for n in pm headroom noise impulse startup offset dc overload; do \
	  echo "$$n: signoff sim exit $$(cat build/crossings/$$n.rc)"; \
	  grep -E "^(row |$$n )" build/crossings/$$n.log || { echo "$$n: no figures"; rc=1; }; \
	done; exit $$rc

# layout/ is a folder, so the target must be phony
.PHONY: layout
layout:
	$(PYTHON) layout/qct_int1.py
	$(SIGNOFF) extract layout/extract.toml qct_int1
	$(PYTHON) tools/merge_fingers.py build/extracted/qct_int1.spice build/extracted/qct_int1_merged.spice

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
