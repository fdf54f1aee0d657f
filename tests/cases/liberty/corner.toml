# header of sky130_fd_sc_hd__tt_025C_1v80.lib as kit::corner_from_liberty reads it
name = "tt"
liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
liberty_name = "sky130_fd_sc_hd__tt_025C_1v80"
operating_conditions = "tt_025C_1v80"
voltage = 1.8
temperature = 25.0
process = 1.0
nom_voltage = 1.8
nom_temperature = 25.0
nom_process = 1.0
time_unit = "1ns"
time_unit_s = 1e-9
capacitive_load_unit = '1, "pf"'
capacitive_load_unit_f = 1e-12
voltage_unit = "1V"
leakage_power_unit = "1nW"
current_unit = "1mA"
pulling_resistance_unit = "1kohm"
voltage_maps = [
    ["KAPWR", 1.8],
    ["LOWLVPWR", 1.8],
    ["VGND", 0.0],
    ["VNB", 0.0],
    ["VPB", 1.8],
    ["VPWR", 1.8],
    ["VPWRIN", 1.8],
    ["VSS", 0.0],
]
model_section = "tt"
model_lines = []

[thresholds]
input_rise_pct = 50.0
input_fall_pct = 50.0
output_rise_pct = 50.0
output_fall_pct = 50.0
slew_lower_rise_pct = 20.0
slew_lower_fall_pct = 20.0
slew_upper_rise_pct = 80.0
slew_upper_fall_pct = 80.0
slew_derate = 1.0
