# ----------------------------------------------------------------------
# Makefile    Builds netlists, co-simulation library and runs
# ----------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PDK       := ihp-sg13g2
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD     := build
NETLIST   := $(BUILD)/netlist

LEAF_SCH  := $(wildcard design/*/*.sch)
LEAF_NET  := $(foreach s,$(LEAF_SCH),$(NETLIST)/$(notdir $(basename $(s))).spice)

export PDK_ROOT PDK

# Magic stops with a segmentation fault when HOME is unset, so an unset
# HOME gets a fresh folder of its own.
ifeq ($(strip $(HOME)),)
export HOME := $(shell mktemp -d)
endif

.PHONY: all netlists cosim ctrl layout sweep test signoff clean
.PHONY: transitions sweep-mismatch crossings

# A failed converter must not leave a file that looks up to date.
.DELETE_ON_ERROR:

all: netlists cosim ctrl layout

netlists: $(LEAF_NET) $(NETLIST)/ladder.spice $(BUILD)/rtl/wake_cycles.spice

# ----------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------

# xschem exits 1 without a netlist when HOME has no .xschem folder.
.SECONDEXPANSION:
$(NETLIST)/%.spice: design/$$*/$$*.sch
	@mkdir -p $(NETLIST) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST) -N $*.spice $<
	@test -s $@

# The drawn ladder is checked against its upper level with the row in it
$(NETLIST)/ladder.spice: design/ladder/ladder.spice $(NETLIST)/ladder_row.spice
	cat $^ > $@

# The converter and wake decks read the controller's wake count.
WAKE_RE   := ^[^/]*\<parameter[[:space:]]+int[[:space:]]+unsigned[[:space:]]+WAKE_CYCLES[[:space:]]*=[[:space:]]*([0-9]+)\>.*

$(BUILD)/rtl/wake_cycles.spice: rtl/lairs_ctrl.sv
	@mkdir -p $(dir $@)
	@grep -Eq '$(WAKE_RE)' $< || { echo "$<: no WAKE_CYCLES parameter" >&2; exit 1; }
	sed -nE 's/$(WAKE_RE)/.param wake_cycles = \1/p' $< | head -n 1 > $@
	@test -s $@

# ----------------------------------------------------------------------
# Controller library for d_cosim
# ----------------------------------------------------------------------

COSIM     := $(BUILD)/cosim/lairs_cosim.so
RTL       := rtl/lairs_ctrl.sv sim/cosim/lairs_cosim.v

cosim: $(COSIM)

# vlnggen builds in the working folder and names the library after the
# top module.
$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen -- --top-module lairs_cosim \
	    $(abspath sim/cosim/lairs_cosim.v) $(abspath rtl/lairs_ctrl.sv)
	@test -s $@

# ----------------------------------------------------------------------
# Controller on kit cells for the power bench
# ----------------------------------------------------------------------

STDCELL   := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL      := $(BUILD)/ctrl/lairs_ctrl.spice

ctrl: $(CTRL)

# The mapped netlist is proven equal to the RTL before it is converted.
$(CTRL): rtl/lairs_ctrl.sv sim/power/ctrl_spice.py
	@mkdir -p $(dir $@)
	yosys -q -l $(dir $@)synth.log -p "read_slang rtl/lairs_ctrl.sv --top lairs_ctrl; \
	    read_liberty -lib $(LIBERTY); synth -top lairs_ctrl -flatten; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    opt_clean -purge; check -assert; tee -q -o $(dir $@)stat.txt stat -liberty $(LIBERTY); \
	    write_json $(dir $@)lairs_ctrl.json; write_verilog -noattr $(dir $@)lairs_ctrl.v"
	yosys -q -l $(dir $@)equiv.log -p "read_slang rtl/lairs_ctrl.sv --top lairs_ctrl; \
	    proc; rename lairs_ctrl gold; read_liberty -ignore_miss_func $(LIBERTY); \
	    read_verilog $(dir $@)lairs_ctrl.v; rename lairs_ctrl gate; flatten gate; \
	    async2sync; dffunmap; equiv_make gold gate equiv; hierarchy -top equiv; \
	    equiv_simple -seq 5; equiv_induct; equiv_status -assert"
	python3 sim/power/ctrl_spice.py $(dir $@)lairs_ctrl.json \
	    $(STDCELL)/spice/sg13g2_stdcell.spice > $@

# ----------------------------------------------------------------------
# Layouts from Magic
# ----------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN     := comparator ladder_row ladder
LAYOUTS   := $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell)/$(cell).mag)

layout: $(LAYOUTS)

# The generator names each device cell by a hash of its sizes, so each
# cell's folder is emptied first to drop cells of old sizes.
$(BUILD)/layout/%.mag: design/$$(notdir $$*)/$$(notdir $$*).tcl $$(wildcard design/$$(notdir $$*)/*.py)
	rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    > $(dir $@)magic.log 2>&1 < /dev/null
	@test -s $@

$(BUILD)/layout/ladder/ladder.mag: $(BUILD)/layout/ladder_row/ladder_row.mag

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

CORNER    ?= tt
CORNERS   ?= tt,ss_hot,ss_cold,ff_cold
JOBS      ?= 4

sweep: all
	signoff sim signoff/lairs.toml sweep --corner $(CORNER)

# ----------------------------------------------------------------------
# Longer runs, outside CI
# ----------------------------------------------------------------------

transitions: all
	signoff sim signoff/lairs.toml transitions --corner $(CORNERS) \
	    --out $(BUILD)/transitions -j $(JOBS)

sweep-mismatch: all
	signoff sim sim/mismatch/mismatch.toml sweep_mismatch \
	    --out $(BUILD)/sweep-mismatch -j $(JOBS)

crossings: all
	signoff sim sim/crossings/crossings.toml startup wake phases shifter ladder offset noise stability delay \
	    --corner ff_hot_low,ss_cold_high --samples 2 --out $(BUILD)/crossings -j $(JOBS)
	signoff sim sim/crossings/crossings.toml phases shifter \
	    --corner sf_typ,fs_typ --out $(BUILD)/crossings-skew -j $(JOBS)

test: all
	verilator --lint-only -Wall rtl/lairs_ctrl.sv
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lairs.toml
	signoff run signoff/comparator.toml
	signoff run signoff/ladder_row.toml
	signoff run signoff/ladder.toml

clean:
	rm -rf $(BUILD)

