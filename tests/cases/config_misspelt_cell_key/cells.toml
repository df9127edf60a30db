# lvf_transitions misspelt
[cells.sky130_fd_sc_hd__dfrtp_1]
template = "flop_clk_to_q.sp"
arc = "clk_q"
related = "CLK"
output = "Q"
data = "D"
lvf_transitons = [0, 3, 5, 6]
lvf_loads = [0, 3, 5, 6]
