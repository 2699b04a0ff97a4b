# ==== Liberty views (issue 7): char/, lib/ ==========================================
# char/char.py drives ngspice on the flat R+C extraction ($(B)/pex) of each cell, one
# run per corner x group of cells (`python3 char/char.py groups`; char/corners.cfg says
# which cells each corner has), so make -j spreads the groups.
#   make lib                      every lib/vibiasrings__<corner>.lib
#   make lib LIB_CORNERS="tt_025C_1v80"
# Checks (RESULTS): fresh (committed = regenerated), sta (OpenSTA read_liberty),
# libparse (liberty-parser, pinned, in $(B)/venv), resim (every file: an independent
# transient per cell at the middle and the four corners of its tables, at the corner the
# file's name states; delays within 10 %, transitions and internal power within 15 %; and
# the known answers of tests/fixtures/power/c-power.rows and tests/fixtures/trans/c-trans.rows), libbugs (a deliberate characterizer bug applied to a
# copy must make resim fail on the file the copy writes), pincap (every file: each input pin's capacitance
# within 10 % of an independent bench's range over the pin's switching states), leakage
# (every file: each state within 10 % of a DC operating point counting VPWR, VPB, VNB),
# constraints (every file with a flop: at each setup, hold, recovery and removal entry
# an independent bench must keep the CLK -> Q the file's table promises, and the
# known-answer rows of tests/fixtures/hold/c-hold.rows and tests/fixtures/setup/c-setup.rows),
# libdamage (a halved delay, swapped or shifted constraints, a dropped or scaled pin
# capacitance, a scaled leakage must fail).
LIB_ALL      := $(shell awk '{sub(/\#.*/,"")} NF {print $$1}' char/corners.cfg)
LIB_CORNERS  ?= $(LIB_ALL)
# the build's LEF (pins, sizes), never the committed copy: make test writes no tracked file
LIB_SRC      := char/char.py char/cells.cfg char/corners.cfg sim/sim.py $(B)/lef/vibiasrings.lef
LIB_DAMAGE   := $(basename $(notdir $(wildcard tests/cases/libdamage/*.txt)))
# deliberate characterizer bugs (tests/fixtures/libbugs/CASE.patch), each on a copy:
# case:corner:group, the group of that corner the patched copy characterizes again
LIB_BUGS     := transition_swap:tt_025C_1v80:s1 ss_on_tt_models:ss_100C_1v60:s1 max_capacitance_min:tt_025C_1v80:s1
# deliberate check bugs: patch:case, the libdamage case whose limit the patch loosens
CHECK_BUGS   := resim_delay_limit_45:inv_1_fall_high resim_delay_limit_45:inv_1_fall_low
# the corners with a group that holds dfrtp_1 (char/char.py groups, below)
LIB_FF        = $(sort $(foreach g,$(LIB_GROUPS),$(if $(filter dfrtp_1,$(call lib_cells,$(g))),$(call lib_w,$(g),1))))
CONS_ROWS    := tests/fixtures/hold/c-hold.rows tests/fixtures/setup/c-setup.rows
# table points with known answers (the c-power and c-trans cases), each held to its file
TABLE_ROWS   := tests/fixtures/power/c-power.rows tests/fixtures/trans/c-trans.rows
LIBREQ       := char/requirements.txt
# One ngspice run per corner x group (char/char.py groups): words corner:group:cell,cell,...
LIB_GROUPS   := $(shell python3 char/char.py groups | awk '{c = $$3; for (i = 4; i <= NF; i++) c = c "," $$i; print $$1 ":" $$2 ":" c}')
lib_w = $(word $(2),$(subst :, ,$(1)))
lib_cells = $(subst $(comma), ,$(call lib_w,$(1),3))
comma := ,

.PHONY: lib
lib: $(LIB_CORNERS:%=lib/vibiasrings__%.lib)
all: lib $(B)/vtiming.ok

# The Verilog models' specify blocks (char/vtiming.py), from the tt file's middle table
# point: written into verilog/ by make, compared with a fresh Liberty file by make test.
VT_LIB       := vibiasrings__tt_025C_1v80.lib
VT_DAMAGE    := $(basename $(notdir $(wildcard tests/cases/vtimingdamage/*.txt)))
$(B)/vtiming.ok: lib/$(VT_LIB) char/vtiming.py char/resim.py
	@python3 char/vtiming.py write lib/$(VT_LIB) verilog && mkdir -p $(B) && touch $@

define LIB_GROUP_RULE
$(B)/char/$(call lib_w,$(1),1)/$(call lib_w,$(1),2).ok: $(foreach c,$(call lib_cells,$(1)),$(B)/pex/$(c).ok) $(LIB_SRC)
	@python3 char/char.py group $(call lib_w,$(1),1) $(call lib_w,$(1),2) $(B) && touch $$@
endef
$(foreach g,$(LIB_GROUPS),$(eval $(call LIB_GROUP_RULE,$(g))))

define LIB_CORNER_RULE
$(B)/lib/vibiasrings__$(1).lib: $(foreach g,$(filter $(1):%,$(LIB_GROUPS)),$(B)/char/$(1)/$(call lib_w,$(g),2).ok)
	@python3 char/char.py lib $(1) $(B) $$@
endef
$(foreach k,$(LIB_ALL),$(eval $(call LIB_CORNER_RULE,$(k))))

lib/%.lib: $(B)/lib/%.lib
	@mkdir -p lib && cp $< $@

# liberty-parser, the one Python package the project imports, pinned, in its own venv.
$(B)/venv/.ok: $(LIBREQ)
	@python3 -m venv $(B)/venv >/dev/null 2>&1 || { echo "error: python3 -m venv failed (install python3-venv)" >&2; exit 1; }
	@$(B)/venv/bin/pip install -q -r $(LIBREQ) >$(B)/venv.log 2>&1 || { echo "error: pip could not install $$(tr '\n' ' ' < $(LIBREQ))(see $(B)/venv.log)" >&2; exit 1; }
	@touch $@

LIB_RESULTS := \
  $(LIB_ALL:%=$(T)/fresh/vibiasrings__%.lib.result) \
  $(LIB_ALL:%=$(T)/sta/%.result) $(LIB_ALL:%=$(T)/libparse/%.result) \
  $(LIB_ALL:%=$(T)/resim/%.result) $(LIB_FF:%=$(T)/constraints/%.result) \
  $(foreach b,$(LIB_BUGS),$(T)/libbugs/$(firstword $(subst :, ,$(b))).result) \
  $(LIB_ALL:%=$(T)/pincap/%.result) $(LIB_ALL:%=$(T)/leakage/%.result) \
  $(LIB_DAMAGE:%=$(T)/libdamage/%.result) \
  $(foreach b,$(CHECK_BUGS),$(T)/checkbugs/$(subst :,-,$(b)).result) \
  $(T)/vtiming/check.result $(VT_DAMAGE:%=$(T)/vtiming/%.result)
RESULTS += $(LIB_RESULTS)

$(T)/fresh/vibiasrings__%.lib.result: $(B)/lib/vibiasrings__%.lib char/libfresh.sh ALWAYS
	@$(REC) char/libfresh.sh lib/vibiasrings__$*.lib $< "make lib"

$(T)/sta/%.result: $(B)/lib/vibiasrings__%.lib char/sta.sh
	@$(REC) char/sta.sh $< $(B)/sta/$*

$(T)/libparse/%.result: $(B)/lib/vibiasrings__%.lib $(B)/venv/.ok char/libparse.py
	@$(REC) $(B)/venv/bin/python char/libparse.py $<

$(T)/resim/%.result: $(B)/lib/vibiasrings__%.lib char/resim.py $(TABLE_ROWS) $(CELLS:%=$(B)/pex/%.ok)
	@$(REC) python3 char/resim.py $< $* $(B) $(B)/resim/$* $(TABLE_ROWS)

define LIB_BUG_RULE
$(T)/libbugs/$(call lib_w,$(1),1).result: tests/fixtures/libbugs/$(call lib_w,$(1),1).patch char/libbugs.sh char/resim.py $(B)/lib/vibiasrings__$(call lib_w,$(1),2).lib
	@$$(REC) char/libbugs.sh $(call lib_w,$(1),1) $(call lib_w,$(1),2) $(call lib_w,$(1),3) $(B)
endef
$(foreach b,$(LIB_BUGS),$(eval $(call LIB_BUG_RULE,$(b))))

# A deliberate bug in a check (tests/fixtures/checkbugs/PATCH.patch on a copy of char/)
# must let through a libdamage case the product catches: patch:case.
define CHECK_BUG_RULE
$(T)/checkbugs/$(call lib_w,$(1),1)-$(call lib_w,$(1),2).result: tests/fixtures/checkbugs/$(call lib_w,$(1),1).patch tests/cases/libdamage/$(call lib_w,$(1),2).txt char/checkbugs.sh char/resim.py $(B)/lib/vibiasrings__tt_025C_1v80.lib | $(T)/libdamage/$(call lib_w,$(1),2).result
	@$$(REC) char/checkbugs.sh $(call lib_w,$(1),1) tests/cases/libdamage/$(call lib_w,$(1),2).txt $(B)/lib/vibiasrings__tt_025C_1v80.lib tt_025C_1v80 $(B)
endef
$(foreach b,$(CHECK_BUGS),$(eval $(call CHECK_BUG_RULE,$(b))))

$(T)/vtiming/check.result: $(B)/lib/$(VT_LIB) char/vtiming.py char/resim.py $(wildcard verilog/*.v)
	@$(REC) python3 char/vtiming.py check $< verilog

$(T)/vtiming/%.result: tests/cases/vtimingdamage/%.txt $(B)/lib/$(VT_LIB) char/vtiming.py char/resim.py $(wildcard verilog/*.v)
	@$(REC) python3 char/vtiming.py damage $< $(B)/lib/$(VT_LIB) verilog $(B)/vtiming/$*

$(T)/pincap/%.result: $(B)/lib/vibiasrings__%.lib char/resim.py $(CELLS:%=$(B)/pex/%.ok)
	@$(REC) python3 char/resim.py --pincap $< $* $(B) $(B)/pincap/$*

$(T)/leakage/%.result: $(B)/lib/vibiasrings__%.lib char/resim.py $(CELLS:%=$(B)/pex/%.ok)
	@$(REC) python3 char/resim.py --leakage $< $* $(B) $(B)/leakage/$*

$(T)/constraints/%.result: $(B)/lib/vibiasrings__%.lib char/resim.py $(CONS_ROWS) $(B)/pex/dfrtp_1.ok
	@$(REC) python3 char/resim.py --constraints $< $* $(B) $(B)/constraints/$* $(CONS_ROWS)

# after the tt checks: a case reads their runs back (resim-cache), all but the one it changed
$(T)/libdamage/%.result: tests/cases/libdamage/%.txt $(B)/lib/vibiasrings__tt_025C_1v80.lib char/resim.py $(TABLE_ROWS) char/libparse.py $(B)/venv/.ok $(CELLS:%=$(B)/pex/%.ok) | $(T)/constraints/tt_025C_1v80.result $(T)/resim/tt_025C_1v80.result $(T)/pincap/tt_025C_1v80.result $(T)/leakage/tt_025C_1v80.result
	@$(REC) python3 char/resim.py --damage $< $(B)/lib/vibiasrings__tt_025C_1v80.lib tt_025C_1v80 $(B) $(B)/libdamage/$* $(TABLE_ROWS)
# ==== end of Liberty views ===========================================================
