* sky130_fd_sc_hd__dlxtp_1 GATE to Q at g63, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dlxtp_1.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* gate: 1.5 ns 20-80 slew is a 2.5 ns full ramp; rises centred at 4, 14 and 24 ns
vgate gate 0 pwl(0 0 2.75n 0 5.25n 1.8 7.75n 1.8 10.25n 0 12.75n 0 15.25n 1.8 17.75n 1.8 20.25n 0
+ 22.75n 0 25.25n 1.8 27.75n 1.8 30.25n 0)

* data: 0, 1, 0 at the three rises, moved while the gate is low
vd d 0 pwl(0 0 11.49n 0 11.51n 1.8 21.49n 1.8 21.51n 0)

* the same values moved while the gate is high, for the wrong state
vd_open d_open 0 pwl(0 0 16.49n 0 16.51n 1.8 26.49n 1.8 26.51n 0)

xright d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cq q 0 0.00895062p
xopen d_open gate vgnd vgnd vpwr vpwr q_open sky130_fd_sc_hd__dlxtp_1
cq_open q_open 0 0.00895062p

.control
set num_threads=1
tran 5p 33n

* stimulus
meas tran hb_clock_slew trig v(gate) val=0.36 td=11.5n rise=1 targ v(gate) val=1.44 td=11.5n rise=1

* right edges
meas tran hb_delay_rise trig v(gate) val=0.9 td=11.5n rise=1 targ v(q) val=0.9 td=11.5n rise=1
meas tran hb_delay_fall trig v(gate) val=0.9 td=21.5n rise=1 targ v(q) val=0.9 td=21.5n fall=1
meas tran hb_slew_rise trig v(q) val=0.36 td=11.5n rise=1 targ v(q) val=1.44 td=11.5n rise=1
meas tran hb_slew_fall trig v(q) val=1.44 td=21.5n fall=1 targ v(q) val=0.36 td=21.5n fall=1

* swapped edge: Q timed from the gate fall that follows each capture
meas tran hb_swapped_rise trig v(gate) val=0.9 td=16.5n fall=1 targ v(q) val=0.9 td=16.5n rise=1
meas tran hb_swapped_fall trig v(gate) val=0.9 td=26.5n fall=1 targ v(q) val=0.9 td=26.5n fall=1

* wrong state: data moved while the gate is high
meas tran hb_wrong_rise trig v(gate) val=0.9 td=11.5n rise=1 targ v(q_open) val=0.9 td=11.5n rise=1
meas tran hb_wrong_fall trig v(gate) val=0.9 td=21.5n rise=1 targ v(q_open) val=0.9 td=21.5n fall=1
.endc
.end
