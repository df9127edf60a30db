* sky130_fd_sc_hd__edfxtp_1 CLK to Q at g36, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__edfxtp_1.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clock: 0.122474 ns 20-80 slew is a 0.204123 ns full ramp; rises centred at 2, 12 and 22 ns
* The 5 ns phases let Q settle under the largest load before the next clock edge.
vclk clk 0 pwl(0 0 1.897938n 0 2.102062n 1.8 6.897938n 1.8 7.102062n 0 11.897938n 0 12.102062n 1.8
+ 16.897938n 1.8 17.102062n 0 21.897938n 0 22.102062n 1.8 26.897938n 1.8 27.102062n 0)

* data: 0, 1, 0 at the three rises, moved in the low phase
vd d 0 pwl(0 0 9.49n 0 9.51n 1.8 19.49n 1.8 19.51n 0)

* DE high, and low on the second copy
xright clk d vpwr vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
cq q 0 0.171214p
xhold clk d vgnd vgnd vgnd vpwr vpwr q_hold sky130_fd_sc_hd__edfxtp_1
cq_hold q_hold 0 0.171214p

.control
set num_threads=1
tran 5p 30n

* stimulus
meas tran hb_clock_slew trig v(clk) val=0.36 td=9.5n rise=1 targ v(clk) val=1.44 td=9.5n rise=1

* right edges
meas tran hb_delay_rise trig v(clk) val=0.9 td=9.5n rise=1 targ v(q) val=0.9 td=9.5n rise=1
meas tran hb_delay_fall trig v(clk) val=0.9 td=19.5n rise=1 targ v(q) val=0.9 td=19.5n fall=1
meas tran hb_slew_rise trig v(q) val=0.36 td=9.5n rise=1 targ v(q) val=1.44 td=9.5n rise=1
meas tran hb_slew_fall trig v(q) val=1.44 td=19.5n fall=1 targ v(q) val=0.36 td=19.5n fall=1

* swapped edge: Q timed from the clock fall that follows each capture
meas tran hb_swapped_rise trig v(clk) val=0.9 td=14.5n fall=1 targ v(q) val=0.9 td=14.5n rise=1
meas tran hb_swapped_fall trig v(clk) val=0.9 td=24.5n fall=1 targ v(q) val=0.9 td=24.5n fall=1

* wrong state: DE low
meas tran hb_wrong_rise trig v(clk) val=0.9 td=9.5n rise=1 targ v(q_hold) val=0.9 td=9.5n rise=1
meas tran hb_wrong_fall trig v(clk) val=0.9 td=19.5n rise=1 targ v(q_hold) val=0.9 td=19.5n fall=1
.endc
.end
