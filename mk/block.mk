# ==== block (issue 8): OpenROAD block with our library, STA, merged-GDS DRC and LVS =====
# flow/: synth.sh (Yosys, abc on our Liberty), pnr.tcl (OpenROAD: rows, body-bias island,
# taps, PDN, bias straps, place, design repair, clock tree, fill, route with the library
# LEF, one rcx SPEF per RC corner), def2gds.py (KLayout merge), lvs.sh + extract.tcl +
# v2spice.py (Magic flat extraction vs the routed netlist in netgen), sta.tcl (OpenSTA +
# SPEF at tt, ss and ff: slack and the Liberty's limits), stacheck.py (what each STA run
# used, read back, against the constraint file).  block.cfg states the constraints, the
# intended slow pins and the RC corner of each library corner, once; pnr.tcl, sta.tcl and
# report.py read it.
# The same script P&Rs the design with sky130_fd_sc_hd for comparison (hd).
#   make B=build-x block [BLOCK_LIB_TT=... BLOCK_LIB_SS=... BLOCK_LIB_FF=...]
#   make block-report      regenerates reports/block.md (fresh-checked in make test)
#   make plots             + $(B)/plots/vbblock.png (routed block, KLayout; not committed)
# Damage cases: tests/cases/blockdamage/*.txt (flow/damage.sh); bad input: flow/badinput.sh.
# The build's copies of lib/ and lef/ (make test reads build copies and writes no tracked
# file; the fresh checks compare the committed files with them).
BLOCK_LIB_TT ?= $(B)/lib/vibiasrings__tt_025C_1v80.lib
BLOCK_LIB_SS ?= $(B)/lib/vibiasrings__ss_100C_1v60.lib
BLOCK_LIB_FF ?= $(B)/lib/vibiasrings__ff_n40C_1v95.lib
BLOCK_SPEC   := flow/block.cfg
HD_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TT         = $(HD_LIB_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SS         = $(HD_LIB_DIR)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
HD_FF         = $(HD_LIB_DIR)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the Liberty file of each sign-off corner, by corner
vb_lib_tt = $(BLOCK_LIB_TT)
vb_lib_ss = $(BLOCK_LIB_SS)
vb_lib_ff = $(BLOCK_LIB_FF)
hd_lib_tt = $(HD_TT)
hd_lib_ss = $(HD_SS)
hd_lib_ff = $(HD_FF)
BLOCK_CORNERS := tt ss ff
BK           := $(B)/block
BLOCK_LEF    := $(B)/lef/vibiasrings.lef
BLOCK_SITE   := $(B)/lef/vbsite.lef
BLOCK_SRC    := flow/vbblock.v flow/synth.sh flow/stubs.py flow/hd_map.v flow/pnr.tcl flow/spec.tcl $(BLOCK_SPEC) $(BLOCK_LEF) $(BLOCK_SITE)
BLOCK_GDS     = $(CELLS:%=$(B)/gds/vb__%.gds)
# island numbers for the merge (as tcl/vb/bias.tcl and verify/island.tcl draw them):
# end-cap width, dnwell past the end-cap, joining-nwell outer and inner x, half height, y
ISLAND_NUMS   = 6.9 1.26 1.66 0.23 0.66 3.68
BLOCK_DAMAGE := $(basename $(notdir $(wildcard tests/cases/blockdamage/*.txt)))
BLOCK_BADINPUT := pnr_libset pnr_no_netlist pnr_bad_spec v2spice_unknown_cell report_no_stats report_bad_spec lvs_no_layout
BLOCK_RESULTS := $(T)/block/synth-vb.result $(T)/block/route-vb.result \
  $(T)/block/drc-magic-vb.result $(T)/block/drc-klayout-vb.result $(T)/block/lvs-vb.result $(T)/block/cells-used-vb.result \
  $(BLOCK_CORNERS:%=$(T)/block/sta-vb-%.result) $(BLOCK_CORNERS:%=$(T)/block/sta-used-vb-%.result) \
  $(T)/block/synth-hd.result $(T)/block/route-hd.result $(T)/block/drc-klayout-hd.result \
  $(BLOCK_CORNERS:%=$(T)/block/sta-hd-%.result) $(BLOCK_CORNERS:%=$(T)/block/sta-used-hd-%.result) \
  $(BLOCK_DAMAGE:%=$(T)/block-damage/%.result) $(BLOCK_BADINPUT:%=$(T)/block-badinput/%.result) \
  $(T)/fresh/block.md.result
RESULTS += $(BLOCK_RESULTS)

.PHONY: block block-report
all: block-report
block: $(BLOCK_RESULTS)
	@verify/summary.sh $(BLOCK_RESULTS)

BLOCK_LIBS   := $(BLOCK_LIB_TT) $(BLOCK_LIB_SS) $(BLOCK_LIB_FF)
HD_LIBS      := $(HD_TT) $(HD_SS) $(HD_FF)

$(T)/block/synth-vb.result: $(BLOCK_SRC) $(BLOCK_LIBS)
	@$(REC) flow/synth.sh vb $(BLOCK_LIB_TT) $(BK)/vb/syn.v $(BLOCK_LEF)
$(T)/block/synth-hd.result: $(BLOCK_SRC)
	@$(REC) flow/synth.sh hd $(HD_TT) $(BK)/hd/syn.v

# PASS only with zero routed DRC violations
BLOCK_ROUTE = $(REC) bash -c "VB_LIBSET=$(1) VB_NET=$(BK)/$(1)/syn.v VB_LIB=$(2) VB_SIGNOFF_LIBS='$(4)' \
	  VB_SPEC=$(BLOCK_SPEC) VB_OUT=$(BK)/$(1) $(3) \
	  openroad -threads 1 -no_splash -no_init -exit flow/pnr.tcl > $(BK)/$(1)/pnr.log 2>&1; \
	  d=\$$(awk '\$$1==\"route_drc\" {print \$$2}' $(BK)/$(1)/stats.txt 2>/dev/null); \
	  if [ \"\$$d\" = 0 ]; then echo PASS route $(1): 0 routed DRC violations; \
	  elif [ -n \"\$$d\" ]; then echo FAIL route $(1): \$$d routed DRC violations, see $(BK)/$(1)/route_drc.rpt; \
	  else echo FAIL route $(1): \$$(tail -1 $(BK)/$(1)/pnr.log); fi"
# routed with the library LEF as shipped (the build's copy, fresh-checked against lef/)
$(T)/block/route-vb.result: $(T)/block/synth-vb.result $(BLOCK_LEF) $(BLOCK_SITE)
	@$(call BLOCK_ROUTE,vb,$(BLOCK_LIB_TT),VB_SITE_LEF=$(BLOCK_SITE) VB_CELL_LEF=$(BLOCK_LEF),$(BLOCK_LIBS))
$(T)/block/route-hd.result: $(T)/block/synth-hd.result
	@$(call BLOCK_ROUTE,hd,$(HD_TT),,$(HD_LIBS))

# the routed block merged with the cells' GDS (vb: with the island's deep nwell)
$(BK)/vb/vbblock.gds: $(T)/block/route-vb.result $(BLOCK_GDS) flow/def2gds.py
	@$(KLAYOUT) flow/def2gds.py -rd defin=$(BK)/vb/vbblock.def \
	  -rd lefs="$(HD_LIB_DIR)/techlef/sky130_fd_sc_hd__nom.tlef $(abspath $(BLOCK_SITE)) $(abspath $(BLOCK_LEF))" \
	  -rd gds="$(BLOCK_GDS)" -rd island="$$(awk '{print $$2, $$3, $$4}' $(BK)/vb/island.txt) $(ISLAND_NUMS)" -rd out=$@ >/dev/null
$(BK)/hd/vbblock.gds: $(T)/block/route-hd.result flow/def2gds.py
	@$(KLAYOUT) flow/def2gds.py -rd defin=$(BK)/hd/vbblock.def \
	  -rd lefs="$(HD_LIB_DIR)/techlef/sky130_fd_sc_hd__nom.tlef $(HD_LIB_DIR)/lef/sky130_fd_sc_hd.lef" \
	  -rd gds="$(HD_LIB_DIR)/gds/sky130_fd_sc_hd.gds" -rd out=$@ >/dev/null

$(T)/block/drc-magic-vb.result: $(BK)/vb/vbblock.gds verify/drc.sh verify/drc_magic.tcl
	@$(REC) verify/drc.sh magic $< vbblock $(BK)/drc vb
$(T)/block/drc-klayout-vb.result: $(BK)/vb/vbblock.gds verify/drc.sh
	@$(REC) verify/drc.sh klayout $< vbblock $(BK)/drc vb
$(T)/block/drc-klayout-hd.result: $(BK)/hd/vbblock.gds verify/drc.sh
	@$(REC) verify/drc.sh klayout $< vbblock $(BK)/drc hd
$(T)/block/lvs-vb.result: $(BK)/vb/vbblock.gds flow/lvs.sh flow/extract.tcl flow/v2spice.py $(wildcard netlists/*.spice)
	@$(REC) flow/lvs.sh $< vbblock $(BK)/vb/vbblock.v $(BK)/lvs vb

$(T)/block/cells-used-vb.result: $(T)/block/route-vb.result flow/cellsused.py
	@$(REC) python3 flow/cellsused.py $(BLOCK_LIB_TT) $(BK)/vb/vbblock.v

# The sign-off at each corner (slack, unconstrained endpoints, the Liberty's limits but the
# slow pins block.cfg lists), with the SPEF of the RC corner block.cfg pairs with it; then
# what the run used, read back from OpenSTA ($(BK)/sta/LIBSET-CORNER/), against block.cfg.
# Pattern rules, one per libset: sta-used-vb-tt is not an sta-vb-% target.
define BLOCK_STA
$(T)/block/sta-$(1)-%.result: $(T)/block/route-$(1).result flow/sta.tcl flow/spec.tcl $(BLOCK_SPEC) $(2)
	@$$(REC) env VB_SPEC=$(BLOCK_SPEC) VB_LIB=$$($(1)_lib_$$*) VB_NET=$(BK)/$(1)/vbblock_sta.v VB_SPEF_DIR=$(BK)/$(1) \
	  VB_LIBSET=$(1) VB_CORNER=$(1)-$$* VB_OUT=$(BK)/sta/$(1)-$$* sta -threads 1 -no_init -exit flow/sta.tcl
$(T)/block/sta-used-$(1)-%.result: $(T)/block/sta-$(1)-%.result flow/stacheck.py flow/spec.py
	@$$(REC) python3 flow/stacheck.py $(BLOCK_SPEC) $(BK)/sta/$(1)-$$* $(BK)/$(1) $(1)-$$*
endef
$(eval $(call BLOCK_STA,vb,$(BLOCK_LIBS)))
$(eval $(call BLOCK_STA,hd,))

$(T)/block-damage/%.result: tests/cases/blockdamage/%.txt $(BK)/vb/vbblock.gds $(BLOCK_LIBS) $(BLOCK_SPEC) flow/damage.sh flow/damage.py \
  flow/lvs.sh flow/sta.tcl flow/spec.tcl flow/spec.py flow/stacheck.py flow/limitcase.py flow/cellsused.py
	@$(REC) flow/damage.sh $* $(BK) $(BLOCK_SPEC) $(BLOCK_LIBS)

$(T)/block-badinput/%.result: flow/badinput.sh flow/pnr.tcl flow/spec.tcl flow/spec.py flow/v2spice.py flow/report.py flow/lvs.sh
	@$(REC) flow/badinput.sh $* $(BK)/badinput/$*

# ---- reports/block.md ------------------------------------------------------------------
BLOCK_REPORT_IN = $(filter-out $(T)/fresh/block.md.result $(BLOCK_DAMAGE:%=$(T)/block-damage/%.result) $(BLOCK_BADINPUT:%=$(T)/block-badinput/%.result),$(BLOCK_RESULTS)) flow/report.py flow/spec.py $(BLOCK_SPEC)
BLOCK_REPORT = python3 flow/report.py $(BK) $(T)/block $(BLOCK_SPEC) $(BLOCK_LIBS)
block-report: $(BLOCK_REPORT_IN)
	@$(BLOCK_REPORT) reports/block.md
# fresh: a regenerated copy against the committed one
$(T)/fresh/block.md.result: $(BLOCK_REPORT_IN) verify/fresh.sh ALWAYS
	@mkdir -p $(BK)/fresh
	@$(BLOCK_REPORT) $(BK)/fresh/block.md >/dev/null
	@$(REC) verify/fresh.sh reports/block.md $(BK)/fresh/block.md reports/block.md "make block-report"

# ---- make plots: the routed block as PNG ----------------------------------------------
plots: $(B)/plots/vbblock.png
$(B)/plots/vbblock.png: $(BK)/vb/vbblock.gds verify/render.py
	@mkdir -p $(@D)
	@$(KLAYOUT) verify/render.py -rd gds=$< -rd png=$@ -rd scale=20 >/dev/null
	@echo "plot $@"
# ==== end of block =====================================================================
