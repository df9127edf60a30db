* sky130_fd_sc_hd__dfrtp_1 CLK to Q at g63, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dfrtp_1.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clock: 1.5 ns 20-80 slew is a 2.5 ns full ramp; rises centred at 4, 14 and 24 ns
vclk clk 0 pwl(0 0 2.75n 0 5.25n 1.8 7.75n 1.8 10.25n 0 12.75n 0 15.25n 1.8 17.75n 1.8 20.25n 0
+ 22.75n 0 25.25n 1.8 27.75n 1.8 30.25n 0)

* data: 0, 1, 0 at the three rises, moved in the low phase
vd d 0 pwl(0 0 11.49n 0 11.51n 1.8 21.49n 1.8 21.51n 0)

* RESET_B high, and low on the second copy
xright clk d vpwr vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cq q 0 0.00935082p
xreset clk d vgnd vgnd vgnd vpwr vpwr q_reset sky130_fd_sc_hd__dfrtp_1
cq_reset q_reset 0 0.00935082p

.control
set num_threads=1
tran 5p 33n

* stimulus
meas tran hb_clock_slew trig v(clk) val=0.36 td=11.5n rise=1 targ v(clk) val=1.44 td=11.5n rise=1

* right edges
meas tran hb_delay_rise trig v(clk) val=0.9 td=11.5n rise=1 targ v(q) val=0.9 td=11.5n rise=1
meas tran hb_delay_fall trig v(clk) val=0.9 td=21.5n rise=1 targ v(q) val=0.9 td=21.5n fall=1
meas tran hb_slew_rise trig v(q) val=0.36 td=11.5n rise=1 targ v(q) val=1.44 td=11.5n rise=1
meas tran hb_slew_fall trig v(q) val=1.44 td=21.5n fall=1 targ v(q) val=0.36 td=21.5n fall=1

* swapped edge: Q timed from the clock fall that follows each capture
meas tran hb_swapped_rise trig v(clk) val=0.9 td=16.5n fall=1 targ v(q) val=0.9 td=16.5n rise=1
meas tran hb_swapped_fall trig v(clk) val=0.9 td=26.5n fall=1 targ v(q) val=0.9 td=26.5n fall=1

* wrong state: RESET_B low
meas tran hb_wrong_rise trig v(clk) val=0.9 td=11.5n rise=1 targ v(q_reset) val=0.9 td=11.5n rise=1
meas tran hb_wrong_fall trig v(clk) val=0.9 td=21.5n rise=1 targ v(q_reset) val=0.9 td=21.5n fall=1
.endc
.end
