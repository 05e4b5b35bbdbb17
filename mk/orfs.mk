# The OpenROAD-flow-scripts platform of the library (issue 14): platform/stscl, stscl/flow/orfs.py.
#   make platform           build/platform/: the cells' detailed LEF and GDS that platform/stscl reads
#   make orfs TOP=<module>  build/synth/<TOP>/<TOP>.v (from `make synth`) through ORFS to a routed GDS
#                           (build/orfs/<TOP>/results/stscl/<TOP>/base/6_final.gds)
.PHONY: platform orfs
platform: cells
	$(PYTHON) -m stscl.flow.orfs --prepare

orfs: $(STAMP)
	@test -n "$(TOP)" || { echo "usage: make orfs TOP=<module> (after make synth)" >&2; exit 2; }
	$(PYTHON) -m stscl.flow.orfs $(TOP)
