"""STSCL standard cells for SKY130 (sky130A), abutting sky130_fd_sc_hd."""
