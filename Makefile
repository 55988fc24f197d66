# quillct: make targets. Every simulation runs ngspice on one thread.
#   make typical     the whole modulator at typical: the sine (SNDR, power) and
#                    dc (+-0.4 FS) benches under signoff, figures printed
#   make test        the project's own tests, then `signoff run` whole (CI)
#   make pytest      the measurement and loop scripts' tests alone
#   make signoff     `signoff run` on each configuration in signoff/, whole
#   make tables      gm/ID and delay tables from ngspice sweeps (tables/)
#   make trim        the trim search for every trimset -> benches/trim.inc
#   make fit         per-path loop responses at tt and the coefficient fit
#   make cmpff       comparator and flip-flop bench at ss, -40 C, 1.08 V
#   make switches    DAC, trim and (rejected) series switches' Ron at ss, -40 C, 1.08 V
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/quillct.toml
# present values of the fitted resistors (ip/qct_int2.sp, ip/qct_sum.sp), ohm
RD2 ?= 36.67e3
RA ?= 6.08e3
RB ?= 33.92e3

.PHONY: typical test pytest signoff tables trim fit cmpff switches lock clean

typical:
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "--- signoff/pending (unmet rows and parts not built yet) ---"
	@cat signoff/pending
	@set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "=== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

tables:
	$(PYTHON) tools/gmid.py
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

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
