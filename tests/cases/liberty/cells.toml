# made-up cells and tables in seconds and farads for the writer tests

[[cell]]
name = "sample_inv"
area_um2 = 3.1
output = "Y"
function = "!A"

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
name = "A"
rise_capacitance = 2.1e-15
fall_capacitance = 1.9e-15

[[cell.timing]]
related_pin = "A"
timing_sense = "negative_unate"

[cell.timing.cell_rise]
index_1 = [2e-11, 3e-10, 1.2e-9]
index_2 = [1e-15, 2e-14]
values = [[1.873e-11, 1.624e-10], [4.412e-11, 2.187e-10], [9.931e-11, 3.395e-10]]

[cell.timing.cell_fall]
index_1 = [2e-11, 3e-10, 1.2e-9]
index_2 = [1e-15, 2e-14]
values = [[1.52e-11, 1.21e-10], [5.03e-11, 1.77e-10], [1.186e-10, 2.92e-10]]

[cell.timing.rise_transition]
index_1 = [2e-11, 3e-10, 1.2e-9]
index_2 = [1e-15, 2e-14]
values = [[1.7e-11, 2.41e-10], [9.6e-11, 2.83e-10], [3.52e-10, 4.47e-10]]

[cell.timing.fall_transition]
index_1 = [2e-11, 3e-10, 1.2e-9]
index_2 = [1e-15, 2e-14]
values = [[1.2e-11, 1.58e-10], [8.1e-11, 1.96e-10], [3.07e-10, 3.61e-10]]

[[cell]]
name = "sample_nand2"
area_um2 = 4.6
output = "Y"
function = "!(A&B)"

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
name = "A"
rise_capacitance = 2.3e-15
fall_capacitance = 2.2e-15

[[cell.inputs]]
name = "B"
rise_capacitance = 2.45e-15
fall_capacitance = 2.35e-15

[[cell.timing]]
related_pin = "A"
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
related_pin = "B"
timing_sense = "negative_unate"

[cell.timing.cell_fall]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[2.71e-11, 6.84e-11, 2.406e-10], [1.463e-10, 2.085e-10, 4.132e-10]]

[cell.timing.fall_transition]
index_1 = [3e-11, 9e-10]
index_2 = [1e-15, 8e-15, 4e-14]
values = [[1.94e-11, 8.71e-11, 3.86e-10], [2.19e-10, 2.66e-10, 4.58e-10]]
