# RTL synthesis onto the library (issue 14): see stscl/synth/run.py.
#   make synth RTL=<file.v> TOP=<module>   -> build/synth/<TOP>/<TOP>.v (structural, this library's cells)
#   make synth-check RTL=<file.v> TOP=<module> [CLOCK=<port>]  also simulates it against the RTL (iverilog,
#                         random vectors; a clocked design is clocked once a vector: CLOCK, else the port
#                         whose converters drive the flip-flops' CLK pairs)
# SYNTH_CLUSTER=<n>: cells per bias cell (default: stscl.synth.run.CLUSTER)
.PHONY: synth synth-check
synth: $(STAMP)
	@test -n "$(RTL)" -a -n "$(TOP)" || { echo "usage: make synth RTL=<file.v> TOP=<module>" >&2; exit 2; }
	$(PYTHON) -m stscl.synth $(RTL) --top $(TOP) $(if $(SYNTH_CLUSTER),--cluster $(SYNTH_CLUSTER))

synth-check: synth
	$(PYTHON) -m stscl.synth.equiv $(RTL) --top $(TOP) $(if $(CLOCK),--clock $(CLOCK))
