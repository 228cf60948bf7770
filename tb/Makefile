# The logic's self-checking Icarus benches, and the sequencer's d_cosim build for ngspice.
#   make -C tb logic   compile and run tb/seq_tb.sv (sequencer) and tb/code_tb.sv
#                      (frequency-code row) through tb/run_logic.sh; prints
#                      failures, unknown_outputs and cpu_s summed over both, and
#                      exits non-zero when a bench cannot run or does not reach its end
#   make -C tb cosim   compile tb/vastapline_seq_cosim.sv (the sequencer behind one
#                      input and one output vector) to build/cosim/vastapline_seq.vvp,
#                      which benches/seq_cosim.inc loads through ngspice's d_cosim
# Needs Icarus Verilog. ngspice's ivlng runs the .vvp in its own libvvp, which reads
# only files written by the same Icarus version: the cosim target checks that.
ROOT     := $(abspath ..)
IVERILOG ?= iverilog
LIBVVP   ?= /usr/local/lib/ngspice/libvvp.so
RTL      := $(ROOT)/rtl/vastapline_seq.sv
COSIM    := $(ROOT)/build/cosim/vastapline_seq.vvp

.PHONY: logic cosim
logic:
	bash ./run_logic.sh

cosim:
	mkdir -p $(dir $(COSIM))
	rm -f $(COSIM) $(COSIM).tmp
	$(IVERILOG) -g2012 -Wall -s vastapline_seq_cosim -o $(COSIM).tmp vastapline_seq_cosim.sv $(RTL)
	v=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $(COSIM).tmp); \
	if [ -z "$$v" ] || [ ! -f "$(LIBVVP)" ] || ! grep -aqF "$$v" "$(LIBVVP)"; then \
	  echo "cosim: $(IVERILOG) writes Icarus '$$v', which $(LIBVVP) (ngspice's d_cosim) cannot run" >&2; \
	  rm -f $(COSIM).tmp; exit 1; \
	fi
	mv $(COSIM).tmp $(COSIM)
