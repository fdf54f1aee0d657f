* review case 4: nand4_1 rising output, one input against all four falling
* s0 grid slew, 10 fF load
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
vfall fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)

* one input falling, the others high
xa fall high high high vgnd vgnd vpwr vpwr ya sky130_fd_sc_hd__nand4_1
xb high fall high high vgnd vgnd vpwr vpwr yb sky130_fd_sc_hd__nand4_1
xc high high fall high vgnd vgnd vpwr vpwr yc sky130_fd_sc_hd__nand4_1
xd high high high fall vgnd vgnd vpwr vpwr yd sky130_fd_sc_hd__nand4_1
ca ya 0 10f
cb yb 0 10f
cc yc 0 10f
cd yd 0 10f

* all four falling together
xall fall fall fall fall vgnd vgnd vpwr vpwr yall sky130_fd_sc_hd__nand4_1
call yall 0 10f

.tran 1p 2n 0 1p

.measure tran d_a trig v(fall) val=0.9 fall=1 targ v(ya) val=0.9 rise=1
.measure tran d_b trig v(fall) val=0.9 fall=1 targ v(yb) val=0.9 rise=1
.measure tran d_c trig v(fall) val=0.9 fall=1 targ v(yc) val=0.9 rise=1
.measure tran d_d trig v(fall) val=0.9 fall=1 targ v(yd) val=0.9 rise=1
.measure tran d_all trig v(fall) val=0.9 fall=1 targ v(yall) val=0.9 rise=1
.end
