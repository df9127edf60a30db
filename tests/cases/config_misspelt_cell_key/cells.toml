# lvf_transitions misspelt
[cells.sky130_fd_sc_hd__dfrtp_1]
arc = "clk_q"
related = "CLK"
output = "Q"
data = "D"
lvf_transitons = [0, 3, 5, 6]
lvf_loads = [0, 3, 5, 6]
