KIT ?= sky130
BUILD := build/$(KIT)
TCLSH ?= tclsh
MAGIC ?= magic
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/ota_*.toml))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES := designs/$(KIT)/ota.sizes.tcl
TOOL := bin/zantrim $(wildcard lib/zantrim/*.tcl) $(wildcard templates/*.sp templates/checks/*.sp) kits/$(KIT).tcl

.PHONY: all tables sizes bench-size bench-tables midpoints views layout views-commit layout-commit controller points predict sizer-cases crossings test signoff clean

all: tables sizes views layout controller

# gm/ID tables of both kits; JOBS=n sets the runs at a time
TABLES_TOOL := bin/zantrim lib/zantrim/zantrim.tcl lib/zantrim/kit.tcl lib/zantrim/writer.tcl lib/zantrim/sim.tcl lib/zantrim/tables.tcl
JOBS_OPTION = $(if $(JOBS),--jobs $(JOBS))

tables: build/sky130/tables/index.csv build/sg13g2/tables/index.csv

build/%/tables/index.csv: kits/%.tcl $(TABLES_TOOL)
	$(TCLSH) bin/zantrim tables --kit $* $(JOBS_OPTION)

# CPU time, wall time and the largest process of all 30 corners from scratch
bench-tables:
	rm -rf build/sky130/tables build/sg13g2/tables
	mkdir -p build
	/usr/bin/time -v -o build/bench-tables.txt sh -c \
	    '$(TCLSH) bin/zantrim tables --kit sky130 $(JOBS_OPTION) && $(TCLSH) bin/zantrim tables --kit sg13g2 $(JOBS_OPTION)'
	@awk -F': ' '/User time/ {user = $$2} /System time/ {kernel = $$2} /Elapsed/ {wall = $$2} \
	    /Maximum resident/ {peak = $$2} END {printf "bench-tables: CPU %.1f s (user %.1f s, system %.1f s), wall %s, largest process %.0f MB\n", \
	    user + kernel, user, kernel, wall, peak / 1024}' build/bench-tables.txt

# lookup between stored VDS values against single-finger runs at tt_027; outside CI
midpoints:
	$(TCLSH) tests/midpoints.tcl --out build/midpoints

# the sizer's sizes and predictions; the committed sizes must equal them
SIZER := bin/zantrim $(wildcard lib/zantrim/*.tcl) kits/$(KIT).tcl signoff/ota_$(KIT).limits.toml \
    $(wildcard signoff/crossings/ota_$(KIT).toml) $(wildcard layout/$(KIT)/*.tcl)

sizes: $(BUILD)/ota.sizes.tcl

$(BUILD)/ota.sizes.tcl: $(BUILD)/tables/index.csv $(SIZER)
	$(TCLSH) bin/zantrim size --kit $(KIT)

# CPU time of zantrim size for each kit beside one ngspice run of the ac
# bench at tt, and their ratio for KIT; a benchmark, not a test
bench-size: tables sizes views
	mkdir -p build/bench-size
	@for kit in sky130 sg13g2; do \
	    /usr/bin/time -f '%U %S' -o build/bench-size/$$kit.time $(TCLSH) bin/zantrim size --kit $$kit \
	        --out build/bench-size/$$kit/ota.sizes.tcl --predicted build/bench-size/$$kit/predicted.csv \
	        > build/bench-size/$$kit.log 2>&1 || { echo "bench-size: zantrim size --kit $$kit failed"; tail -1 build/bench-size/$$kit.log; rm -f build/bench-size/$$kit.time; continue; }; \
	    awk -v kit=$$kit '{printf "bench-size: zantrim size --kit %s: CPU %.1f s (user %.1f s, system %.1f s)\n", kit, $$1 + $$2, $$1, $$2}' build/bench-size/$$kit.time; \
	done
	$(TCLSH) bin/zantrim predict --kit $(KIT) --runs build/bench-size/runs > build/bench-size/predict.log 2>&1
	cd build/bench-size/runs/ac_tt && /usr/bin/time -f '%U %S' -o ../../ac.time ngspice -b deck.sp > /dev/null 2>&1
	@awk '{printf "bench-size: one ngspice run of the ac bench at tt ($(KIT)): CPU %.1f s (user %.1f s, system %.1f s)\n", $$1 + $$2, $$1, $$2}' build/bench-size/ac.time
	@test -f build/bench-size/$(KIT).time || { echo "bench-size: no ratio, zantrim size --kit $(KIT) failed"; exit 1; }
	@awk 'FNR == 1 {cpu[++file] = $$1 + $$2} END {printf "bench-size: zantrim size --kit $(KIT) takes %.0f times the CPU of one ac run\n", cpu[1] / cpu[2]}' \
	    build/bench-size/$(KIT).time build/bench-size/ac.time

views: $(BUILD)/ota.spice

$(BUILD)/ota.spice: $(SIZES) $(TOOL)
	$(TCLSH) bin/zantrim write --kit $(KIT)

layout: $(BUILD)/ota.gds

$(BUILD)/ota.gds: $(SIZES) $(wildcard layout/$(KIT)/*.tcl) lib/zantrim/topology.tcl lib/zantrim/sizes.tcl lib/zantrim/kit.tcl
	mkdir -p $(BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$(KIT)/ota.tcl

# SAR controller as the shared object that d_cosim loads in the trim bench
CONTROLLER_RTL ?= rtl/ota_trim_sar.v
CONTROLLER_DIR := build/controller
CONTROLLER := $(CONTROLLER_DIR)/$(basename $(notdir $(CONTROLLER_RTL))).so
CONTROLLER_PORTS := clk[0:0] rst_n[0:0] start[0:0] comp[0:0] trim[4:0] cal[0:0] done[0:0]

controller: $(CONTROLLER)

# vlnggen exits with 0 even when Verilator or g++ fails, so the folder is
# emptied first and a missing object is the failure. The trim bench wires
# d_cosim by position (inputs, then outputs, in Verilator's order), so a
# port list other than CONTROLLER_PORTS fails the build too.
$(CONTROLLER): $(CONTROLLER_RTL)
	rm -rf $(CONTROLLER_DIR)
	mkdir -p $(CONTROLLER_DIR)
	cd $(CONTROLLER_DIR) && ngspice vlnggen $(abspath $<) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -20 $(CONTROLLER_DIR)/vlnggen.log; echo "controller: vlnggen wrote no $@"; exit 1; }
	@ports="$$(cat $(basename $@)_obj_dir/inputs.h $(basename $@)_obj_dir/outputs.h $(basename $@)_obj_dir/inouts.h \
	    | sed -n 's/^VL_DATA([0-9]*,\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\))$$/\1[\2:\3]/p' | tr '\n' ' ')"; \
	if [ "$$ports" != "$(CONTROLLER_PORTS) " ]; then \
	    echo "controller: ports $${ports% }, the trim bench wires $(CONTROLLER_PORTS)"; rm -f $@; exit 1; \
	fi

# copy the views just built over the committed ones
views-commit: views
	$(TCLSH) bin/zantrim write --kit $(KIT) --out designs/$(KIT)

# copy the row and pin table of the layout just drawn over the committed one
layout-commit: layout
	cp $(BUILD)/ota.floorplan.md designs/$(KIT)/ota.floorplan.md

# single-device operating points behind the first sizes
points:
	mkdir -p $(BUILD)/points
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option wnflag=1\n' > $(BUILD)/points/header.sp
	cp designs/$(KIT)/sizing/points.sp $(BUILD)/points/
	cd $(BUILD)/points && ngspice -b points.sp > points.log 2>&1
	grep -E '^ *(device|id|vgs|vds|vdsat|gm|gds|cgg) ' $(BUILD)/points/points.log

# the sizer's gain, UGF and noise against ngspice on the schematic
predict:
	$(TCLSH) bin/zantrim predict --kit $(KIT)

# Each limits copy tests/cases/ota_KIT_NAME.limits.toml sized into
# build/KIT/cases/NAME with its views, and the sizer's gain, UGF and noise
# held against ngspice on that schematic. Outside CI. A failed sizing or
# a miss fails the case, and `make -k sizer-cases` goes on past it.
SIZER_CASES := $(patsubst tests/cases/ota_$(KIT)_%.limits.toml,%,$(wildcard tests/cases/ota_$(KIT)_*.limits.toml))

sizer-cases: $(addprefix sizer-case-,$(SIZER_CASES))

sizer-case-%:
	rm -rf $(BUILD)/cases/$*
	mkdir -p $(BUILD)/cases/$*
	$(TCLSH) bin/zantrim size --kit $(KIT) --limits tests/cases/ota_$(KIT)_$*.limits.toml \
	    --out $(BUILD)/cases/$*/ota.sizes.tcl --predicted $(BUILD)/cases/$*/predicted.csv \
	    > $(BUILD)/cases/$*/size.log 2>&1 || { tail -1 $(BUILD)/cases/$*/size.log; exit 1; }
	@grep -E '^(noise split|common mode|drawn)' $(BUILD)/cases/$*/size.log
	$(TCLSH) bin/zantrim write --kit $(KIT) --sizes $(BUILD)/cases/$*/ota.sizes.tcl --out $(BUILD)/cases/$*
	$(TCLSH) bin/zantrim predict --kit $(KIT) --views $(BUILD)/cases/$* --sizes $(BUILD)/cases/$*/ota.sizes.tcl \
	    --predicted $(BUILD)/cases/$*/predicted.csv --runs $(BUILD)/cases/$*/runs > $(BUILD)/cases/$*/predict.log 2>&1; \
	    status=$$?; cat $(BUILD)/cases/$*/predict.log; \
	    if [ $$status -ne 0 ]; then exit 1; fi; \
	    grep -qx 'no misses' $(BUILD)/cases/$*/predict.log || { echo "sizer-case-$*: the predictions miss ngspice"; exit 1; }

# every bench at the crossings, on the extracted netlist; outside CI.
# Each bench has its own run folder, so `make -j7 crossings` runs them side by side.
CROSSINGS := ss_cold_low ff_hot_low ff_cold_slow_rc ss_hot_fast_rc
BENCHES := op ac stb noise start swing tia
crossings: $(addprefix crossings-,$(BENCHES))

crossings-%: all
	mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/ota_$(KIT).toml $* --corner $$corner \
	        > $(BUILD)/crossings/$*.$$corner.txt 2>&1 || status=1; \
	    grep -E '^row ' $(BUILD)/crossings/$*.$$corner.txt; \
	done; exit $$status

test: all
	$(TCLSH) tests/all.tcl
	$(MAKE) signoff

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
