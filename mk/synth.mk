# RTL synthesis onto the library: see stscl/synth/run.py.
#   make synth RTL=<file.v> TOP=<module> [UTIL=0.35]   -> build/synth/<TOP>/<TOP>.v (structural, this
#                         library's cells), its buffer trees sized on its own ORFS placement at UTIL
#                         (stscl/flow/sizing.py; make orfs then places it at the same UTIL)
#   make synth-check RTL=<file.v> TOP=<module> [CLOCK=<port>] [RESET=<port>[:0|1]|none] [RESET_P=0.005]
#                         [N=2000] [VECTORS=<file>]   also simulates it against the RTL (iverilog; random
#                         vectors with the reset asserted in the first and then in RESET_P of them, or a
#                         vector file; a clocked design is clocked once a vector: CLOCK, else the port
#                         whose converters drive the flip-flops' CLK pairs); one verdict line, details in
#                         build/synth/<TOP>/synth_check.txt (stscl/synth/equiv.py, stscl/synth/vectors.py)
# SYNTH_CLUSTER=<n>: cells per bias cell (default: stscl.synth.run.CLUSTER)
# ALLOW_LATCH=1: keep the latches left after optimisation (as scl_dlatch) instead of stopping
.PHONY: synth synth-check
synth: $(STAMP)
	@test -n "$(RTL)" -a -n "$(TOP)" || { echo "usage: make synth RTL=<file.v> TOP=<module>" >&2; exit 2; }
	$(PYTHON) -m stscl.flow.sizing $(RTL) --top $(TOP) $(if $(SYNTH_CLUSTER),--cluster $(SYNTH_CLUSTER)) \
	    $(if $(UTIL),--util $(UTIL)) $(if $(ALLOW_LATCH),--allow-latch)

synth-check: synth
	$(PYTHON) -m stscl.synth.equiv $(RTL) --top $(TOP) $(if $(CLOCK),--clock $(CLOCK)) $(if $(N),-n $(N)) \
	    $(if $(RESET),--reset $(RESET)) $(if $(RESET_P),--reset-p $(RESET_P)) $(if $(VECTORS),--vectors $(VECTORS))
