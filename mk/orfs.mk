# The OpenROAD-flow-scripts platform of the library (issue 14): platform/stscl, stscl/flow/orfs.py.
#   make platform           build/platform/: the cells' detailed LEF and GDS that platform/stscl reads,
#                           from the cells `make` built (a missing cell is an error naming it)
#   make orfs TOP=<module> [SDC=<file.sdc>] [UTIL=0.35] [CLOCK=<port>] [PERIOD=<ns>] [SIGNOFF=1]
#                           build/synth/<TOP>/<TOP>.v (from `make synth`) through ORFS to a routed GDS
#                           (build/orfs/<TOP>/results/stscl/<TOP>/base/6_final.gds); the SDC is yours or
#                           written (stscl/flow/blocktiming.py: the clock on the clock port of a
#                           sequential netlist); SIGNOFF=1 adds Magic DRC, LVS and OpenSTA at tt and ss,
#                           and any timing violation fails it (one line naming the pin).
#                           Every argument is checked first (a bad one: one line `error: <TOP>: ...`, the
#                           last run in build/orfs/<TOP>/ untouched), the netlist too: refused unless the
#                           last `make synth` of TOP ended ok after every change of its RTL
#                           (build/synth/<TOP>/status.json).  The result goes into build/orfs/<TOP>/result.json,
#                           the failures one a line into failures.txt; the terminal gets one verdict line
#                           last.  The exit status is the flow's: non-zero on a bad argument or a failure.
.PHONY: platform orfs
platform: $(STAMP)
	$(PYTHON) -m stscl.flow.orfs --prepare

orfs: $(STAMP)
	@test -n "$(TOP)" || { echo "usage: make orfs TOP=<module> (after make synth)" >&2; exit 2; }
	$(PYTHON) -m stscl.flow.orfs $(TOP) $(if $(SDC),--sdc $(SDC)) $(if $(UTIL),--util $(UTIL)) \
	    $(if $(CLOCK),--clock $(CLOCK)) $(if $(PERIOD),--period $(PERIOD)) $(if $(SIGNOFF),--signoff)
