# a made-up mux2i whose select pin has a positive-unate and a negative-unate timing group,
# tables in seconds and farads

[[cell]]
name = "sample_mux2i"
area_um2 = 10.0096
output = "Y"
function = "(!A0&!S) | (!A1&S)"

[[cell.pg_pins]]
name = "VGND"
pg_type = "primary_ground"
voltage_name = "VGND"
related_bias_pin = "VNB"

[[cell.pg_pins]]
name = "VNB"
pg_type = "pwell"
voltage_name = "VNB"
physical_connection = "device_layer"

[[cell.pg_pins]]
name = "VPB"
pg_type = "nwell"
voltage_name = "VPB"
physical_connection = "device_layer"

[[cell.pg_pins]]
name = "VPWR"
pg_type = "primary_power"
voltage_name = "VPWR"
related_bias_pin = "VPB"

[[cell.inputs]]
name = "A0"
rise_capacitance = 2.2e-15
fall_capacitance = 2.1e-15

[[cell.inputs]]
name = "A1"
rise_capacitance = 2.4e-15
fall_capacitance = 2.3e-15

[[cell.inputs]]
name = "S"
rise_capacitance = 3.6e-15
fall_capacitance = 3.4e-15

[[cell.timing]]
related_pin = "A0"
timing_sense = "negative_unate"

[cell.timing.cell_rise]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.61e-11, 7.93e-11, 3.012e-10], [1.104e-10, 1.868e-10, 4.415e-10]]

[cell.timing.cell_fall]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.24e-11, 6.17e-11, 2.296e-10], [1.372e-10, 1.951e-10, 3.988e-10]]

[cell.timing.rise_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.33e-11, 1.042e-10, 4.87e-10], [2.41e-10, 2.95e-10, 5.63e-10]]

[cell.timing.fall_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[1.86e-11, 8.35e-11, 3.74e-10], [2.12e-10, 2.58e-10, 4.49e-10]]

[[cell.timing]]
related_pin = "A1"
timing_sense = "negative_unate"

[cell.timing.cell_rise]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.871e-11, 8.723e-11, 3.313e-10], [1.214e-10, 2.055e-10, 4.856e-10]]

[cell.timing.cell_fall]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.464e-11, 6.787e-11, 2.526e-10], [1.509e-10, 2.146e-10, 4.387e-10]]

[cell.timing.rise_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.563e-11, 1.146e-10, 5.357e-10], [2.651e-10, 3.245e-10, 6.193e-10]]

[cell.timing.fall_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.046e-11, 9.185e-11, 4.114e-10], [2.332e-10, 2.838e-10, 4.939e-10]]

[[cell.timing]]
related_pin = "S"
timing_sense = "positive_unate"

[cell.timing.cell_rise]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[3.393e-11, 1.031e-10, 3.916e-10], [1.435e-10, 2.428e-10, 5.739e-10]]

[cell.timing.cell_fall]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.912e-11, 8.021e-11, 2.985e-10], [1.784e-10, 2.536e-10, 5.184e-10]]

[cell.timing.rise_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[3.029e-11, 1.355e-10, 6.331e-10], [3.133e-10, 3.835e-10, 7.319e-10]]

[cell.timing.fall_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.418e-11, 1.086e-10, 4.862e-10], [2.756e-10, 3.354e-10, 5.837e-10]]

[[cell.timing]]
related_pin = "S"
timing_sense = "negative_unate"

[cell.timing.cell_rise]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[3.784e-11, 1.15e-10, 4.367e-10], [1.601e-10, 2.709e-10, 6.402e-10]]

[cell.timing.cell_fall]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[3.248e-11, 8.946e-11, 3.329e-10], [1.989e-10, 2.829e-10, 5.783e-10]]

[cell.timing.rise_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[3.378e-11, 1.511e-10, 7.061e-10], [3.494e-10, 4.277e-10, 8.163e-10]]

[cell.timing.fall_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.697e-11, 1.211e-10, 5.423e-10], [3.074e-10, 3.741e-10, 6.51e-10]]
