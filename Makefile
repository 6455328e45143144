# restrobe: make targets.  Every bench runs through signoff (its corners, models and cells).
#   make tables        kit tables in char/ (gm/ID, fT, gds, capacitances; inverter delay)
#   make loop          the closed loop at tt: lock figures and doc/lock_transient_tt.png
#   make layout        the divider's layout: build/gds/ilfd.gds (layout/ilfd.py, gdstk) and its
#                      LVS schematic build/lvs/ilfd.sp (circuits/ilfd.sp without its Cw_ wire loads)
#   make layout-plot   doc/ilfd_layout.png from that GDS (KLayout's Python module)
#   make check         layout, unit tests, then signoff run on each configuration in signoff/
#   make vco|vco_pull|ilfd|ilfd_codes|ilfd_quad|model|pump|bias|bufdiv|qcap [CORNER=slow]
#                      one bench at one corner
#   make logic         the logic's reset test and cocotb bench (signoff sim ... logic)
#   make flow          the logic through the stock OpenROAD flow (signoff sim ... flow):
#                      slack at slow and fast, routing violations, the netlist's reset test
#   make plots         tuning curves, lock transient and phase noise PNGs from the last tt runs
#   make plants        the logic bench's plants (tests/cases/plant_*.toml) from the model
#                      bench's block runs at tt, slow and fast (noise runs left out)
#   make crossings     block benches at the corner crossings (outside CI): doc/crossings.md
#   make crossings-drift  the divider trimmed at one end of temp and vdd, run at the other (R11)
#   make ring-load     divider at slow, ring nodes loaded to 0.8 and 0.45 of its speed (R20)
#   make deps          what packages.txt lists, where missing (pip, apt-get); once a clone,
#                      run first by every target here that runs Python

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM = build/signoff/restrobe.sim

.PHONY: tables loop check test signoff layout layout-plot vco vco_pull ilfd ilfd_codes ilfd_quad model pump bias bufdiv qcap plots plants logic flow crossings crossings-drift ring-load

tables:
	$(PYTHON) char/make_tables.py

vco vco_pull ilfd ilfd_codes ilfd_quad model pump bias bufdiv qcap:
	$(SIGNOFF) sim signoff/restrobe.toml $@ --corner $(CORNER)

loop:
	$(SIGNOFF) sim signoff/restrobe.toml loop --corner tt
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt doc/lock_transient_tt.png

logic:
	$(SIGNOFF) sim signoff/restrobe.toml logic

flow:
	$(SIGNOFF) sim signoff/restrobe.toml flow

# the logic bench's plants, generated (never edited by hand): the model bench at each corner
# writes plant.toml from its block runs; the corners side by side, PLANT_NGSPICE ngspice
# processes each at most (4 cores: 3 corners x 2 processes on a machine otherwise idle)
PLANT_CORNERS ?= tt,slow,fast
PLANT_NGSPICE ?= 2
PLANT_JOBS ?= 3
PLANT_OUT = build/plants
# (signoff sim's own verdict is not the test here: the jitter row has no figure without the
# noise runs; a corner whose bench failed writes no plant.toml, and that fails)
plants:
	-RESTROBE_MODEL_NOISE=0 RESTROBE_NGSPICE=$(PLANT_NGSPICE) $(SIGNOFF) sim signoff/restrobe.toml \
	  model --corner $(PLANT_CORNERS) -j $(PLANT_JOBS) --out $(PLANT_OUT)
	@status=0; for c in $$(echo $(PLANT_CORNERS) | tr , ' '); do \
	  f=$$(find $(PLANT_OUT) -path "*/model/$$c/plant.toml" | head -1); \
	  if [ -n "$$f" ] && [ -s "$$f" ]; then cp "$$f" tests/cases/plant_$$c.toml; \
	    echo "tests/cases/plant_$$c.toml from $$f"; \
	  else echo "plants: the model bench wrote no plant at $$c ($(PLANT_OUT))"; status=1; fi; \
	done; exit $$status
# outside CI (design review R20): trim and lock at slow with the capacitance per ring node that
# slows the schematic's free-run to each share; logs in build/ring_load_*.txt
RING_SPEEDS ?= 0.8 0.45
ring-load:
	@mkdir -p build
	@for s in $(RING_SPEEDS); do \
	  echo "== ring nodes loaded to $$s of the schematic's speed, slow"; \
	  RESTROBE_RING_SPEED=$$s $(SIGNOFF) sim signoff/restrobe.toml ilfd --corner slow \
	    > build/ring_load_$$s.txt 2>&1; rc=$$?; \
	  cat $(SIM).ilfd/spec/ilfd/slow/command.log >> build/ring_load_$$s.txt; \
	  cat build/ring_load_$$s.txt; test $$rc -eq 0 || exit $$rc; \
	done

plots:
	$(PYTHON) benches/vco.py --plot $(SIM).vco/spec/vco/tt/vco_bands.csv doc/vco_tuning_tt.png
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt doc/lock_transient_tt.png
	$(PYTHON) benches/model.py --plot $(SIM).model/spec/model/tt/phase_noise.csv \
	  doc/phase_noise_tt.png "model estimate at tt (signoff sim signoff/restrobe.toml model)"

crossings:
	$(PYTHON) benches/crossings.py

crossings-drift:
	$(PYTHON) benches/crossings.py --drift

test:
	$(PYTHON) -m pytest -q tests

# configurations run side by side (each logs to build/signoff_NAME.log), then print in turn;
# signoff itself at one priority; the benches' ngspice runs take nice 10, the transistor
# loop's nice 0 and the drawn divider's nice 19 (benches/spice.py), so the drawn divider's
# DRC, extraction and LVS (nice 0) still get cores among them (in the idle class, which the
# drawn configuration once ran in whole, a clean-clone run on a slow machine left its DRC
# unfinished after 90 minutes: design failures, 2026-12-24)
signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build; rm -f build/signoff_*.rc; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (log build/signoff_$$n.log)"; \
	  ( $(SIGNOFF) run $$c > build/signoff_$$n.log 2>&1; \
	    echo $$? > build/signoff_$$n.rc ) & \
	done; wait; status=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff_$$n.log; \
	  rc=$$(cat build/signoff_$$n.rc 2>/dev/null || echo 1); \
	  echo "== $$c: exit $$rc"; test "$$rc" = 0 || status=1; \
	done; exit $$status

PYTHON_EXE ?= python3
layout:
	$(PYTHON) layout/ilfd.py build/gds/ilfd.gds
	@mkdir -p build/lvs
	sed '/^Cw_/d' circuits/ilfd.sp > build/lvs/ilfd.sp

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ilfd.gds doc/ilfd_layout.png

check: layout test signoff

# the packages of packages.txt (KIND PACKAGE [CHECK]), each checked, and installed only where
# missing: pip into $(PYTHON), apt-get (one update first) for a missing command; a package
# that will not install stops make with its name; build/deps.stamp marks the clone done
DEPS_LIST ?= packages.txt
DEPS_STAMP ?= build/deps.stamp
.PHONY: deps
deps: $(DEPS_STAMP)

loop check test vco vco_pull ilfd ilfd_codes ilfd_quad model pump bias bufdiv qcap plants plots layout logic flow \
tables crossings crossings-drift ring-load: deps

$(DEPS_LIST):
	@echo "deps: no package list $@" >&2; exit 1

$(DEPS_STAMP): $(DEPS_LIST)
	@list='$(DEPS_LIST)'; n=0; at=0; pips=; apts=; \
	bad() { echo "deps: $$list line $$at: '$$l' $$1" >&2; exit 1; }; \
	while IFS= read -r l || [ -n "$$l" ]; do \
	  at=$$((at + 1)); set -f; set -- $${l%%#*}; set +f; \
	  [ $$# -eq 0 ] && continue; \
	  case "$$1 $$#" in "pip 2"|"pip 3"|"apt 2"|"apt 3") ;; \
	    *) bad "is not KIND PACKAGE [CHECK], KIND pip or apt";; esac; \
	  for x in "$$2" "$${3:-$$2}"; do case "$$x" in *[!A-Za-z0-9._+-]*|[!A-Za-z0-9]*) \
	    bad "holds '$$x', not a package, module or command name";; esac; done; \
	  n=$$((n + 1)); w="$$2:$${3:-$$2}"; \
	  if [ "$$1" = pip ]; then $(PYTHON) -c "import $${w#*:}" 2>/dev/null || pips="$$pips $$w"; \
	  else command -v "$${w#*:}" >/dev/null || apts="$$apts $$w"; fi; \
	done < "$$list"; \
	[ $$n -gt 0 ] || { echo "deps: $$list names no package" >&2; exit 1; }; \
	if [ -n "$$apts" ]; then \
	  echo "deps: apt-get update"; \
	  apt-get update -qq \
	    || { echo "deps: apt-get update failed (exit $$?), needed for$$apts" >&2; exit 1; }; \
	fi; \
	for w in $$apts; do p=$${w%%:*}; c=$${w#*:}; \
	  command -v "$$c" >/dev/null && continue; \
	  echo "deps: apt-get install $$p (for $$c)"; \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$$p" \
	    || { echo "deps: apt-get could not install $$p (exit $$?)" >&2; exit 1; }; \
	  command -v "$$c" >/dev/null \
	    || { echo "deps: apt-get installed $$p, but $$c is still not on PATH" >&2; exit 1; }; \
	done; \
	for w in $$pips; do p=$${w%%:*}; m=$${w#*:}; \
	  echo "deps: $(PYTHON) -m pip install $$p"; \
	  PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check "$$p" \
	    || { echo "deps: pip could not install $$p into $(PYTHON) (exit $$?)" >&2; exit 1; }; \
	  $(PYTHON) -c "import $$m" \
	    || { echo "deps: pip installed $$p, but $(PYTHON) still cannot import $$m" >&2; exit 1; }; \
	done; \
	mkdir -p $(@D) && touch $@ && echo "deps: $$list: all $$n present"
