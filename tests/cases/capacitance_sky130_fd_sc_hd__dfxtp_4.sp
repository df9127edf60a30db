* sky130_fd_sc_hd__dfxtp_4 CLK and D pin charge at transition 0.122474 ns, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dfxtp_4.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* ramps: 0.122474 ns 20-80 slew is a 0.204123 ns full ramp; rise from 1 ns, fall from 5 ns
vclk_drive clk_drive 0 pwl(0 0 1n 0 1.204123n 1.8 5n 1.8 5.204123n 0)
vd_drive d_drive 0 pwl(0 0 1n 0 1.204123n 1.8 5n 1.8 5.204123n 0)

* pin current through 0 V sources, positive into the pin
vclk_sense clk_drive clk 0
vd_sense d_drive d 0

* CLK copy with D low, D copy with CLK low; 1 fF on Q as in the project's deck
xclk clk vgnd vgnd vgnd vpwr vpwr q_clk sky130_fd_sc_hd__dfxtp_4
cload_clk q_clk 0 0.001p
xd vgnd d vgnd vgnd vpwr vpwr q_d sky130_fd_sc_hd__dfxtp_4
cload_d q_d 0 0.001p

.control
set num_threads=1
tran 5p 9n

* stimulus
meas tran hand_slew_clk_rise trig v(clk) val=0.36 rise=1 targ v(clk) val=1.44 rise=1
meas tran hand_slew_clk_fall trig v(clk) val=1.44 fall=1 targ v(clk) val=0.36 fall=1
meas tran hand_slew_d_rise trig v(d) val=0.36 rise=1 targ v(d) val=1.44 rise=1
meas tran hand_slew_d_fall trig v(d) val=1.44 fall=1 targ v(d) val=0.36 fall=1

* charge from 0.5 ns before each ramp
* The pin current keeps a tail of about 1 nA for tens of ns after a ramp, so each window runs 3.3 ns past its ramp.
meas tran hand_charge_clk_rise integ i(vclk_sense) from=0.5n to=4.5n
meas tran hand_charge_clk_fall integ i(vclk_sense) from=4.5n to=9n
meas tran hand_charge_d_rise integ i(vd_sense) from=0.5n to=4.5n
meas tran hand_charge_d_fall integ i(vd_sense) from=4.5n to=9n
.endc
.end
