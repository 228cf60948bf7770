# The logic's self-checking Icarus benches, and the logic's d_cosim build for ngspice.
#   make -C tb logic   compile and run tb/seq_tb.sv (sequencer) and tb/code_tb.sv
#                      (frequency-code row) through tb/run_logic.sh; prints
#                      failures, unknown_outputs and cpu_s summed over both, and
#                      exits non-zero when a bench cannot run or does not reach its end
#   make -C tb cosim   compile tb/vastapline_logic_cosim.sv (rtl/vastapline_logic.sv:
#                      the sequencer and the frequency-code row, behind one input and
#                      one output vector) to build/cosim/vastapline_logic.vvp, which
#                      benches/logic_cosim.inc loads through ngspice's d_cosim
# Needs Icarus Verilog. ngspice's ivlng runs the .vvp in its own libvvp, which reads
# only files written by the same Icarus version: the cosim target checks that.
ROOT     := $(abspath ..)
IVERILOG ?= iverilog
LIBVVP   ?= /usr/local/lib/ngspice/libvvp.so
RTL      := $(ROOT)/rtl/vastapline_logic.sv $(ROOT)/rtl/vastapline_seq.sv $(ROOT)/rtl/vastapline_code.sv
COSIM    := $(ROOT)/build/cosim/vastapline_logic.vvp

.PHONY: logic cosim
logic:
	bash ./run_logic.sh

cosim:
	mkdir -p $(dir $(COSIM))
	rm -f $(COSIM) $(COSIM).tmp
	$(IVERILOG) -g2012 -Wall -s vastapline_logic_cosim -o $(COSIM).tmp vastapline_logic_cosim.sv $(RTL)
	v=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $(COSIM).tmp); \
	if [ -z "$$v" ] || [ ! -f "$(LIBVVP)" ] || ! grep -aqF "$$v" "$(LIBVVP)"; then \
	  echo "cosim: $(IVERILOG) writes Icarus '$$v', which $(LIBVVP) (ngspice's d_cosim) cannot run" >&2; \
	  rm -f $(COSIM).tmp; exit 1; \
	fi
	mv $(COSIM).tmp $(COSIM)
