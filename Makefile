# COBIA: 245 GHz common-base LNA on IHP SG13G2.
#   make         run COBIA at the typical corner (sp, power, kick) and print its table
#   make check   the tests, then `signoff run` on every configuration in signoff/,
#                then the pending list
#   make tables  npn13G2 fT / fmax / U tables at the four corners (doc/)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := sp power kick

.PHONY: all typical check test signoff tables netlist

all: typical

typical:
	@set -e; for b in $(TT_BENCHES); do \
	  signoff sim signoff/cobia.toml $$b --corner tt; \
	done
	@for b in $(TT_BENCHES); do \
	  echo; echo "== $$b at tt (schematic) =="; \
	  cat build/signoff/cobia.sim.$$b/spec/table.md; \
	done

test:
	$(PYTHON) -m cobia.netlist > /dev/null
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

check: test signoff
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

tables:
	$(PYTHON) -m cobia.tables collect --out doc/

netlist:
	$(PYTHON) -m cobia.netlist
