# COBIA: 245 GHz common-base LNA on IHP SG13G2.
#   make setup   install the Python packages of requirements.txt
#   make         draw the core, run COBIA at the typical corner (sp, power, kick) and print
#                its table
#   make check   the tests, then `signoff run` on every configuration in signoff/,
#                then the pending list
#   make tables  npn13G2 fT / fmax / U tables at the four corners (doc/)
#   make bound   one CB stage at every corner and the four-stage bound (doc/stage_bound.md;
#                not in CI: it runs the stage bench four times, about 5 minutes)
#   make datasheet  doc/datasheet_*.png and the generated part of doc/datasheet.md from the
#                run folders of `signoff run`, the schematic run and `make sweep` (runs nothing)
#   make sweep   LB_total 1 to 5 pH, both ranges, every corner, extracted core (doc/lb_sweep.md;
#                not in CI: about 25 minutes on 8 cores)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := sp power kick

.PHONY: all setup typical check test signoff tables bound netlist

all: typical

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# signoff sim exits 1 when a row is not met (a miss, shown in the table and listed in
# signoff/pending); exit 2 or more, a run that failed, stops the target
typical: layout
	@for b in $(TT_BENCHES); do \
	  signoff sim signoff/cobia.toml $$b --corner tt; rc=$$?; \
	  if [ $$rc -gt 1 ]; then exit $$rc; fi; \
	  if [ $$rc -eq 1 ]; then echo "== $$b: rows missed at tt (signoff/pending lists them)"; fi; \
	done
	@for b in $(TT_BENCHES); do \
	  echo; echo "== $$b at tt (extracted core) =="; \
	  cat build/signoff/cobia.sim.$$b/spec/table.md; \
	done

test:
	$(PYTHON) -m cobia.netlist > /dev/null
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

check: test signoff
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

tables:
	$(PYTHON) -m cobia.tables collect --out doc/

bound:
	$(PYTHON) -m cobia.stage bound --out doc/

netlist:
	$(PYTHON) -m cobia.netlist

# build/layout/cobia_core.gds from layout/cobia_core.py (the kit's PCells are
# made once into build/layout/pcells/)
.PHONY: layout
layout:
	$(PYTHON) layout/cobia_core.py

# make crossed: once, outside CI, the sp, power and thermal benches at each
# crossed corner of signoff/crossed/cobia_crossed.toml (fast and hot at low
# supply, slow transistors with fast passives, fast transistors with slow
# passives, slow and cold at high supply, hot and high with typical and with
# fast transistors; thermal: each CB device's T_j and I_C against the npn13G2
# card); writes doc/crossed_corners.md.  One corner at
# a time, two simulations at once; each corner's output in its .log beside
# its run folder.  signoff sim exits 1 when a row is not met (a miss, listed on
# the page); exit 2 or a page that can't be made fails the target.
CROSSED := signoff/crossed/cobia_crossed.toml
CROSSED_RUNS := build/signoff/crossed
CROSSED_SIM := signoff sim $(CROSSED) sp power thermal -j 2 --corner
.PHONY: crossed
crossed:
	@rm -rf $(CROSSED_RUNS); mkdir -p $(CROSSED_RUNS); failed=0; \
	corners=$$($(PYTHON) -m cobia.crossed corners $(CROSSED)) || exit 1; \
	for c in $$corners; do \
	  echo "== $$c: $(CROSSED_SIM) $$c --out $(CROSSED_RUNS)/$$c"; \
	  $(CROSSED_SIM) $$c --out $(CROSSED_RUNS)/$$c > $(CROSSED_RUNS)/$$c.log 2>&1; rc=$$?; \
	  if [ $$rc -gt 1 ]; then failed=1; \
	    echo "signoff sim could not run at $$c (exit $$rc): $(CROSSED_RUNS)/$$c.log"; fi; \
	  grep '^row ' $(CROSSED_RUNS)/$$c.log; \
	done; \
	$(PYTHON) -m cobia.crossed doc $(CROSSED) $(CROSSED_RUNS) doc/crossed_corners.md \
	  --command "$(CROSSED_SIM) NAME --out $(CROSSED_RUNS)/NAME" \
	  && echo "wrote doc/crossed_corners.md" || failed=1; \
	exit $$failed

# make sweep: once, outside CI, every stage's base inductance LB_total set to
# one value L, 1.0 to 5.0 pH in 0.5 pH steps (lb_scale 1.0), both ranges, every
# corner of signoff/cobia.toml, on the extracted core: the sp and model benches
# for each L (one signoff sim call at a time, six simulations at once), then
# the kick bench where the least K is under 2; writes doc/lb_sweep.md, .csv and
# .png.  Each call's output in its .log under build/signoff/sweep/.  A call that
# can't run, or a log that can't be read, fails the target.
.PHONY: sweep
sweep: layout
	@failed=0; \
	$(PYTHON) -m cobia.sweep run || failed=1; \
	$(PYTHON) -m cobia.sweep doc || failed=1; \
	exit $$failed

# make datasheet: the datasheet's plots and its generated tables, from the run folders
# (build/signoff/cobia, build/signoff/cobia.schematic, doc/lb_sweep.csv); it simulates
# nothing, and fails, naming the run, when one is missing.
.PHONY: datasheet
datasheet:
	$(PYTHON) -m cobia.datasheet
