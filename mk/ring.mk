# Ring-oscillator macros and the datasheet (issue 6).
#   make ring          rebuild the cells, the 28 ring macros (4 variants x 7 loads:
#                      Magic DRC, KLayout DRC, LVS), run the ngspice measurements on the
#                      extracted macros and cells, write build/ring/*.png and reports/datasheet.md
#   make ring-macros   only the macros (build/ring/<macro>/)
#   make ring-datasheet  measurements + datasheet from the built macros and cells
.PHONY: ring ring-macros ring-datasheet

ring: cells ring-macros ring-datasheet

ring-macros: $(STAMP)
	$(PYTHON) -m stscl.macros.ring build

ring-datasheet: $(STAMP)
	$(PYTHON) -m stscl.macros.datasheet all
