* sky130_fd_sc_hd__dlclkp_2 CLK to GCLK at g63, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dlclkp_2.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clock: 1.5 ns 20-80 slew is a 2.5 ns full ramp; rises centred at 4, 14 and 24 ns, falls at 9, 19 and 29 ns
vclk clk 0 pwl(0 0 2.75n 0 5.25n 1.8 7.75n 1.8 10.25n 0 12.75n 0 15.25n 1.8 17.75n 1.8 20.25n 0
+ 22.75n 0 25.25n 1.8 27.75n 1.8 30.25n 0)

* GATE high, and low on the second copy
xright clk vpwr vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2
cgclk gclk 0 0.0121599p
xclosed clk vgnd vgnd vgnd vpwr vpwr gclk_closed sky130_fd_sc_hd__dlclkp_2
cgclk_closed gclk_closed 0 0.0121599p

.control
set num_threads=1
tran 5p 33n

* stimulus
meas tran hb_clock_slew trig v(clk) val=0.36 td=11.5n rise=1 targ v(clk) val=1.44 td=11.5n rise=1

* right edges: GCLK rise from the CLK rise at 14 ns, GCLK fall from the CLK fall at 19 ns
meas tran hb_delay_rise trig v(clk) val=0.9 td=11.5n rise=1 targ v(gclk) val=0.9 td=11.5n rise=1
meas tran hb_delay_fall trig v(clk) val=0.9 td=16.5n fall=1 targ v(gclk) val=0.9 td=16.5n fall=1
meas tran hb_slew_rise trig v(gclk) val=0.36 td=11.5n rise=1 targ v(gclk) val=1.44 td=11.5n rise=1
meas tran hb_slew_fall trig v(gclk) val=1.44 td=16.5n fall=1 targ v(gclk) val=0.36 td=16.5n fall=1

* swapped edge: GCLK rise from the CLK fall at 19 ns, GCLK fall from the CLK rise at 24 ns
meas tran hb_swapped_rise trig v(clk) val=0.9 td=16.5n fall=1 targ v(gclk) val=0.9 td=16.5n rise=1
meas tran hb_swapped_fall trig v(clk) val=0.9 td=21.5n rise=1 targ v(gclk) val=0.9 td=21.5n fall=1

* wrong state: GATE low
meas tran hb_wrong_rise trig v(clk) val=0.9 td=11.5n rise=1 targ v(gclk_closed) val=0.9 td=11.5n rise=1
meas tran hb_wrong_fall trig v(clk) val=0.9 td=16.5n fall=1 targ v(gclk_closed) val=0.9 td=16.5n fall=1
.endc
.end
