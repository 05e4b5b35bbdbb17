# Views that a flow reads (issue 5): Liberty from ngspice on the extracted
# cells, Verilog models with specify delays from that Liberty, OpenSTA check.
#   make views          regenerate views/lib/*.lib, views/lib/stscl_counts.json (each deck's ngspice work)
#                       and views/verilog/*.v (needs build/: `make cells`)
#   make views-verilog  only the Verilog models (from the committed Liberty)
#   make sta            OpenSTA reads both Liberty files and times tests/cases/sta_block.v
#   make pexcheck       post-extraction logic check table (every cell, tt and ss)
.PHONY: views views-lib views-verilog sta pexcheck

views: $(STAMP)
	$(PYTHON) -m stscl.characterize.charlib
	$(PYTHON) -m stscl.views.verilog

views-lib: $(STAMP)
	$(PYTHON) -m stscl.characterize.charlib

views-verilog: $(STAMP)
	$(PYTHON) -m stscl.views.verilog

sta: $(STAMP)
	$(PYTHON) -m stscl.flow.sta

pexcheck: $(STAMP)
	$(PYTHON) -m stscl.characterize.pexcheck
