* sky130_fd_sc_hd__sdfxtp_1 CLK to Q at g33, both SCE levels, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clock: 0.122474 ns 20-80 slew is a 0.204123 ns full ramp; rises centred at 2, 6 and 10 ns
vclk clk 0 pwl(0 0 1.897938n 0 2.102062n 1.8 3.897938n 1.8 4.102062n 0 5.897938n 0 6.102062n 1.8
+ 7.897938n 1.8 8.102062n 0 9.897938n 0 10.102062n 1.8 11.897938n 1.8 12.102062n 0)

* data: 0, 1, 0 at the three rises, moved in the low phase
vdata data 0 pwl(0 0 4.99n 0 5.01n 1.8 8.99n 1.8 9.01n 0)

* pins      CLK D    SCD  SCE  VGND VNB  VPB  VPWR Q
xsce0       clk data vgnd vgnd vgnd vgnd vpwr vpwr q_sce0 sky130_fd_sc_hd__sdfxtp_1
xsce1       clk vgnd data vpwr vgnd vgnd vpwr vpwr q_sce1 sky130_fd_sc_hd__sdfxtp_1
xsce0_wrong clk data vgnd vpwr vgnd vgnd vpwr vpwr q_sce0_wrong sky130_fd_sc_hd__sdfxtp_1
xsce1_wrong clk vgnd data vgnd vgnd vgnd vpwr vpwr q_sce1_wrong sky130_fd_sc_hd__sdfxtp_1

* load 0.00902701 pF on each
cq_sce0 q_sce0 0 0.00902701p
cq_sce1 q_sce1 0 0.00902701p
cq_sce0_wrong q_sce0_wrong 0 0.00902701p
cq_sce1_wrong q_sce1_wrong 0 0.00902701p

.control
set num_threads=1
tran 5p 14n

* stimulus
meas tran hb_clock_slew trig v(clk) val=0.36 td=5n rise=1 targ v(clk) val=1.44 td=5n rise=1

* right edges, SCE low
meas tran hb_sce0_delay_rise trig v(clk) val=0.9 td=5n rise=1 targ v(q_sce0) val=0.9 td=5n rise=1
meas tran hb_sce0_delay_fall trig v(clk) val=0.9 td=9n rise=1 targ v(q_sce0) val=0.9 td=9n fall=1
meas tran hb_sce0_slew_rise trig v(q_sce0) val=0.36 td=5n rise=1 targ v(q_sce0) val=1.44 td=5n rise=1
meas tran hb_sce0_slew_fall trig v(q_sce0) val=1.44 td=9n fall=1 targ v(q_sce0) val=0.36 td=9n fall=1

* right edges, SCE high
meas tran hb_sce1_delay_rise trig v(clk) val=0.9 td=5n rise=1 targ v(q_sce1) val=0.9 td=5n rise=1
meas tran hb_sce1_delay_fall trig v(clk) val=0.9 td=9n rise=1 targ v(q_sce1) val=0.9 td=9n fall=1
meas tran hb_sce1_slew_rise trig v(q_sce1) val=0.36 td=5n rise=1 targ v(q_sce1) val=1.44 td=5n rise=1
meas tran hb_sce1_slew_fall trig v(q_sce1) val=1.44 td=9n fall=1 targ v(q_sce1) val=0.36 td=9n fall=1

* swapped edge: Q timed from the clock fall that follows each capture
meas tran hb_sce0_swapped_rise trig v(clk) val=0.9 td=7n fall=1 targ v(q_sce0) val=0.9 td=7n rise=1
meas tran hb_sce0_swapped_fall trig v(clk) val=0.9 td=11n fall=1 targ v(q_sce0) val=0.9 td=11n fall=1
meas tran hb_sce1_swapped_rise trig v(clk) val=0.9 td=7n fall=1 targ v(q_sce1) val=0.9 td=7n rise=1
meas tran hb_sce1_swapped_fall trig v(clk) val=0.9 td=11n fall=1 targ v(q_sce1) val=0.9 td=11n fall=1

* wrong state: the other SCE level, the data still on the same pin
meas tran hb_sce0_wrong_rise trig v(clk) val=0.9 td=5n rise=1 targ v(q_sce0_wrong) val=0.9 td=5n rise=1
meas tran hb_sce0_wrong_fall trig v(clk) val=0.9 td=9n rise=1 targ v(q_sce0_wrong) val=0.9 td=9n fall=1
meas tran hb_sce1_wrong_rise trig v(clk) val=0.9 td=5n rise=1 targ v(q_sce1_wrong) val=0.9 td=5n rise=1
meas tran hb_sce1_wrong_fall trig v(clk) val=0.9 td=9n rise=1 targ v(q_sce1_wrong) val=0.9 td=9n fall=1
.endc
.end
