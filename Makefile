# ----------------------------------------------------------------
# Makefile: build, test and sign off borrow-chain
# ----------------------------------------------------------------

# Settings
PYTHON_EXE ?= python3
MAGICRC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC       = magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD       = $(abspath build)

MAKEFLAGS   += --no-print-directory
SHELL       := bash
.SHELLFLAGS := -e -o pipefail -c

ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean views,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set. Export it as the folder that holds ihp-sg13g2)
endif
endif

# signoff runs its own make in a copy of the project, so it is started
# without this make's flags and command-line variables.
SIGNOFF = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff

# Corners of the limits file, in its order; the first is the typical one
CORNERS     := $(shell $(PYTHON_EXE) checks/project.py corners)
ifeq ($(strip $(CORNERS)),)
$(error no corners read from signoff/bo_stdcell.limits.toml)
endif
LIBS         = $(foreach corner,$(CORNERS),build/lib/bo_stdcell_$(corner).lib)

# Cells of the sign-off configuration; CELLS narrows the layout step
LIBRARY_CELLS := $(shell $(PYTHON_EXE) checks/project.py cells)
ifeq ($(strip $(LIBRARY_CELLS)),)
$(error no cells read from signoff/bo_stdcell.toml)
endif
CELLS       ?= $(LIBRARY_CELLS)
characterise = tclsh char/characterise.tcl $(1) -cells "$(LIBRARY_CELLS)"

# Cell functions derived from the published tables
MODELS        = build/models/cell_functions.tcl
MODEL_SOURCES = models/tables.tcl models/table4_reading.csv models/text_reading.csv \
                $(wildcard tests/fixtures/published/*.txt)

LAYOUT_CELLS = $(addprefix layout-,$(CELLS))

# Blocks: ORFS runs in build/block/NAME, with NUM_CORES threads each
BLOCKS       = sub4 kitref mapped
BLOCK_RUNS   = $(addprefix block-,$(BLOCKS))
STA_RUNS     = $(addprefix sta-,$(BLOCKS))
BLOCK_CORES ?= 2
KIT_LIB      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
ORFS         = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile
STA          = openroad -no_init -no_splash -exit
sta_libs     = $(KIT_LIB)/sg13g2_stdcell_$(1).lib build/lib/bo_stdcell_$(1).lib
block_results = build/block/$(1)/results/ihp-sg13g2/$(1)/base

# Timed chains of each block, as REPORT:OUTPUTS:INSTANCES with commas
# between patterns. bo_sub4 holds two chains and two spares.
sta_chains_sub4   = sta:d_exact*,co_exact:*_exact* sta_approx:d_approx*,co_approx:*_approx*
sta_chains_kitref = sta:d*,co:*
sta_chains_mapped = sta:d*,co:*
cell_views   = build/mag/$(1).mag build/gds/$(1).gds build/lef/$(1).lef

# Magic exits with status 0 when its script is missing or stops on an
# uncaught Tcl error, so the script is looked for first and the log is
# searched afterwards for the message Magic prints on such an error.
script_check = test -f $(1) || { echo "$(1) is missing" >&2; exit 1; }
log_check    = ! grep -q '^Error parsing' $(1) || { echo "Tcl error, see $(1)" >&2; exit 1; }

.PHONY: all models template layout $(LAYOUT_CELLS) extract liberty liberty-files verilog views \
        block $(BLOCK_RUNS) $(STA_RUNS) block-report checks leakage compare datasheets signoff \
        unit test clean

# ----------------------------------------------------------------
# Build
# ----------------------------------------------------------------
all:
	$(MAKE) models
	$(MAKE) template
	$(MAKE) layout
	$(MAKE) extract
	$(MAKE) liberty
	$(MAKE) verilog
	$(MAKE) block

models:
	@rm -rf build/models build/doc/error_figures.rst
	tclsh models/tables.tcl

$(MODELS): $(MODEL_SOURCES)
	$(MAKE) models

template:
	@mkdir -p build
	$(PYTHON_EXE) tech/measure_template.py --compare tech/template.tcl > build/template.txt \
	    || { cat build/template.txt; exit 1; }

layout: $(LAYOUT_CELLS)

# Old views are removed first, so a run that writes nothing fails the check below.
$(LAYOUT_CELLS): layout-%:
	@rm -rf build/work/$* $(call cell_views,$*)
	@mkdir -p build/work/$* build/mag build/gds build/lef
	@$(call script_check,layout/lib/build.tcl)
	cd build/work/$* && CELL=$* BUILD=$(BUILD) PDK=ihp-sg13g2 \
	    $(MAGIC) $(abspath layout/lib/build.tcl) < /dev/null 2>&1 | tee magic.log
	@$(call log_check,build/work/$*/magic.log)
	@for view in $(call cell_views,$*); do \
	    test -s $$view || { echo "layout: $$view was not written" >&2; exit 1; }; \
	done
	$(PYTHON_EXE) layout/lef_cuts.py build/gds/$*.gds build/lef/$*.lef
	$(PYTHON_EXE) checks/routing_rules.py build/gds/$*.gds build/lef/$*.lef

extract:
	$(SIGNOFF) extract signoff/bo_stdcell.toml

# Screening picks each group's slowest side state, so the table runs
# are known only after the screening runs. Each step writes a make file
# of ngspice runs, one run folder each, which this make's -j spreads
# over the cores. Decks are rewritten only when they change, so only
# changed runs are simulated again.
liberty: $(MODELS)
	$(call characterise,screen)
	$(MAKE) -f build/char/screen.mk
	$(call characterise,tables)
	$(MAKE) -f build/char/tables.mk
	$(MAKE) liberty-files

liberty-files: $(MODELS)
	$(call characterise,liberty)
	$(PYTHON_EXE) doc/make_char_tables.py build/lib --out build/doc/characterisation_tables.rst

verilog: $(MODELS)
	@rm -rf build/verilog
	tclsh models/make_verilog.tcl build/lib/bo_stdcell_$(firstword $(CORNERS)).lib build/verilog $(LIBRARY_CELLS)

views:
	@mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/characterisation_tables.rst build/doc/error_figures.rst doc/
	cp build/block/report.rst doc/blocks.rst
	cp build/doc/comparison.rst doc/
	@mkdir -p doc/datasheets
	cp build/doc/datasheets/*.rst build/doc/datasheets/*.svg doc/datasheets/

# ----------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------
# Each block is placed and routed from the views in build/, then timed
# at both corners on the flow's own parasitics.
block: $(BLOCK_RUNS)
	$(MAKE) block-report

$(BLOCK_RUNS): block-%:
	@rm -rf build/block/$*
	@mkdir -p build/block/$*
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	cd build/block/$* && $(ORFS) DESIGN_CONFIG=$(abspath block/$*/config.mk) \
	    WORK_HOME=$(abspath build/block/$*) NUM_CORES=$(BLOCK_CORES) > flow.log 2>&1 \
	    || { tail -40 flow.log; echo "block $*: ORFS failed, see build/block/$*/flow.log" >&2; exit 1; }
	@for view in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do \
	    test -s $(call block_results,$*)/$$view || { echo "block $*: $$view was not written" >&2; exit 1; }; \
	done
	$(MAKE) sta-$*

$(STA_RUNS): sta-%:
	set -f; for chain in $(sta_chains_$*); do \
	    IFS=: read -r report outputs instances <<< "$$chain"; \
	    for corner in $(CORNERS); do \
	        STA_RESULTS=$(call block_results,$*) STA_CORNER=$$corner \
	        STA_LIBS="$(call sta_libs,$$corner)" \
	        STA_OUTPUTS="$${outputs//,/ }" STA_CHAIN="$${instances//,/ }" \
	        $(STA) block/sta.tcl > build/block/$*/$${report}_$$corner.rpt 2>&1 \
	        || { cat build/block/$*/$${report}_$$corner.rpt; exit 1; }; \
	    done; \
	done

block-report:
	$(PYTHON_EXE) block/report.py build/block --models build/verilog --out build/block/report.rst

# ----------------------------------------------------------------
# Check
# ----------------------------------------------------------------
# Own checks on the built views: leakage in every state, and the tests
# that compare built figures with hand calculations and second runs.
checks: leakage
	$(PYTHON_EXE) checks/block_timing_arcs.py $(foreach corner,$(CORNERS),build/block/sub4/sta_$(corner).rpt)
	$(PYTHON_EXE) -m pytest -q -m built tests

leakage:
	$(PYTHON_EXE) checks/leakage_states.py $(LIBS) --jobs $(or $(JOBS),1)

# Kit comparison of the cells and blocks, from build/
compare: $(MODELS)
	$(PYTHON_EXE) studies/compare/compare.py --jobs $(or $(JOBS),1) --out build/doc/comparison.rst

# One-page datasheets from the committed views and the built GDS
datasheets: $(MODELS)
	$(PYTHON_EXE) doc/make_datasheet.py --out build/doc/datasheets

signoff:
	$(SIGNOFF) run signoff/bo_stdcell.toml

unit: $(MODELS)
	$(PYTHON_EXE) -m pytest -q -m "not built" tests
	@$(call script_check,tests/char/all.tcl)
	tclsh tests/char/all.tcl
	@mkdir -p build
	@$(call script_check,tests/layout/all.tcl)
	$(MAGIC) tests/layout/all.tcl < /dev/null 2>&1 | tee build/unit_magic.log
	@$(call log_check,build/unit_magic.log)

# Each step is a make of its own, so that a step fails the whole and
# its CPU time is printed. JOBS sets the parallel runs of the layout,
# characterisation and leakage steps.
test:
	@scripts/cputime models $(MAKE) models
	@scripts/cputime unit $(MAKE) unit
	@scripts/cputime template $(MAKE) template
	@scripts/cputime layout $(MAKE) $(if $(JOBS),-j$(JOBS) --output-sync=target) layout
	@scripts/cputime extract $(MAKE) extract
	@scripts/cputime liberty $(MAKE) $(if $(JOBS),-j$(JOBS)) liberty
	@scripts/cputime verilog $(MAKE) verilog
	@scripts/cputime block $(MAKE) $(if $(JOBS),-j$(JOBS) --output-sync=target) block
	@scripts/cputime checks $(MAKE) checks
	@scripts/cputime compare $(MAKE) compare
	@scripts/cputime datasheets $(MAKE) datasheets
	@scripts/cputime signoff $(MAKE) signoff

clean:
	rm -rf build
