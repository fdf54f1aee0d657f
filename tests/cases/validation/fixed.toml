# survivors of a review's draw and lattice on the late libraries of inv_8 and nand3_2;
# ngspice_ps is this project's own run of the point with templates/arc.sp, the greatest over
# the arc's side states, and must come back to 1e-5 relative or 0.001 ps
[[case]]
cell = "inv_8"
pin = "A"
sense = "negative_unate"
table = "fall_transition"
slew_ps = 650.743
load_ff = 548.0122
ngspice_ps = 357.1659
source = "review lattice, 357.1 ps at a 2 ps largest step, written 383.1 ps"

[[case]]
cell = "inv_8"
pin = "A"
sense = "negative_unate"
table = "fall_transition"
slew_ps = 432.5
load_ff = 462.5
ngspice_ps = 277.1437
source = "review draw, 277.1 ps at a 2 ps largest step, written 293.5 ps"

[[case]]
cell = "inv_8"
pin = "A"
sense = "negative_unate"
table = "rise_transition"
slew_ps = 528.1279
load_ff = 153.4955
ngspice_ps = 253.1571
source = "review lattice, 253.2 ps at a 2 ps largest step, written 266.5 ps"

[[case]]
cell = "nand3_2"
pin = "A"
sense = "negative_unate"
table = "rise_transition"
slew_ps = 528.1279
load_ff = 32.3341
ngspice_ps = 233.9585
source = "review lattice, 233.9 ps at a 2 ps largest step, written 246.3 ps"

[[case]]
cell = "inv_8"
pin = "A"
sense = "negative_unate"
table = "cell_fall"
slew_ps = 987.9851
load_ff = 0.5
ngspice_ps = -44.6474
source = "review draw, -44.6 ps at a 2 ps largest step, written -42.3 ps"
