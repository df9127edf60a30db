# side misspelt in the second state
[cells.sky130_fd_sc_hd__sdfxtp_1]
arc = "clk_q"
related = "CLK"
output = "Q"

[[cells.sky130_fd_sc_hd__sdfxtp_1.states]]
name = "sce0"
data = "D"
side = { SCE = 0, SCD = 0 }

[[cells.sky130_fd_sc_hd__sdfxtp_1.states]]
name = "sce1"
data = "SCD"
sides = { SCE = 1, D = 0 }
