* review case 5: nand3_2 rising output at the heaviest grid load
* A alone, A with B, and A, B and C falling together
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
.param load=260.0197f

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vhigh high 0 {vdd}
vfall fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)

xone   fall high high vgnd vgnd vpwr vpwr yone   sky130_fd_sc_hd__nand3_2
xtwo   fall fall high vgnd vgnd vpwr vpwr ytwo   sky130_fd_sc_hd__nand3_2
xthree fall fall fall vgnd vgnd vpwr vpwr ythree sky130_fd_sc_hd__nand3_2
cone   yone   0 {load}
ctwo   ytwo   0 {load}
cthree ythree 0 {load}

.tran 1p 6n 0 5p

.measure tran d_a trig v(fall) val=0.9 fall=1 targ v(yone) val=0.9 rise=1
.measure tran d_ab trig v(fall) val=0.9 fall=1 targ v(ytwo) val=0.9 rise=1
.measure tran d_abc trig v(fall) val=0.9 fall=1 targ v(ythree) val=0.9 rise=1
.end
