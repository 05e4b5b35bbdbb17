# Block place and route (issue 7): see stscl/flow/run.py.
#   make block        the small block stscl_wake: OpenROAD, OpenSTA, Magic/KLayout DRC, LVS, ngspice -> reports/block.md
#   make block-big    the >= 200-gate scaling block (bias cell per cluster) -> reports/block_big.md (not in CI)
BLOCK_GATES ?= 200
BLOCK_CLUSTER ?= 20

.PHONY: block block-big
block: $(STAMP)
	$(PYTHON) -m stscl.flow

block-big: $(STAMP)
	$(PYTHON) -m stscl.flow big $(BLOCK_GATES) $(BLOCK_CLUSTER)
