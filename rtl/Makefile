# rtl/Makefile -- TEDAC digital blocks: RTL sim, yosys synthesis, gate-level
# sim and the transistor-level ngspice check.  Kit files are referenced from
# $(PDK_ROOT), never copied.  Outputs go to $(BUILD) (not rtl/).
#   make -C rtl            # everything
#   make -C rtl BUILD=/tmp/x CORNER=ss VDD=1.62 spice
#   make -C rtl DEFS=-DNEVER_BLOCK BUILD=/tmp/nb ...   # planted fault
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
BUILD    ?= ../build/rtl
CORNER   ?= tt
VDD      ?= 1.8
DEFS     ?=
SCLIB    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIB      ?= $(SCLIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KITSPICE := $(SCLIB)/spice/sky130_fd_sc_hd.spice
KITV     := $(SCLIB)/verilog/primitives.v $(SCLIB)/verilog/sky130_fd_sc_hd.v
PDKLIB   := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
SPINIT   := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/spinit
IVFLAGS  := -g2012
GLFLAGS  := -DFUNCTIONAL -DUNIT_DELAY=\#0.1
TOPS     := tot_fsm trim_sr

.PHONY: all rtlsim synth glsim spice clean
all: rtlsim synth glsim spice

rtlsim: $(BUILD)
	for t in $(TOPS); do iverilog $(IVFLAGS) $(DEFS) -o $(BUILD)/$$t.rtl.vvp tb_$$t.v $$t.v && vvp -n $(BUILD)/$$t.rtl.vvp || exit 1; done

synth: $(TOPS:%=$(BUILD)/%_syn.spice)

$(BUILD)/%_syn.spice: %.v synth.ys net2spice.py | $(BUILD)
	sed -e 's|@SRC@|$<|' -e 's|@TOP@|$*|' -e 's|@DEFS@|$(DEFS)|' \
	    -e 's|@LIB@|$(LIB)|g' -e 's|@OUT@|$(BUILD)/$*|g' synth.ys > $(BUILD)/$*_synth.ys
	yosys -q -l $(BUILD)/$*_yosys.log -s $(BUILD)/$*_synth.ys
	python3 net2spice.py $(BUILD)/$*_syn.json $(KITSPICE) $@ --top $*

glsim: synth
	for t in $(TOPS); do iverilog $(IVFLAGS) $(GLFLAGS) -o $(BUILD)/$$t.gl.vvp tb_$$t.v $(BUILD)/$${t}_syn.v $(KITV) && vvp -n $(BUILD)/$$t.gl.vvp || exit 1; done

spice: $(BUILD)/tot_fsm_syn.spice
	mkdir -p $(BUILD)/spice_$(CORNER)
	sed -e 's|@PDKLIB@|$(PDKLIB)|' -e 's|@CORNER@|$(CORNER)|' -e 's|@DUT@|$(abspath $<)|' \
	    -e 's|@KITSPICE@|$(KITSPICE)|' -e 's|@VDD@|$(VDD)|g' tb_tot_fsm_tran.spice > $(BUILD)/spice_$(CORNER)/deck.spice
	cp $(SPINIT) $(BUILD)/spice_$(CORNER)/.spiceinit && echo 'set num_threads=1' >> $(BUILD)/spice_$(CORNER)/.spiceinit
	cd $(BUILD)/spice_$(CORNER) && ngspice -b deck.spice > deck.log 2>&1; grep '^TEDAC' $(BUILD)/spice_$(CORNER)/deck.log
	grep -q '^TEDAC tot_fsm_tran PASS' $(BUILD)/spice_$(CORNER)/deck.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
