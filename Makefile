SHELL := /bin/bash
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif
export PDK := ihp-sg13g2
KIT       := $(PDK_ROOT)/ihp-sg13g2
MAGICRC   := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT   := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
PYTHON    ?= python3
JOBS      ?= $(shell nproc)

# Library cells, each with .mag, .spice and .v
CELLS := itrim_latch itrim_dff itrim_bias itrim_term
# Every drawn layout in drawing order, subcells included (itrim_dff places itrim_latch_m and
# itrim_latch_s)
DRAWN := itrim_latch itrim_latch_m itrim_latch_s itrim_dff itrim_bias itrim_term

GDS   := $(CELLS:%=build/gds/%.gds)
# Cells can place other cells, so every view depends on every drawn layout.
MAGS  := $(foreach c,$(DRAWN),cells/$(c)/$(c).mag)
EXT   := $(CELLS:%=build/ext/%.spice)
LEF   := $(CELLS:%=build/lef/%.lef) build/lef/itrim_site.lef
DEVICES_STAMP := build/devices/.stamp
# Datasheet plots, drawn from bench runs
PLOTS := build/datasheet/itrim_dff_meta.png

.PHONY: all devices views gds ext lef extracted study demo mag datasheet-rows build-libs char specify sta plots test pytest template signoff pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views extracted study demo build-libs sta $(PLOTS)
	@for d in $(DATASHEETS); do echo "== $$d"; cat $$d; echo; done
	@echo "Views are in build/. Not built yet (signoff/pending lists them):"
	@grep -E '^unbuilt:' signoff/pending | sed 's/^/  /'

# Kit PCells wrapped as read-only Magic cells
devices: $(DEVICES_STAMP)
$(DEVICES_STAMP): devices/make_devices.py devices/import.tcl
	rm -rf build/devices && mkdir -p build/devices
	$(KLAYOUT) -r devices/make_devices.py -rd out=build/devices
	$(MAGIC) devices/import.tcl </dev/null
	touch $@

views: gds ext lef
gds: $(GDS)
# Extracted netlists for the benches, with signoff's npn13G2 emitter mends
extracted: devices
	signoff extract signoff/itrim.toml $(CELLS)
# Reset level study for itrim_dffr
study:
	tclsh benches/reset_share.tcl tt
	tclsh benches/reset_share.tcl ss
ext: $(EXT)
lef: $(LEF)

build/gds/%.gds: $(MAGS) magic/gds.tcl magic/common.tcl $(DEVICES_STAMP)
	@mkdir -p build
	CELL=$* $(MAGIC) magic/gds.tcl </dev/null >build/$*.gds.log 2>&1 || { tail -20 build/$*.gds.log; exit 1; }
	@test -s $@

build/ext/%.spice: $(MAGS) magic/ext.tcl magic/common.tcl $(DEVICES_STAMP)
	CELL=$* $(MAGIC) magic/ext.tcl </dev/null >build/$*.ext.log 2>&1 || { tail -20 build/$*.ext.log; exit 1; }
	@test -s $@

build/lef/%.lef: $(MAGS) magic/lef.tcl magic/common.tcl $(DEVICES_STAMP)
	CELL=$* $(MAGIC) magic/lef.tcl </dev/null >build/$*.lef.log 2>&1 || { tail -20 build/$*.lef.log; exit 1; }
	@test -s $@

build/lef/itrim_site.lef: magic/site.tcl magic/template.tcl
	tclsh magic/site.tcl $@

# Routed demonstrator slice
DEMO := build/demo
# Largest P - N length difference of a pair, in um
PAIR_BOUND_UM := 20
OPENROAD := openroad -exit -no_init
# $(call timed,STEP,COMMAND) appends the wall time of a successful COMMAND to times.txt
timed = s=$$(date +%s%N); $(2) && \
	  awk -v s=$$s -v e=$$(date +%s%N) 'BEGIN { printf "$(1) %.2f s\n", (e - s) / 1e9 }' >> $(DEMO)/times.txt
demo: $(DEMO)/pairs.md
$(DEMO)/1_place.odb: demo/place.tcl demo/itrim_demo.v lef/itrim_site.lef $(CELLS:%=lef/%.lef)
	@mkdir -p $(DEMO)
	@rm -f $(DEMO)/times.txt
	set -o pipefail; $(call timed,place,OUT=$(DEMO) $(OPENROAD) demo/place.tcl 2>&1 | tee $(DEMO)/place.log | grep -E 'Error|placed')
	@grep -q 'itrim_demo placed' $(DEMO)/place.log
$(DEMO)/2_route.odb: $(DEMO)/1_place.odb demo/route.tcl
	set -o pipefail; $(call timed,route,OUT=$(DEMO) JOBS=$(JOBS) $(OPENROAD) demo/route.tcl 2>&1 | tee $(DEMO)/route.log | grep -E 'Error|routed|Total wire length =')
	@grep -q 'itrim_demo routed' $(DEMO)/route.log
$(DEMO)/itrim_demo.gds: $(DEMO)/2_route.odb demo/gds.tcl $(MAGS) $(DEVICES_STAMP)
	$(call timed,gds,{ OUT=$(DEMO) $(MAGIC) demo/gds.tcl </dev/null >$(DEMO)/gds.log 2>&1 || { tail -20 $(DEMO)/gds.log; exit 1; }; })
	@test -s $@
$(DEMO)/pairs.md: $(DEMO)/itrim_demo.gds itrim/pairs.py
	$(PYTHON) -m itrim.pairs $(DEMO)/2_route.def --bound $(PAIR_BOUND_UM) --table $@

# Rewrites the committed .mag files from their draw scripts and is not part of `make`.
mag: $(DEVICES_STAMP)
	for c in $(DRAWN); do \
	  CELL=$$c $(MAGIC) cells/$$c/draw.tcl </dev/null >build/$$c.draw.log 2>&1 \
	    || { tail -20 build/$$c.draw.log; exit 1; }; \
	done

# DATASHEET ROWS
# signoff/datasheet.toml is committed. The copy in build/ is what signoff's rebuilt check
# compares it with.
DATASHEETS := $(CELLS:%=doc/datasheet/%.md)
datasheet-rows:
	tclsh char/datasheet_rows.tcl signoff/datasheet.toml $(DATASHEETS)
build/datasheet/datasheet.toml: char/datasheet_rows.tcl $(DATASHEETS) signoff/itrim.toml signoff/itrim.limits.toml
	tclsh char/datasheet_rows.tcl $@ $(DATASHEETS)

# DATASHEET PLOTS
# The DFF's clock-to-Q against the data offset, from the meta bench at tt and ss. `make`
# draws it into build/datasheet/, and `make plots` copies it into doc/datasheet/.
META_RUNS := build/signoff/itrim.sim.meta/spec/meta
build/datasheet/itrim_dff_meta.png: benches/meta.tcl benches/lib.tcl char/search.tcl char/grid.tcl itrim/meta.py itrim/meta_plot.py $(MAGS) | extracted
	signoff sim signoff/itrim.toml meta
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p build/datasheet
	$(PYTHON) -m itrim.meta_plot --corner tt $(META_RUNS)/tt/fits.json --corner ss $(META_RUNS)/ss/fits.json --out $@
plots: $(PLOTS)
	cp $(PLOTS) doc/datasheet/

# CHARACTERISATION
# lib/*.lib and the specify blocks of the cells' Verilog are committed. `make char` rewrites
# them; `make test` characterises afresh into build/lib/, and signoff's rebuilt check
# compares the two.
CHAR_CELLS := itrim_latch itrim_dff
# Cells without arcs, with pin capacitances from their extracted netlists
PASSIVE := itrim_term
LIB_TT := itrim_typ_3p30V_25C
LIB_SS := itrim_slow_2p97V_125C
LIBS := $(LIB_TT) $(LIB_SS)
CHAR_SRC := char/char.tcl char/grid.tcl benches/lib.tcl itrim/char.py itrim/liberty.py itrim/speed.py
build-libs: $(LIBS:%=build/lib/%.lib)
# One characteriser run a cell and corner (% is CORNER/CELL), timed for the CI budget. The
# extracted netlists are rewritten by every `make extracted`, so the layouts stand in for them.
build/lib/%.json: $(CHAR_SRC) $(MAGS) | extracted
	@mkdir -p build/lib
	set -o pipefail; TIMEFORMAT="char $*: %U s user, %R s wall"; \
	  { time tclsh char/char.tcl -corner $(*D) -out build/lib/$(*D) -netlists build/extracted \
	    -jobs $(JOBS) $(*F) ; } 2>&1 | tee build/lib/char-$(*D)-$(*F).log
	@test -s $@
build/lib/$(LIB_TT).lib: $(CHAR_CELLS:%=build/lib/tt/%.json)
build/lib/$(LIB_SS).lib: $(CHAR_CELLS:%=build/lib/ss/%.json)
build/lib/%.lib: $(CHAR_SRC) $(CHAR_CELLS:%=lef/%.lef) $(PASSIVE:%=lef/%.lef)
	$(PYTHON) -m itrim.liberty --lef-dir lef --name $* --out $@ \
	  $(foreach c,$(PASSIVE),--passive $(c)=build/extracted/$(c).spice) $(filter %.json,$^)
char: build-libs
	mkdir -p lib
	cp $(LIBS:%=build/lib/%.lib) lib/
	$(MAKE) specify

# Verilog specify blocks from the committed typical Liberty, at the grid point itrim/specify.py names
build/verilog/.stamp: lib/$(LIB_TT).lib itrim/specify.py $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).v)
	$(PYTHON) -m itrim.specify --lib lib/$(LIB_TT).lib --out-dir build/verilog --source-dir cells $(CHAR_CELLS)
	touch $@
specify: build/verilog/.stamp
	for c in $(CHAR_CELLS); do cp build/verilog/$$c.v cells/$$c/$$c.v; done

# OpenSTA on the routed slice, at each corner's Liberty
sta: build/sta/report_tt.txt build/sta/report_ss.txt
build/sta/report_tt.txt: lib/$(LIB_TT).lib
build/sta/report_ss.txt: lib/$(LIB_SS).lib
build/sta/report_%.txt: demo/sta.tcl $(DEMO)/2_route.odb lef/itrim_site.lef $(CELLS:%=lef/%.lef)
	@mkdir -p build/sta
	LIB=$(filter lib/%.lib,$^) OUT=build/sta $(OPENROAD) demo/sta.tcl >build/sta/$*.log 2>&1 \
	  || { grep -E '^(sta|Error):' build/sta/$*.log; exit 1; }
	@grep '^sta: ' build/sta/$*.log
	@grep -q '^sta: worst path' build/sta/$*.log
	cp build/sta/$*.log $@

test: pytest template sta signoff pending

# The speed bench tests simulate the extracted netlists.
pytest: devices extracted build-libs
	$(PYTHON) -m pytest -q tests

# Template numbers of magic/template.tcl on every drawn layout
template:
	$(PYTHON) -m itrim.template $(MAGS)

signoff: devices views demo build/datasheet/datasheet.toml build-libs build/verilog/.stamp
	signoff run signoff/itrim.toml -j $(JOBS)

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

clean:
	rm -rf build
