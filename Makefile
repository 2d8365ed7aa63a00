# Hyad: build targets. `make` draws the core and characterises the filter at typical (every bench
# at tt) and prints the table; `make test` draws the core, runs the measurement tests, prints the open
# items and runs the whole sign-off of both configurations.
CONFIG  := signoff/hyad.toml
CORE    := signoff/hyad_vdta.toml
BENCHES := resp tune load thd noise spread power sel step startup psr mid_noise pdr_rin
# each block's shortest bench, for the crossings (review R10): mid-rail, conveyor, filter, DACs
CROSS   := mid_noise pdr_rin resp power tune
PYTHON  ?= python3
GDS     := build/gds/hyad_vdta.gds

.PHONY: all typical test pytest signoff pending sizing layout layout-png crossings crossings-doc misuse datasheet clean

all: typical

# The VDTA core's layout (gdstk, with the kit's PCells through KLayout); never committed.
layout: $(GDS)

$(GDS): layout/hyad_vdta.py cells/hyad_vdta.spice
	$(PYTHON) layout/hyad_vdta.py $(GDS)

# The datasheet's picture of the layout (committed).
layout-png: $(GDS)
	$(PYTHON) layout/plot.py $(GDS) docs/hyad_vdta_layout.png

# Crossings (outside CI, about 30 minutes): the shortest bench of each block at the corners of
# benches/crossings.toml; docs/crossings.md is generated from the runs.
crossings: $(GDS)
	$(PYTHON) benches/crossings/run.py $(CROSS)
	$(PYTHON) benches/crossings/table.py

# Misuse runs (outside CI, review R8): each misuse deck of benches/misuse.toml at tt, ss and ff;
# docs/misuse.md is generated from the runs.
misuse: $(GDS)
	$(PYTHON) benches/misuse/run.py
	$(PYTHON) benches/misuse/table.py

# Typical characterisation: every bench at tt (spread over the row's 30 fixed seeds), in one run
# of signoff sim; its table is printed and kept in build/signoff/typical/spec/table.md.
# signoff sim exits non-zero when a row is missed at tt; the table is still the characterisation,
# so it is printed with that status said plainly. No table (a crash, a bench that could not run)
# fails the target. The gate is `make test`.
typical: $(GDS)
	@rm -f build/signoff/typical/spec/table.md
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/typical || status=$$?; \
	  test -s build/signoff/typical/spec/table.md || { echo "typical: signoff sim made no table (exit $$status)"; exit 1; }; \
	  echo; echo "== typical characterisation (tt; the core extracted, the other blocks schematic) =="; cat build/signoff/typical/spec/table.md; \
	  if [ $$status -ne 0 ]; then echo; echo "typical: signoff sim exited $$status: rows missed at tt are listed above as missed (signoff/pending says why)"; fi

test: pytest pending signoff

pytest: $(GDS)
	$(PYTHON) -m pytest -q tests

# Both configurations run, even when the first fails; either failing fails the target.
signoff: $(GDS)
	@status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE) || status=1; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The datasheet's curves and its table of electrical characteristics (outside CI, about 15
# minutes): one whole signoff run of the filter, then datasheet/plots.py on its spec folder (into
# docs/plots/) and datasheet/table.py on its values.csv (into docs/datasheet.md, between its
# markers). Each plot and the table name the run.
datasheet: $(GDS)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff run $(CONFIG)
	@run="signoff run of $$(git describe --always --dirty), $$(date -u +%F)"; \
	  $(PYTHON) datasheet/plots.py build/signoff/hyad/spec docs/plots --run "$$run" && \
	  $(PYTHON) datasheet/table.py build/signoff/hyad/spec/values.csv $(CONFIG) --run "$$run" --doc docs/datasheet.md

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
