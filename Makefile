SHELL = /bin/bash
PDK ?= sky130A
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)),)
$(error PDK_ROOT must name the folder that holds $(PDK))
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# Reference instances as cell:primitive, with their sources in primitives/PRIMITIVE/
REFERENCES = diffpair:diffpair diffpair_w1:diffpair mirror:mirror cascode:cascode crosspair_n:crosspair crosspair_p:crosspair \
	switch:switch rowdrive:switch dummy:dummy decap:decap mimarray:mimarray
CELLS = $(foreach pair,$(REFERENCES),$(firstword $(subst :, ,$(pair))))
# Sweep sets that build, as cell:primitive, with their sources in tests/cases/sweep/. Their views go to build/sweep/,
# since [[rebuilt]] fails on any view in build/lef/ or build/pins/ that has no committed copy.
SWEEP = sweep_diffpair_n_abba:diffpair sweep_diffpair_n_abab_fine:diffpair sweep_diffpair_p_cc:diffpair \
	sweep_mirror_n_abba:mirror sweep_mirror_n_cc_unequal:mirror sweep_mirror_p_cc:mirror sweep_mirror_p_abab:mirror \
	sweep_cascode_n_abab:cascode sweep_cascode_p_abba:cascode sweep_crosspair_n_cc:crosspair sweep_crosspair_p_abab:crosspair \
	sweep_decap_n:decap sweep_decap_p:decap sweep_dummy_n:dummy sweep_dummy_p:dummy sweep_switch_broken:switch \
	sweep_mimarray:mimarray
SWEEP_CELLS = $(foreach pair,$(SWEEP),$(firstword $(subst :, ,$(pair))))
# Blocks as folder/cell under blocks/, each with its generator script and schematic
BLOCKS = column16/strongarm column16/cap_array column16/cim_row column16/cim_row_mirror column16/en_driver
BLOCK_CELLS = $(notdir $(BLOCKS))
block_of = $(filter %/$(1),$(BLOCKS))
primitive_of = $(lastword $(subst :, ,$(filter $(1):%,$(REFERENCES) $(SWEEP))))
LIBRARY = $(wildcard lib/stenmag/*.tcl) tech/sky130/rules.tcl tech/sky130/kit.tcl $(wildcard tech/sky130/leaf/*.mag) \
	scripts/build_primitive.tcl scripts/build_block.tcl
VIEWS = $(foreach cell,$(CELLS) $(BLOCK_CELLS) $(SWEEP_CELLS),build/views/$(cell))
LAYOUTS = $(foreach cell,$(CELLS) $(BLOCK_CELLS),build/mag/$(cell).mag) $(foreach cell,$(SWEEP_CELLS),build/sweep/mag/$(cell).mag)

.PHONY: all views primitives unit check signoff density comparator-stats test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

views:
	@TIMEFORMAT='step views: %0R s'; time $(MAKE) --no-print-directory -s $(VIEWS)

# The primitives alone, without the blocks built from them
primitives:
	@$(MAKE) --no-print-directory -s $(foreach cell,$(CELLS),build/views/$(cell))

# One Magic run writes every view of a primitive: mag, GDS, LEF, extracted SPICE and pin list.
build/views/%: primitives/$$(call primitive_of,$$*)/$$*.spice primitives/$$(call primitive_of,$$*)/$$*.params.tcl $(LIBRARY)
	@mkdir -p build/views build/log
	@STENMAG_PRIMITIVE=$(call primitive_of,$*) STENMAG_CELL=$* $(MAGIC) scripts/build_primitive.tcl > build/log/$*.log 2>&1 \
		|| { tail -n 20 build/log/$*.log; echo "make: building $* failed, see build/log/$*.log"; exit 1; }
	@for view in gds/$*.gds lef/$*.lef spice/$*.spice pins/$*.pins mag/$*.mag; do \
		test -s build/$$view || { echo "make: $* wrote no build/$$view"; exit 1; }; done
	@touch $@
	@echo "built $*"

# A sweep set is built as a reference is, from tests/cases/sweep/ into build/sweep/.
$(foreach cell,$(SWEEP_CELLS),build/views/$(cell)): build/views/%: tests/cases/sweep/%.spice tests/cases/sweep/%.params.tcl $(LIBRARY)
	@mkdir -p build/views build/log
	@STENMAG_PRIMITIVE=$(call primitive_of,$*) STENMAG_CELL=$* STENMAG_SOURCE=tests/cases/sweep STENMAG_BUILD=build/sweep \
		$(MAGIC) scripts/build_primitive.tcl > build/log/$*.log 2>&1 \
		|| { tail -n 20 build/log/$*.log; echo "make: building $* failed, see build/log/$*.log"; exit 1; }
	@for view in gds/$*.gds lef/$*.lef spice/$*.spice pins/$*.pins mag/$*.mag; do \
		test -s build/sweep/$$view || { echo "make: $* wrote no build/sweep/$$view"; exit 1; }; done
	@touch $@
	@echo "built $*"

# A block's Magic run builds its primitives from the block's schematic, places and routes them, and writes its views.
$(foreach cell,$(BLOCK_CELLS),build/views/$(cell)): build/views/%: blocks/$$(call block_of,$$*).tcl blocks/$$(call block_of,$$*).spice $(LIBRARY)
	@mkdir -p build/views build/log
	@STENMAG_BLOCK=$(call block_of,$*) $(MAGIC) scripts/build_block.tcl > build/log/$*.log 2>&1 \
		|| { tail -n 20 build/log/$*.log; echo "make: building $* failed, see build/log/$*.log"; exit 1; }
	@for view in gds/$*.gds lef/$*.lef spice/$*.spice pins/$*.pins mag/$*.mag; do \
		test -s build/$$view || { echo "make: $* wrote no build/$$view"; exit 1; }; done
	@touch $@
	@echo "built $*"

# Each step prints its wall time, so the CI log shows where the hour goes.
unit: views
	@TIMEFORMAT='step unit tests: %0R s'; time bash tests/run

# The rows share their rails with the rows above and below, so their area goal is held to their boundary.
ROW_CELLS = cim_row cim_row_mirror
check: views
	@TIMEFORMAT='step layout checks: %0R s'; time { status=0; \
		for check in grid centroid dummies rings; do \
			tclsh checks/$$check.tcl $(LAYOUTS) || status=1; done; \
		tclsh checks/footprint.tcl signoff/column16.toml $(foreach cell,$(ROW_CELLS),build/mag/$(cell).mag) || status=1; \
		exit $$status; }

signoff: views
	@TIMEFORMAT='step signoff primitives: %0R s'; time signoff run signoff/primitives.toml
	@TIMEFORMAT='step signoff column16: %0R s'; time signoff run signoff/column16.toml -v

# Our areas against Magic's device generator and the kit's standard cells, for doc/primitives.md
density: views
	@set -o pipefail; STENMAG_REFERENCES="$(REFERENCES)" $(MAGIC) scripts/density.tcl 2>&1 | grep -E '^(\||density: )'

# Offset and delay of the extracted comparator over 60 fixed-seed samples, written into doc/strongarm.md
comparator-stats: views
	@TIMEFORMAT='step comparator-stats: %0R s'; time tclsh scripts/comparator_stats.tcl

test: unit check signoff

clean:
	rm -rf build
