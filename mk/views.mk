# Views that a flow reads (issue 5): Liberty from ngspice on the extracted
# cells, Verilog models with specify delays from that Liberty, OpenSTA check.
#   make views          regenerate views/lib/*.lib, views/lib/stscl_counts.json (each deck's ngspice work)
#                       and views/verilog/*.v (needs build/: `make cells`)
#   make views-verilog  only the Verilog models (from the committed Liberty)
#   make sta            OpenSTA reads both Liberty files and times tests/cases/sta_block.v
#   make pexcheck       post-extraction logic check table (every cell, tt and ss)
#   make libcheck       the independent bench's fixed list on the nominal and three corner Liberty files,
#                       reports/libcheck.md (stscl/verify/libcheck.py)
.PHONY: views views-lib views-verilog sta pexcheck libcheck
LIBCHECK_JOBS ?= $(shell nproc)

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

libcheck: $(STAMP)
	$(PYTHON) -m stscl.verify.libcheck --report --workers $(LIBCHECK_JOBS)
