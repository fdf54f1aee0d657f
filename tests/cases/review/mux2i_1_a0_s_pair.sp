* review case 2: mux2i_1 A0 and S switched alone and together
* final Y per side state, A0 falling with S rising or falling
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include cells.spice
.temp 25
.options method=gear reltol=1e-4

* s0 grid slew, 20-80% of a linear ramp
.param vdd=1.8
.param slew=53.1329p
.param ramp={slew/0.6}
.param t0=0.2n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vhigh high 0 {vdd}
vlow low 0 0
vfall fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)
vrise rise 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})

* A1=0, S=0, A0=1: each input alone raises Y
xp0 fall low  low  vgnd vgnd vpwr vpwr yp0 sky130_fd_sc_hd__mux2i_1
xp1 high low  rise vgnd vgnd vpwr vpwr yp1 sky130_fd_sc_hd__mux2i_1
xp2 fall low  rise vgnd vgnd vpwr vpwr yp2 sky130_fd_sc_hd__mux2i_1
cp0 yp0 0 4f
cp1 yp1 0 4f
cp2 yp2 0 4f

* A1=1, S=0, A0=1 with the same edges
xq0 fall high low  vgnd vgnd vpwr vpwr yq0 sky130_fd_sc_hd__mux2i_1
xq1 high high rise vgnd vgnd vpwr vpwr yq1 sky130_fd_sc_hd__mux2i_1
xq2 fall high rise vgnd vgnd vpwr vpwr yq2 sky130_fd_sc_hd__mux2i_1
cq0 yq0 0 4f
cq1 yq1 0 4f
cq2 yq2 0 4f

* A1=1, S=1, A0=1 with S falling: both inputs needed
xs0 fall high high vgnd vgnd vpwr vpwr ys0 sky130_fd_sc_hd__mux2i_1
xs1 high high fall vgnd vgnd vpwr vpwr ys1 sky130_fd_sc_hd__mux2i_1
xs2 fall high fall vgnd vgnd vpwr vpwr ys2 sky130_fd_sc_hd__mux2i_1
cs0 ys0 0 4f
cs1 ys1 0 4f
cs2 ys2 0 4f

.tran 1p 2n 0 2p

* final output levels
.measure tran yp_a0 find v(yp0) at=2n
.measure tran yp_s find v(yp1) at=2n
.measure tran yp_both find v(yp2) at=2n
.measure tran yq_a0 find v(yq0) at=2n
.measure tran yq_s find v(yq1) at=2n
.measure tran yq_both find v(yq2) at=2n
.measure tran ys_a0 find v(ys0) at=2n
.measure tran ys_s find v(ys1) at=2n
.measure tran ys_both find v(ys2) at=2n

* rising output delays where Y switches
.measure tran dp_a0 trig v(fall) val=0.9 fall=1 targ v(yp0) val=0.9 rise=1
.measure tran dp_s trig v(rise) val=0.9 rise=1 targ v(yp1) val=0.9 rise=1
.measure tran dp_both trig v(fall) val=0.9 fall=1 targ v(yp2) val=0.9 rise=1
.measure tran dq_a0 trig v(fall) val=0.9 fall=1 targ v(yq0) val=0.9 rise=1
.measure tran ds_both trig v(fall) val=0.9 fall=1 targ v(ys2) val=0.9 rise=1
.end
