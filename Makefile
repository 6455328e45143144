# restrobe: make targets.  Every bench runs through signoff (its corners, models and cells).
#   make tables        kit tables in char/ (gm/ID, fT, gds, capacitances; inverter delay)
#   make loop          the closed loop at tt: lock figures and doc/lock_transient_tt.png
#   make check         unit tests, then signoff run on each configuration in signoff/
#   make vco|ilfd|pump|bias|bufdiv [CORNER=slow]   one block bench at one corner
#   make logic         the logic's reset test and cocotb bench (signoff sim ... logic)
#   make plots         tuning curves and lock transient PNGs from the last tt runs
#   make crossings     block benches at the corner crossings (outside CI): doc/crossings.md

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM = build/signoff/restrobe.sim

<<<<<<< HEAD
.PHONY: tables loop check test signoff vco ilfd pump bias bufdiv plots logic
=======
.PHONY: tables loop check test signoff vco ilfd pump bias bufdiv plots crossings
>>>>>>> wt-bias

tables:
	$(PYTHON) char/make_tables.py

vco ilfd pump bias bufdiv:
	$(SIGNOFF) sim signoff/restrobe.toml $@ --corner $(CORNER)

loop:
	$(SIGNOFF) sim signoff/restrobe.toml loop --corner tt
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt doc/lock_transient_tt.png

logic:
	$(SIGNOFF) sim signoff/restrobe.toml logic

plots:
	$(PYTHON) benches/vco.py --plot $(SIM).vco/spec/vco/tt/vco_bands.csv doc/vco_tuning_tt.png
	$(PYTHON) benches/plot_loop.py $(SIM).loop/spec/loop/tt doc/lock_transient_tt.png

crossings:
	$(PYTHON) benches/crossings.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff
