# seq.mk: the sequencer's build and tests (make -f rtl/seq.mk seq-test, or from the Makefile)
# seq-vvp: the vvp for d_cosim and copies of ngspice's Icarus shim; seq-gl: the netlist as kit
# cells; seq-test: the Icarus benches on the RTL and the netlist, and the converter's tests
# the kit's cell models are read where they lie, never copied
SEQ_ROOT    := $(patsubst %/,%,$(dir $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))))
SEQ_BUILD   := $(SEQ_ROOT)/build/seq
SEQ_RTL     := $(SEQ_ROOT)/rtl/devarc_seq.sv
SEQ_TB      := $(SEQ_ROOT)/rtl/tb
SEQ_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELLS_V := $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_LIB     := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_SPICE   := $(SEQ_KIT)/spice/sg13g2_stdcell.spice

# Icarus 13 from PATH (vvp files are tied to the libvvp that runs them: both come from Icarus 13)
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys
PYTHON      ?= python3
# ngspice's code-model directory (ivlng.so, ivlng.vpi; here also libvvp.so): beside ngspice's bin
NGSPICE_LIBDIR ?= $(abspath $(dir $(shell command -v ngspice))/../lib/ngspice)

SEQ_IVFLAGS := -g2012 -Wall
# iverilog OUT ARGS: the kit's models draw many "sorry"/warning lines about their specify blocks
# (not used: zero-delay models); show only the messages about the project's files
seq_iverilog = $(IVERILOG) $(SEQ_IVFLAGS) -o $(1) $(2) 2> $(1).msg || { cat $(1).msg; exit 1; }; \
	grep -v '^$(SEQ_KIT)/' $(1).msg || true

.PHONY: seq-vvp seq-gl seq-test

seq-vvp: $(SEQ_BUILD)/devarc_seq.vvp $(SEQ_BUILD)/ivlng.so $(SEQ_BUILD)/ivlng.vpi $(SEQ_BUILD)/libvvp.so

# -s: the one top module that the shim takes its ports from (the kit file holds many modules)
$(SEQ_BUILD)/devarc_seq.vvp: $(SEQ_RTL) | $(SEQ_BUILD)
	$(call seq_iverilog,$@,-s devarc_seq $(SEQ_RTL) $(SEQ_CELLS_V))

$(SEQ_BUILD)/ivlng.so $(SEQ_BUILD)/ivlng.vpi $(SEQ_BUILD)/libvvp.so: $(SEQ_BUILD)/%: | $(SEQ_BUILD)
	@test -f $(NGSPICE_LIBDIR)/$* || { echo "seq: $(NGSPICE_LIBDIR)/$* not found (NGSPICE_LIBDIR)"; exit 1; }
	cp $(NGSPICE_LIBDIR)/$* $@

seq-gl: $(SEQ_BUILD)/devarc_seq_gl.sp

$(SEQ_BUILD)/devarc_seq_gl.v: $(SEQ_RTL) $(SEQ_ROOT)/rtl/devarc_seq_synth.tcl | $(SEQ_BUILD)
	cd $(SEQ_ROOT) && SEQ_LIB=$(SEQ_LIB) SEQ_RTL=$(SEQ_RTL) SEQ_OUT=$@ \
	  $(YOSYS) -q -l $(SEQ_BUILD)/synth.log -c rtl/devarc_seq_synth.tcl
	@grep -E 'Chip area' $(SEQ_BUILD)/synth.log || true

$(SEQ_BUILD)/devarc_seq_gl.sp: $(SEQ_BUILD)/devarc_seq_gl.v $(SEQ_ROOT)/tools/gl2spice.py
	$(PYTHON) $(SEQ_ROOT)/tools/gl2spice.py $< $(SEQ_SPICE) $@ --top devarc_seq --name devarc_seq_gl

# one bench, one design: $(call seq_sim,bench,design files,extra flags,tag)
define seq_sim
	$(call seq_iverilog,$(SEQ_BUILD)/$(1)_$(4).vvp,$(3) -s $(1) $(SEQ_TB)/$(1).sv $(2) $(SEQ_CELLS_V))
	@$(VVP) -n $(SEQ_BUILD)/$(1)_$(4).vvp > $(SEQ_BUILD)/$(1)_$(4).log; rc=$$?; \
	  grep -E '^(failures|unknown_outputs) = ' $(SEQ_BUILD)/$(1)_$(4).log | sed 's/^/$(1) $(4): /'; \
	  test $$rc -eq 0 && ! grep -qE '^(failures|unknown_outputs) = [^0]' $(SEQ_BUILD)/$(1)_$(4).log \
	    && grep -q '^failures = 0$$' $(SEQ_BUILD)/$(1)_$(4).log \
	    || { echo "seq-test: $(1) on $(4) failed, see $(SEQ_BUILD)/$(1)_$(4).log"; exit 1; }
endef

seq-test: $(SEQ_BUILD)/devarc_seq_gl.v | $(SEQ_BUILD)
	$(call seq_sim,tb_devarc_seq,$(SEQ_RTL),,rtl)
	$(call seq_sim,tb_devarc_seq_reset,$(SEQ_RTL),,rtl)
	$(call seq_sim,tb_devarc_seq,$(SEQ_BUILD)/devarc_seq_gl.v,-DGL -Wno-timescale,gl)
	$(call seq_sim,tb_devarc_seq_reset,$(SEQ_BUILD)/devarc_seq_gl.v,-DGL -Wno-timescale,gl)
	cd $(SEQ_ROOT) && $(PYTHON) -m unittest -q tests/test_gl2spice.py

$(SEQ_BUILD):
	mkdir -p $@
