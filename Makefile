# vibiasrings: `make` builds every cell and view, `make test` runs the whole check.
# Per-cell work is independent: use make -j$(nproc).

SHELL := bash
.DELETE_ON_ERROR:
.SUFFIXES:

B       := build
CELLS   := $(shell awk '{sub(/\#.*/,"")} NF {print $$1}' cells/cells.list)
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT  = klayout -b -r
VB_SRC  := $(wildcard tcl/vb/*.tcl) tcl/build.tcl
# every program make calls (check-tools): the build, the checks, the block flow, ci-time
TOOLS   := magic netgen klayout tclsh iverilog vvp ngspice sta openroad yosys python3 git
MARGIN   = $(shell sed -n 's/^ *margin *\([0-9.]*\)$$/\1/p' tcl/vb/tech.tcl)

DAMAGE   := $(basename $(notdir $(wildcard tests/cases/damage/*.tcl)))
LEFDAMAGE := $(basename $(notdir $(wildcard tests/cases/lefdamage/*.txt)))
LVSDAMAGE := $(basename $(notdir $(wildcard tests/cases/lvsdamage/*.txt)))
XORDAMAGE := $(basename $(notdir $(wildcard tests/cases/xordamage/*.txt)))
BADINPUT := $(basename $(notdir $(wildcard tests/cases/badinput/*.tcl))) unknown_cell no_pdk nokit_pdk no_tool

.PHONY: all cells lef tb docs reports test check-tools clean
all: cells lef docs reports

# Checked when make reads this file, before any job starts (make -j would otherwise start
# the jobs that need no tool and write half a build): one line, nothing written.
ifneq ($(MAKECMDGOALS),clean)
TOOLS_ERR := $(shell PDK_ROOT='$(PDK_ROOT)' verify/tools.sh $(TOOLS))
ifneq ($(TOOLS_ERR),)
$(error $(TOOLS_ERR))
endif
endif
check-tools:
	@verify/tools.sh $(TOOLS) >&2

# ---- source -> layout ------------------------------------------------------------
cells: $(CELLS:%=$(B)/gds/vb__%.gds)

# One Magic per cell, all through tcl/build.tcl; the .mag is written with the .gds.
$(B)/gds/vb__%.gds: cells/%.tcl $(VB_SRC)
	@mkdir -p $(B)/log/$*
	@echo "cell $*"
	@VB_BUILD=$(B) VB_CELLS=$* verify/timed.sh $(B)/time/cells/$*.time $(MAGIC) tcl/build.tcl > $(B)/log/$*/build.log 2>&1 </dev/null \
	  || { grep -h "build.tcl:" $(B)/log/$*/build.log >&2; exit 1; }

# ---- layout -> views ---------------------------------------------------------------
# LEF: Magic `lef write` per cell, the cell's contact cuts added as OBS (verify/lefcuts.py:
# Magic leaves them out, and a router that does not see them puts its vias beside them),
# joined in cells.list order; the site in its own file.  The block is routed with this LEF.
lef: lef/vibiasrings.lef lef/vbsite.lef

$(B)/lef/vb__%.lef: $(B)/gds/vb__%.gds tcl/lef.tcl verify/lefcuts.py
	@mkdir -p $(B)/log/$*
	@VB_BUILD=$(B) VB_CELLS=$* $(MAGIC) tcl/lef.tcl > $(B)/log/$*/lef.log 2>&1 </dev/null \
	  || { cat $(B)/log/$*/lef.log >&2; exit 1; }
	@$(KLAYOUT) verify/lefcuts.py -rd lef=$@ -rd gds=$< -rd out=$@ >> $(B)/log/$*/lef.log 2>&1 </dev/null \
	  || { tail -1 $(B)/log/$*/lef.log >&2; exit 1; }

$(B)/lef/vibiasrings.lef: $(CELLS:%=$(B)/lef/vb__%.lef) verify/lefjoin.sh cells/cells.list
	@verify/lefjoin.sh $@ $(CELLS:%=$(B)/lef/vb__%.lef)

$(B)/lef/vbsite.lef: tcl/vb/tech.tcl tcl/site_lef.tcl
	@mkdir -p $(@D) && tclsh tcl/site_lef.tcl $@

lef/%.lef: $(B)/lef/%.lef
	@mkdir -p lef && cp $< $@

# ---- layout -> test layouts (each cell between taps; the abutment array) ----------
tb: $(CELLS:%=$(B)/tb/%.gds) $(B)/tb/abut.gds

$(B)/tb/%.gds: $(B)/gds/vb__%.gds $(B)/gds/vb__tap.gds verify/arrays.py
	@$(KLAYOUT) verify/arrays.py -rd gdsdir=$(B)/gds -rd out=$(B)/tb -rd cells=$* -rd which=cells

$(B)/tb/abut.gds: $(CELLS:%=$(B)/gds/vb__%.gds) verify/arrays.py
	@$(KLAYOUT) verify/arrays.py -rd gdsdir=$(B)/gds -rd out=$(B)/tb -rd cells="$(CELLS)" -rd which=abut

# ---- committed, generated documents ----------------------------------------------
docs: docs/template.md

docs/template.md docs/template.svg &: tcl/vb/tech.tcl tcl/template_doc.tcl
	@tclsh tcl/template_doc.tcl docs

reports: reports/single_contacts.md reports/cells.md reports/kit_xor.md

# the kit's cells every cell is compared with (verify/xor_kit.py)
KIT_HD_GDS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
reports/kit_xor.md: $(CELLS:%=$(B)/gds/vb__%.gds) verify/xor_kit.py verify/xor.sh
	@verify/xor.sh $(KIT_HD_GDS) $(B)/gds $(B)/xor/kit_xor.md "$(CELLS)" >/dev/null; cp $(B)/xor/kit_xor.md $@

KIT_HD_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
# The kit's cells beside ours in every side-by-side table (sim.py KIT_HD), extracted
# with our set-up from the kit's own GDS (rule below).
KIT_PEX := $(B)/pex/hd_inv_1.ok $(B)/pex/hd_nand2_1.ok
# Made in the build folder (bd.mk's report reads it there), copied by `make reports`.
$(B)/fresh/cells.md: $(CELLS:%=$(B)/gds/vb__%.gds) $(CELLS:%=$(B)/pex/%.ok) $(KIT_PEX) verify/area.py char/report.py char/char.py cells/cells.list
	@mkdir -p $(@D) && python3 char/report.py $(B) $(KIT_HD_LEF) $@

reports/cells.md: $(B)/fresh/cells.md
	@cp $< $@

reports/single_contacts.md: $(CELLS:%=$(B)/gds/vb__%.gds) verify/contacts.py
	@mkdir -p reports
	@$(KLAYOUT) verify/contacts.py -rd gdsdir=$(B)/gds -rd cells="$(CELLS)" -rd out=$@

# ---- simulation (make sim) ---------------------------------------------------------
# Every cell simulated from Magic's flat parasitic extraction (sim/pex.tcl) in ngspice,
# against its Verilog model (verilog/<cell>.v) run in Icarus on the same vectors.
# sim/sim.cfg says which check a cell gets (default: walk every input combination).
#   make sim [CORNERS="tt ss"] [SIM_CELLS="inv_1 ..."]
# Results: $(B)/test/sim/<corner>/<cell>.result, hyst-<corner>/, damage/, badinput/;
# details in $(B)/sim/<corner>/<cell>/report.txt.
CORNERS    ?= tt ss
SIM_CELLS  ?= $(CELLS)
SIM_LIB     = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
SIM_SRC    := sim/sim.py sim/sim.cfg $(wildcard sim/vectors/*.vec) $(wildcard verilog/*.v)
SIM_DRV    := $(filter inv_1 inv_lvt_1,$(CELLS))
HYST_CELLS := $(filter $(shell awk '{sub(/\#.*/,"")} $$0 ~ / hyst( |$$)/ {print $$1}' sim/sim.cfg),$(SIM_CELLS))
SIM_DAMAGE := $(basename $(notdir $(wildcard tests/cases/simdamage/*.txt)))
SIM_BADINPUT := unknown_cell unknown_corner no_iverilog no_ngspice
S          := $(B)/test/sim
SIM_RESULTS := \
  $(foreach c,$(CORNERS),$(SIM_CELLS:%=$(S)/$(c)/%.result) $(HYST_CELLS:%=$(S)/hyst-$(c)/%.result)) \
  $(SIM_DAMAGE:%=$(S)/damage/%.result) $(SIM_BADINPUT:%=$(S)/badinput/%.result)
SIMREC = VB_BUILD=$(B) verify/record.sh $@ $(words $(SIM_RESULTS))

ifneq ($(filter-out $(CELLS),$(SIM_CELLS)),)
$(error unknown cell '$(firstword $(filter-out $(CELLS),$(SIM_CELLS)))' in SIM_CELLS (not in cells/cells.list))
endif
SIM_CORNERS_OK := $(if $(wildcard $(SIM_LIB)),$(shell sed -n 's/^\.lib  *\([^ ]*\).*/\1/p' $(SIM_LIB)))
ifneq ($(SIM_CORNERS_OK),)
ifneq ($(filter-out $(SIM_CORNERS_OK),$(CORNERS)),)
$(error unknown corner '$(firstword $(filter-out $(SIM_CORNERS_OK),$(CORNERS)))' in CORNERS (sky130.lib.spice has $(SIM_CORNERS_OK)))
endif
endif

.PHONY: sim
sim: $(SIM_RESULTS)
	@verify/summary.sh $(SIM_RESULTS)

# Flat extraction with the one set-up (tcl/pex.tcl, called by sim/pex.tcl): R+C for
# cells with devices (and the C-only netlist beside it), C for the rest.
PEX_SRC := sim/pex.tcl tcl/pex.tcl sim/sim.py
.PRECIOUS: $(B)/pex/%.ok
$(B)/pex/%.ok: $(B)/gds/vb__%.gds netlists/%.spice $(PEX_SRC)
	@verify/timed.sh $(B)/time/pex/$*.time python3 sim/sim.py pex $* $(B)/mag $(B)/pex/$* && touch $@

# The kit's cells (KIT_PEX): the same set-up on the kit's own GDS.
$(B)/pex/hd_%.ok: $(PEX_SRC)
	@verify/timed.sh $(B)/time/pex/hd_$*.time python3 sim/sim.py pex hd_$* - $(B)/pex/hd_$* && touch $@

define SIM_CORNER_RULES
$(S)/$(1)/%.result: $(B)/pex/%.ok $(SIM_DRV:%=$(B)/pex/%.ok) $(SIM_SRC)
	@$$(SIMREC) python3 sim/sim.py run $$* $(1) $(B)

$(S)/hyst-$(1)/%.result: $(B)/pex/%.ok $(SIM_DRV:%=$(B)/pex/%.ok) $(SIM_SRC)
	@$$(SIMREC) python3 sim/sim.py hyst $$* $(1) $(B)
endef
$(foreach c,$(CORNERS),$(eval $(call SIM_CORNER_RULES,$(c))))

# A damaged model, layout or netlist (tests/cases/simdamage/) must fail its check.
$(S)/damage/%.result: tests/cases/simdamage/%.txt $(CELLS:%=$(B)/pex/%.ok) $(SIM_SRC) $(VB_SRC) $(PEX_SRC)
	@$(SIMREC) python3 sim/sim.py damage $* $(B)

$(S)/badinput/%.result: Makefile sim/sim.py
	@$(SIMREC) python3 sim/sim.py badinput $* $(B)

# ---- checks ----------------------------------------------------------------------
# Every check writes one line, PASS or FAIL, to $(B)/test/<check>/<name>.result.
T := $(B)/test
DRC_NAMES := $(CELLS) abut
RESULTS := \
  $(DRC_NAMES:%=$(T)/drc-magic/%.result) \
  $(DRC_NAMES:%=$(T)/drc-klayout/%.result) \
  $(DRC_NAMES:%=$(T)/margin/%.result) \
  $(CELLS:%=$(T)/lvs/%.result) $(LVSDAMAGE:%=$(T)/lvsdamage/%.result) \
  $(DAMAGE:%=$(T)/damage/%.result) \
  $(BADINPUT:%=$(T)/badinput/%.result) \
  $(SIM_RESULTS) \
  $(LEFDAMAGE:%=$(T)/lefdamage/%.result) $(T)/lefpins/library.result \
  $(T)/fresh/template.md.result $(T)/fresh/template.svg.result $(T)/fresh/single_contacts.result $(T)/fresh/cells.result \
  $(T)/fresh/vibiasrings.lef.result $(T)/fresh/vbsite.lef.result \
  $(T)/xor/library.result $(XORDAMAGE:%=$(T)/xordamage/%.result) $(T)/fresh/kit_xor.result

# ==== body bias (docs/bias.md) ======================================================
# Test islands, tests/cases/bias/NAME.island: each biased cell inside a complete island
# (end-caps, tapbias) and an abutment array of them, built from the cells' own layout
# (verify/island.tcl).  Checks: Magic DRC (full), the kit's KLayout deck and the margin
# check on the island as placed; LVS of its flat extraction, every label of the cells
# erased, against the island's schematic tests/cases/bias/NAME.spice, with every nfet body
# on VNB and every pfet body on VPB.  A damage case in tests/cases/damage/ with an
# "# island:" line must also break that island's LVS.
ISLANDS     := $(basename $(notdir $(wildcard tests/cases/bias/*.island)))
BIASDAMAGE  := $(basename $(notdir $(shell grep -l '^\# island:' $(wildcard tests/cases/damage/*.tcl) /dev/null)))
ISL         := $(B)/island
BIAS_RESULTS := \
  $(ISLANDS:%=$(T)/island-drc-magic/%.result) $(ISLANDS:%=$(T)/island-drc-klayout/%.result) \
  $(ISLANDS:%=$(T)/island-margin/%.result) $(ISLANDS:%=$(T)/island-lvs/%.result) \
  $(BIASDAMAGE:%=$(T)/island-damage/%.result) \
  $(T)/fresh/bias.md.result $(T)/fresh/bias.svg.result
RESULTS += $(BIAS_RESULTS)

.PHONY: islands
.PRECIOUS: $(ISL)/%.gds $(ISL)/%.spice
islands: $(ISLANDS:%=$(ISL)/%.gds)
docs: docs/bias.md docs/bias.svg
BIAS_DOC_SRC := tcl/vb/tech.tcl tcl/vb/bias.tcl tcl/bias_doc.tcl $(wildcard cells/tapbias.tcl cells/sti_1.tcl cells/pti_1.tcl cells/nti_1.tcl cells/sti_lvt_1.tcl)

$(ISL)/%.gds $(ISL)/%.spice: tests/cases/bias/%.island $(CELLS:%=$(B)/gds/vb__%.gds) verify/island.tcl verify/island.sh
	@r=$$(verify/island.sh build $* $(B)/mag $(ISL)); case $$r in PASS*) ;; *) echo "$$r" >&2; exit 1 ;; esac

$(T)/island-drc-magic/%.result: $(ISL)/%.gds verify/drc.sh verify/drc_magic.tcl
	@$(REC) verify/drc.sh magic $< $*_hier $(ISL)/drc $*

$(T)/island-drc-klayout/%.result: $(ISL)/%.gds verify/drc.sh
	@$(REC) verify/drc.sh klayout $< $*_hier $(ISL)/drc $*

$(T)/island-margin/%.result: $(ISL)/%.gds verify/margin.py verify/margin.sh tcl/vb/tech.tcl
	@$(REC) verify/margin.sh $< $*_hier "$(MARGIN)" $(ISL)/drc $*

$(T)/island-lvs/%.result: $(ISL)/%.spice tests/cases/bias/%.spice $(wildcard netlists/*.spice) verify/island.sh
	@$(REC) verify/island.sh lvs $* $(ISL)

$(T)/island-damage/%.result: tests/cases/damage/%.tcl $(CELLS:%=$(B)/gds/vb__%.gds) $(wildcard tests/cases/bias/*) verify/island.sh verify/island.tcl
	@$(REC) verify/island.sh damage $* $(B) $(ISL)/damage/$*

docs/bias.md docs/bias.svg &: $(BIAS_DOC_SRC)
	@tclsh tcl/bias_doc.tcl docs

$(B)/fresh/bias.md $(B)/fresh/bias.svg &: $(BIAS_DOC_SRC)
	@tclsh tcl/bias_doc.tcl $(B)/fresh

$(T)/fresh/bias.%.result: $(B)/fresh/bias.% verify/fresh.sh ALWAYS
	@$(REC) verify/fresh.sh docs/bias.$* $< docs/bias.$* "make docs"
# ==== end of body bias ===============================================================

# ==== further areas: one file each in mk/ (views, structures, block, sweeps) =========
# Each appends its checks to RESULTS and its products to `all` (all: <target>).
# structures.mk first: bd.mk's arrays are vb::array macros, built and checked by its rules.
include mk/structures.mk $(filter-out mk/structures.mk,$(sort $(wildcard mk/*.mk)))

# ==== a clean run (issue 18): the last checks of make test ===========================
# make test reads build copies and writes no tracked file; every ngspice runs one thread;
# no committed file names a path of this machine (verify/clean.py).  The tree and the
# .spiceinit files are read once every other check has ended: they name all of them as
# prerequisites.  tests/cases/cleandamage/: each must fail its check for its cause (or,
# marked PASS, sit just inside the limit and pass).
CLEAN_DAMAGE := $(basename $(notdir $(wildcard tests/cases/cleandamage/*.txt)))
RESULTS += $(CLEAN_DAMAGE:%=$(T)/clean-damage/%.result) $(T)/clean/paths.result
$(T)/clean-damage/%.result: tests/cases/cleandamage/%.txt verify/clean.py
	@$(REC) python3 verify/clean.py damage $* $(B)
$(T)/clean/paths.result: verify/clean.py ALWAYS
	@$(REC) python3 verify/clean.py paths $(CURDIR)
$(T)/clean/tree.result: $(RESULTS) verify/clean.py ALWAYS
	@$(REC) python3 verify/clean.py tree $(CURDIR) $(B)/test/.start
$(T)/clean/spiceinit.result: $(RESULTS) verify/clean.py ALWAYS
	@$(REC) python3 verify/clean.py spiceinit $(B) $(B)/cleandamage
RESULTS += $(T)/clean/tree.result $(T)/clean/spiceinit.result

REC = VB_BUILD=$(B) verify/record.sh $@ $(words $(RESULTS))

# The run's start (per-stage times; the clean-tree check): noted when make reads this
# file for `test`, with what git saw then.
ifneq ($(filter test,$(MAKECMDGOALS)),)
$(shell mkdir -p $(B)/test && date +%s.%N > $(B)/test/.start && \
  { git status --porcelain --untracked-files=all > $(B)/test/.start-status 2>/dev/null || :; })
endif
test: $(RESULTS)
	@python3 verify/times.py $(B) --md $(B)/test/times.md
	@verify/summary.sh $(RESULTS)

$(T)/drc-magic/%.result: $(B)/tb/%.gds verify/drc.sh verify/drc_magic.tcl
	@$(REC) verify/drc.sh magic $< tb_$* $(B)/drc $*

$(T)/drc-klayout/%.result: $(B)/tb/%.gds verify/drc.sh
	@$(REC) verify/drc.sh klayout $< tb_$* $(B)/drc $*

$(T)/margin/%.result: $(B)/tb/%.gds verify/margin.py verify/margin.sh tcl/vb/tech.tcl
	@$(REC) verify/margin.sh $< tb_$* "$(MARGIN)" $(B)/drc $*

$(T)/lvs/%.result: $(B)/gds/vb__%.gds netlists/%.spice verilog/%.v verify/lvs.sh verify/portorder.py verify/extract.tcl
	@$(REC) verify/lvs.sh $* $(B)/mag $(B)/lvs/$*

# A schematic changed in one place (W or L past or inside netgen's 1 %, ports exchanged on
# the .subckt line) must give the verdict its case names.
$(T)/lvsdamage/%.result: tests/cases/lvsdamage/%.txt $(CELLS:%=$(B)/gds/vb__%.gds) $(wildcard netlists/*.spice) verify/lvs.sh verify/lvsdamage.sh verify/portorder.py verify/extract.tcl
	@$(REC) verify/lvsdamage.sh $* $(B)/mag $(B)/lvsdamage/$*

$(T)/damage/%.result: tests/cases/damage/%.tcl $(CELLS:%=$(B)/gds/vb__%.gds) verify/damage.sh
	@$(REC) verify/damage.sh $*

$(T)/badinput/%.result: $(VB_SRC) verify/badinput.sh verify/badinput.tcl $(wildcard tests/cases/badinput/*.tcl) Makefile
	@$(REC) verify/badinput.sh $*

# LEF pins on their own nets, on the regenerated library LEF; moved pins must be caught.
$(T)/lefpins/library.result: $(B)/lef/vibiasrings.lef verify/lefpins.py verify/lefpins.sh
	@$(REC) verify/lefpins.sh $< $(B)/gds $(B)/lefpins library

$(T)/lefdamage/%.result: tests/cases/lefdamage/%.txt $(B)/lef/vibiasrings.lef verify/lefpins.py verify/lefdamage.sh
	@$(REC) verify/lefdamage.sh $* $(B)/lef/vibiasrings.lef $(B)/gds

$(T)/fresh/%.lef.result: $(B)/lef/%.lef verify/fresh.sh ALWAYS
	@$(REC) verify/fresh.sh lef/$*.lef $< lef/$*.lef "make lef"

# No cell's device layers equal a kit cell's; a kit cell's traced into a copy of the
# library must be found (tests/cases/xordamage/).
$(T)/xor/library.result: $(CELLS:%=$(B)/gds/vb__%.gds) verify/xor_kit.py verify/xor.sh
	@$(REC) verify/xor.sh $(KIT_HD_GDS) $(B)/gds $(B)/xor/kit_xor.md "$(CELLS)"

$(T)/xordamage/%.result: tests/cases/xordamage/%.txt $(CELLS:%=$(B)/gds/vb__%.gds) verify/xor_kit.py verify/xor_trace.py verify/xor.sh verify/xordamage.sh
	@$(REC) verify/xordamage.sh $(KIT_HD_GDS) $* $(B)/gds "$(CELLS)"

$(T)/fresh/kit_xor.result: $(T)/xor/library.result verify/fresh.sh ALWAYS
	@$(REC) verify/fresh.sh reports/kit_xor.md $(B)/xor/kit_xor.md reports/kit_xor.md "make reports"

# The committed documents must equal what the sources generate now.  These never name
# the committed file as a prerequisite (make would regenerate it first) and always run.
.PHONY: ALWAYS
$(B)/fresh/template.md $(B)/fresh/template.svg &: tcl/vb/tech.tcl tcl/template_doc.tcl
	@tclsh tcl/template_doc.tcl $(B)/fresh

$(T)/fresh/template.%.result: $(B)/fresh/template.% verify/fresh.sh ALWAYS
	@$(REC) verify/fresh.sh docs/template.$* $< docs/template.$* "make docs"

$(T)/fresh/single_contacts.result: $(CELLS:%=$(B)/gds/vb__%.gds) verify/contacts.py verify/fresh.sh ALWAYS
	@mkdir -p $(B)/fresh
	@$(KLAYOUT) verify/contacts.py -rd gdsdir=$(B)/gds -rd cells="$(CELLS)" -rd out=$(B)/fresh/single_contacts.md
	@$(REC) verify/fresh.sh reports/single_contacts.md $(B)/fresh/single_contacts.md reports/single_contacts.md "make reports"

$(T)/fresh/cells.result: $(B)/fresh/cells.md verify/fresh.sh ALWAYS
	@$(REC) verify/fresh.sh reports/cells.md $(B)/fresh/cells.md reports/cells.md "make reports"

clean:
	rm -rf $(B)
