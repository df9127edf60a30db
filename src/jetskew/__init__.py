"""Moment-based variation data for sky130_fd_sc_hd sequential cells from ngspice Monte Carlo."""
