# The routed, extracted block against its RTL in ngspice: stscl/flow/rtlcheck.py.
#   make rtlcheck RTL=<file.v> TOP=<module> [N=40] [CORNER=tt] [CLOCK=<port>] [RESET=<port>[:0|1]|none]
#                 [RESET_P=0.005] [VECTORS=<file>]
#                 after `make synth` and `make orfs TOP=<module> SIGNOFF=1` (the extraction it reads);
#                 progress while ngspice runs, one verdict line; ngspice's log, the deck and the details
#                 in build/orfs/<TOP>/rtlcheck/
.PHONY: rtlcheck
rtlcheck: $(STAMP)
	@test -n "$(RTL)" -a -n "$(TOP)" || { echo "usage: make rtlcheck RTL=<file.v> TOP=<module> (after make orfs SIGNOFF=1)" >&2; exit 2; }
	$(PYTHON) -m stscl.flow.rtlcheck $(RTL) --top $(TOP) $(if $(N),-n $(N)) $(if $(CORNER),--corner $(CORNER)) \
	    $(if $(CLOCK),--clock $(CLOCK)) $(if $(RESET),--reset $(RESET)) $(if $(RESET_P),--reset-p $(RESET_P)) \
	    $(if $(VECTORS),--vectors $(VECTORS))
