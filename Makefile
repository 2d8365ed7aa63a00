# Hyad: build targets. `make` characterises the filter at typical (every bench at tt) and prints
# the table; `make test` runs the measurement tests, the whole sign-off and prints the open items.
CONFIG  := signoff/hyad.toml
BENCHES := resp tune load thd noise spread power sel step startup mid_noise pdr_rin
PYTHON  ?= python3

.PHONY: all typical test pytest signoff pending sizing clean

all: typical

# Typical characterisation: every bench at tt (spread over the row's 30 fixed seeds), in one run
# of signoff sim; its table is printed and kept in build/signoff/typical/spec/table.md.
# signoff sim exits non-zero when a row is missed at tt; the table is still the characterisation,
# so it is printed with that status said plainly. No table (a crash, a bench that could not run)
# fails the target. The gate is `make test`.
typical:
	@rm -f build/signoff/typical/spec/table.md
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/typical || status=$$?; \
	  test -s build/signoff/typical/spec/table.md || { echo "typical: signoff sim made no table (exit $$status)"; exit 1; }; \
	  echo; echo "== typical characterisation (schematic, tt) =="; cat build/signoff/typical/spec/table.md; \
	  if [ $$status -ne 0 ]; then echo; echo "typical: signoff sim exited $$status: rows missed at tt are listed above as missed (signoff/pending says why)"; fi

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
