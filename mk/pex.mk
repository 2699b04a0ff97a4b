# ==== extraction check (issue 17): verify/capcheck.py, verify/capest.py ===============
# Every simulated netlist (tcl/pex.tcl through sim/pex.tcl and verify/struct_extract.tcl)
# is checked by code that shares nothing with that set-up: it reads the netlists, the
# layout and the extract section of the kit's Magic tech file.
#   pex-complete  each net's total capacitance in the R+C netlist equals the C-only
#                 netlist of the same extraction within 3 % (none dropped); cells
#                 extracted C-only say so and skip it
#   pex-estimate  each net's C-only total within -10..+20 % of the layout estimate
#                 (areas, fringe and sidewall from the tech file; verify/capest.py)
#   pex-damage    tests/cases/pexdamage/: a damaged set-up (a one-line edit of a copy of
#                 sim/pex.tcl / tcl/pex.tcl, run in the case's folder) or an edited copy
#                 of a netlist must fail the named gate with the expected text; bad input
#                 must stop capcheck with a one-line error
# On: every cell (cells.list, array.list, bd.list), the kit's hd inv_1 / nand2_1 and every
# macro (STRUCTS, BD_ARRAYS).  One KLayout or Magic at a time per result; work folders
# $(B)/capcheck/<check>/<design>/ (table.txt: net, C-only, RC, estimate, ratios).
#   make pexcheck     just these results
CAP_SRC     := verify/capcheck.py verify/capest.py cells/cells.list cells/array.list cells/bd.list
CAP_CELLS   := $(CELLS) $(ARRAY_CELLS)
CAP_KIT     := hd_inv_1 hd_nand2_1
CAP_MACROS  := $(STRUCTS) $(BD_ARRAYS)
CAP_DESIGNS := $(CAP_CELLS) $(BD_CELLS) $(CAP_KIT) $(CAP_MACROS)
PEX_DAMAGE  := $(basename $(notdir $(wildcard tests/cases/pexdamage/*.txt)))
CAPCHECK     = python3 verify/capcheck.py
CAP_ARGS     = $(B) --macros "$(CAP_MACROS)"
PEX_RESULTS := \
  $(CAP_DESIGNS:%=$(T)/pex-complete/%.result) $(CAP_DESIGNS:%=$(T)/pex-estimate/%.result) \
  $(PEX_DAMAGE:%=$(T)/pex-damage/%.result)
RESULTS += $(PEX_RESULTS)

# each design's extraction target (how it is made is not changed here)
CAP_OK := $(CAP_CELLS:%=$(B)/pex/%.ok) $(BD_CELLS:%=$(BDW)/pex/%.ok) $(KIT_PEX) $(CAP_MACROS:%=$(SB)/%/pex/.ok)

.PHONY: pexcheck
pexcheck: $(PEX_RESULTS)
	@verify/summary.sh $^

define CAP_RULES
$$(patsubst %,$(T)/pex-complete/%.result,$(1)): $(T)/pex-complete/%.result: $(2) $(CAP_SRC)
	@$$(REC) $$(CAPCHECK) complete $$* $$(CAP_ARGS)
$$(patsubst %,$(T)/pex-estimate/%.result,$(1)): $(T)/pex-estimate/%.result: $(2) $(CAP_SRC)
	@$$(REC) $$(CAPCHECK) estimate $$* $$(CAP_ARGS)
endef
$(eval $(call CAP_RULES,$(CAP_CELLS),$(B)/pex/%.ok))
$(eval $(call CAP_RULES,$(BD_CELLS),$(BDW)/pex/%.ok))
$(eval $(call CAP_RULES,$(CAP_KIT),$(B)/pex/%.ok))
$(eval $(call CAP_RULES,$(CAP_MACROS),$(SB)/%/pex/.ok))

# damage cases: on copies in $(B)/capcheck/pex-damage/<case>/; a set-up case runs Magic
# on the cell's .mag with the damaged copy of the set-up
$(T)/pex-damage/%.result: tests/cases/pexdamage/%.txt $(CAP_OK) $(CAP_SRC) $(PEX_SRC)
	@$(REC) $(CAPCHECK) damage $* $(CAP_ARGS)
# ==== end of extraction check ===========================================================
