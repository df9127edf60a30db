* sky130_fd_sc_hd__dlclkp_2 CLK and GATE pin charge at transition 0.122474 ns, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dlclkp_2.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* ramps: 0.122474 ns 20-80 slew is a 0.204123 ns full ramp; rise from 1 ns, fall from 5 ns
vclk_drive clk_drive 0 pwl(0 0 1n 0 1.204123n 1.8 5n 1.8 5.204123n 0)
vgate_drive gate_drive 0 pwl(0 0 1n 0 1.204123n 1.8 5n 1.8 5.204123n 0)

* pin current through 0 V sources, positive into the pin
vclk_sense clk_drive clk 0
vgate_sense gate_drive gate 0

* CLK copy with GATE high, GATE copy with CLK low; 1 fF on GCLK as in the project's deck
xclk clk vpwr vgnd vgnd vpwr vpwr gclk_clk sky130_fd_sc_hd__dlclkp_2
cload_clk gclk_clk 0 0.001p
xgate vgnd gate vgnd vgnd vpwr vpwr gclk_gate sky130_fd_sc_hd__dlclkp_2
cload_gate gclk_gate 0 0.001p

.control
set num_threads=1
tran 5p 9n

* stimulus
meas tran hand_slew_clk_rise trig v(clk) val=0.36 rise=1 targ v(clk) val=1.44 rise=1
meas tran hand_slew_clk_fall trig v(clk) val=1.44 fall=1 targ v(clk) val=0.36 fall=1
meas tran hand_slew_gate_rise trig v(gate) val=0.36 rise=1 targ v(gate) val=1.44 rise=1
meas tran hand_slew_gate_fall trig v(gate) val=1.44 fall=1 targ v(gate) val=0.36 fall=1

* charge from 0.5 ns before each ramp
* The pin current keeps a tail of about 1 nA for tens of ns after a ramp, so each window runs 3.3 ns past its ramp.
meas tran hand_charge_clk_rise integ i(vclk_sense) from=0.5n to=4.5n
meas tran hand_charge_clk_fall integ i(vclk_sense) from=4.5n to=9n
meas tran hand_charge_gate_rise integ i(vgate_sense) from=0.5n to=4.5n
meas tran hand_charge_gate_fall integ i(vgate_sense) from=4.5n to=9n
.endc
.end
