# Hyad: build targets. `make` draws the macro and characterises the filter at typical (every bench
# at tt) and prints the table; `make test` draws the macro, runs the measurement tests, prints the open
# items and runs the whole sign-off of both configurations.
CONFIG  := signoff/hyad.toml
CORE    := signoff/hyad_vdta.toml
BENCHES := resp tune load thd noise spread power sel step startup psr mid_noise pdr_rin dac pdr_gnd pins pins_pull model \
           ch_resp ch_noise ch_sel ch_startup
# each block's shortest bench, for the crossings (review R10): mid-rail, conveyor, filter, DACs
CROSS   := mid_noise pdr_rin resp power tune
PYTHON  ?= python3
# The drawn macro: each block's GDS from its own script, then the top, which places them (its LEF
# abstract comes with it), and the channel hyad4, a second top of the same blocks. Never committed.
BLOCKS  := hyad_vdta hyad_dac hyad_dac2 hyad_pdr hyad_mid hyad_pins
GDS     := build/gds/hyad.gds
GDS4    := build/gds/hyad4.gds

.PHONY: all typical test pytest signoff pending sizing layout layout-png crossings crossings-doc misuse model-thd model-sweep datasheet thd-attempts clean

all: typical

# The macro's and the channel's layouts (gdstk, with the kit's PCells through KLayout).
layout: $(GDS) $(GDS4)

build/gds/hyad_vdta.gds: layout/hyad_vdta.py layout/hyadlay.py cells/hyad_vdta.spice
	$(PYTHON) layout/hyad_vdta.py $@

# one script draws both DACs: nu = 1 (hyad_dac) and nu = 2 (hyad_dac2)
build/gds/hyad_dac.gds: layout/hyad_dac.py layout/hyadlay.py cells/hyad_dac.spice
	$(PYTHON) layout/hyad_dac.py 1 $@

build/gds/hyad_dac2.gds: layout/hyad_dac.py layout/hyadlay.py cells/hyad_dac.spice cells/hyad_dac2.spice
	$(PYTHON) layout/hyad_dac.py 2 $@

build/gds/hyad_pdr.gds: layout/hyad_pdr.py layout/hyadlay.py cells/hyad_pdr.spice
	$(PYTHON) layout/hyad_pdr.py $@

build/gds/hyad_mid.gds: layout/hyad_mid.py layout/hyadlay.py cells/hyad_mid.spice
	$(PYTHON) layout/hyad_mid.py $@

build/gds/hyad_pins.gds: layout/hyad_pins.py layout/hyadlay.py cells/hyad_pins.spice
	$(PYTHON) layout/hyad_pins.py $@

$(GDS): layout/hyad.py layout/hyadlay.py cells/hyad.spice $(BLOCKS:%=build/gds/%.gds)
	$(PYTHON) layout/hyad.py $@

# the channel: hyad's floor plan and tables (layout/hyad.py) with a second core and its capacitors
$(GDS4): layout/hyad4.py layout/hyad.py layout/hyadlay.py cells/hyad4.spice $(BLOCKS:%=build/gds/%.gds)
	$(PYTHON) layout/hyad4.py $@

# The datasheet's pictures of the layout (committed): the macro, the channel and the core.
layout-png: $(GDS) $(GDS4)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) layout/plot.py $(GDS) docs/hyad_layout.png 800
	$(PYTHON) layout/plot.py $(GDS4) docs/hyad4_layout.png 900
	$(PYTHON) layout/plot.py build/gds/hyad_vdta.gds docs/hyad_vdta_layout.png

# Crossings (outside CI, about 60 minutes on the whole macro): the shortest bench of each block at the corners of
# benches/crossings.toml; docs/crossings.md is generated from the runs.
crossings: $(GDS) $(GDS4)
	$(PYTHON) benches/crossings/run.py $(CROSS)
	$(PYTHON) benches/crossings/table.py

# Misuse runs (outside CI, review R8): each misuse deck of benches/misuse.toml at tt, ss and ff;
# docs/misuse.md is generated from the runs.
misuse: $(GDS) $(GDS4)
	$(PYTHON) benches/misuse/run.py
	$(PYTHON) benches/misuse/table.py

# The model's long records (outside CI), written into docs/model.md. model-thd: the model bench at
# tt, ss and ff, then BP THD against amplitude from each stage's gm(Iout), the bench's figures and
# the channel's. model-sweep: the model
# bench at every crossing corner of benches/crossings.toml with every code and QT fitted
# (HYAD_MODEL_SWEEP=1), two corners at once; a corner whose run fails is listed as failed.
# signoff sim exits 1 when the model row is missed, so a run counts by the file that it leaves.
MODEL_OUT   := build/model
MODEL_CROSS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | grep -v crossings)
MODEL_DATE  := $(shell date -u +%Y-%m-%d)

model-thd: $(GDS) $(GDS4)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p $(MODEL_OUT)
	@for c in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$c --out $(MODEL_OUT)/thd-$$c > $(MODEL_OUT)/thd-$$c.log 2>&1; \
	  test -s $(MODEL_OUT)/thd-$$c/spec/model/$$c/params.json || { echo "model-thd: no parameters at $$c (see $(MODEL_OUT)/thd-$$c.log)"; exit 1; }; \
	done
	$(PYTHON) -m model.report thd --png docs/model_thd.png \
	  --run "signoff sim $(CONFIG) model --corner tt|ss|ff, $(MODEL_DATE), commit $$(git rev-parse --short HEAD)" \
	  $(MODEL_OUT)/thd-tt/spec/model/tt/params.json $(MODEL_OUT)/thd-ss/spec/model/ss/params.json \
	  $(MODEL_OUT)/thd-ff/spec/model/ff/params.json
	$(PYTHON) -m model.report bench --section model-bench \
	  --run "signoff sim $(CONFIG) model --corner tt|ss|ff, $(MODEL_DATE), commit $$(git rev-parse --short HEAD)" \
	  $(MODEL_OUT)/thd-tt/spec/model/tt/command.log $(MODEL_OUT)/thd-ss/spec/model/ss/command.log \
	  $(MODEL_OUT)/thd-ff/spec/model/ff/command.log
	$(PYTHON) -m model.report channel \
	  --run "signoff sim $(CONFIG) model --corner tt|ss|ff, $(MODEL_DATE), commit $$(git rev-parse --short HEAD)" \
	  $(MODEL_OUT)/thd-tt/spec/model/tt/command.log $(MODEL_OUT)/thd-ss/spec/model/ss/command.log \
	  $(MODEL_OUT)/thd-ff/spec/model/ff/command.log

model-sweep: $(GDS) $(GDS4)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p $(MODEL_OUT)
	@echo $(MODEL_CROSS) | tr ' ' '\n' | xargs -P 2 -I{} sh -c \
	  'HYAD_MODEL_SWEEP=1 signoff sim benches/crossings.toml model --corner {} --out $(MODEL_OUT)/sweep-{} -j 1 > $(MODEL_OUT)/sweep-{}.log 2>&1; true'
	@ok=""; logs=""; bad=""; for c in $(MODEL_CROSS); do \
	  f=$(MODEL_OUT)/sweep-$$c/spec/model/$$c/sweep.json; \
	  if test -s $$f; then ok="$$ok $$f"; logs="$$logs $${f%sweep.json}command.log"; \
	  else bad="$$bad,$$c"; echo "model-sweep: no sweep at $$c (see $(MODEL_OUT)/sweep-$$c.log)"; fi; \
	done; \
	run="HYAD_MODEL_SWEEP=1 signoff sim benches/crossings.toml model --corner NAME, $(MODEL_DATE), commit $$(git rev-parse --short HEAD)"; \
	$(PYTHON) -m model.report sweep --png docs/model_sweep.png --failed "$${bad#,}" --run "$$run" $$ok && \
	$(PYTHON) -m model.report bench --section model-bench-cross --run "$$run" $$logs; \
	test -z "$$bad"

# Typical characterisation: every bench at tt (spread over the row's 30 fixed seeds), in one run
# of signoff sim; its table is printed and kept in build/signoff/typical/spec/table.md.
# signoff sim exits non-zero when a row is missed at tt; the table is still the characterisation,
# so it is printed with that status said plainly. No table (a crash, a bench that could not run)
# fails the target. The gate is `make test`.
typical: $(GDS) $(GDS4)
	@rm -f build/signoff/typical/spec/table.md
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/typical || status=$$?; \
	  test -s build/signoff/typical/spec/table.md || { echo "typical: signoff sim made no table (exit $$status)"; exit 1; }; \
	  echo; echo "== typical characterisation (tt; the whole macro extracted) =="; cat build/signoff/typical/spec/table.md; \
	  if [ $$status -ne 0 ]; then echo; echo "typical: signoff sim exited $$status: rows missed at tt are listed above as missed (signoff/pending says why)"; fi

test: pytest pending signoff

pytest: $(GDS) $(GDS4)
	$(PYTHON) -m pytest -q tests

# Both configurations run, even when the first fails; either failing fails the target. The drawn
# cells' configuration (minutes) runs beside the filter's (the longest part), its report printed
# after it, so that it fills the cores that the filter's last long runs leave idle.
signoff: $(GDS) $(GDS4)
	@mkdir -p build; status=0; \
	  signoff run $(CORE) > build/signoff-core.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG) || status=1; \
	  wait $$core || status=1; cat build/signoff-core.log; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The datasheet's curves and its table of electrical characteristics (outside CI, about 40
# minutes): one whole signoff run of the filter, then datasheet/plots.py on its spec folder (into
# docs/plots/) and datasheet/characteristics.py on its values.csv (into docs/datasheet.md, between its
# markers). Each plot and the table name the run.
datasheet: $(GDS) $(GDS4)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff run $(CONFIG)
	@run="signoff run of $$(git describe --always --dirty), $$(date -u +%F)"; \
	  $(PYTHON) datasheet/plots.py build/signoff/hyad/spec docs/plots --run "$$run" && \
	  $(PYTHON) datasheet/characteristics.py build/signoff/hyad/spec/values.csv $(CONFIG) --run "$$run" --doc docs/datasheet.md

# THD attempts toward the stretch row thd_1pct (Hyad architecture, section 7.4; review T5); outside
# CI, 45 minutes an attempt at THD_J=1. Each core netlist in benches/thd_attempts/ (NAME.spice)
# runs on a scratch copy under build/thd-attempts/NAME with C1m and C2 recentred for its gm and
# resp's C1 to match (benches/thd_attempts/run.sh): thd, resp and power at tt, ss and ff, each at
# its own supply, then tune and noise there at 0 and 70 C, all on the schematic. NAME base runs
# the product's own core the same way, so that figures compare like with like. A figure missing
# from any run fails the target, after the other attempts have run. Not product changes: the
# results are recorded in the design notes ("THD attempts", notes 76 to 81).
THD_ATT  ?= base doublet degenerated agdoublet
THD_CORN ?= tt ss ff
THD_J    ?= 2
# NAME:C1m side:C2 side (um):C1 (F). Each variant's C1m and C2 bring its f0 at mid code, tt, to
# the product's 48.5 kHz within 0.2% (two scratch AC runs a variant, fitted 1/f0 against C1m);
# C1 = 2 pF + C1m + 0.1 pF of wiring, as the product's 5.76 pF.
THD_CAPS := base:49.4:87.6:5.76e-12 doublet:32.5:70.2:3.684e-12 \
            degenerated:29.6:67.6:3.414e-12 agdoublet:34.1:71.6:3.844e-12
thd-attempts:
	@st=0; for a in $(THD_ATT); do \
	  caps=$$(echo $(THD_CAPS) | tr ' ' '\n' | grep "^$$a:") || { echo "thd-attempts: no capacitors for $$a"; exit 1; }; \
	  sh benches/thd_attempts/run.sh $$a $$(echo $$caps | cut -d: -f2-4 | tr ':' ' ') $(THD_J) $(THD_CORN) || st=1; \
	done; \
	[ $$st = 0 ] || { echo "thd-attempts: some runs are incomplete (above)"; exit 1; }

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
