# Wire RC of the stscl platform: the same metal stack as sky130hd, so ORFS's own
# sky130hd figures (its correlation; not a kit file) are used.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
