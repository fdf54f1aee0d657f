[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 80.67
load_ff = 1.410
skew_units = -0.125
note = "between the 10 and 122.47 ps lines and the 0.5 and 11.22 fF lines, near the light-load dip of the transition shift"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 122.47
load_ff = 3.978
skew_units = -0.125
note = "on the 122.47 ps line, between the 0.5 and 11.22 fF lines"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 94.8
load_ff = 2.30
skew_units = -0.125
note = "between grid points and between the sweep's lines in slew and load"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 122.47
load_ff = 1.410
skew_units = -0.125
note = "on the 122.47 ps line, between the 0.5 and 11.22 fF lines"

[[case]]
cell = "nor2_4"
related = "A"
aggressor = "B"
output = "rise"
slew_ps = 122.47
load_ff = 3.978
skew_units = -0.125
note = "the same point with A related"

[[case]]
cell = "nor2_4"
related = "A"
aggressor = "B"
output = "rise"
slew_ps = 28.4
load_ff = 68.88
skew_units = -0.375
note = "between the 10 and 122.47 ps lines and the 11.22 and 251.78 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 28.4
load_ff = 68.88
skew_units = -0.375
note = "between the 10 and 122.47 ps lines and the 11.22 and 251.78 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"

[[case]]
cell = "nor2_4"
related = "A"
aggressor = "B"
output = "rise"
slew_ps = 528.13
load_ff = 1.828
skew_units = -0.1875
note = "between the 122.47 and 1500 ps lines and the 0.5 and 11.22 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 528.13
load_ff = 1.828
skew_units = -0.1875
note = "between the 122.47 and 1500 ps lines and the 0.5 and 11.22 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"

[[case]]
cell = "nor2_4"
related = "A"
aggressor = "B"
output = "rise"
slew_ps = 801.83
load_ff = 14.54
skew_units = -0.75
note = "between the 122.47 and 1500 ps lines and the 11.22 and 251.78 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"

[[case]]
cell = "nor2_4"
related = "B"
aggressor = "A"
output = "rise"
slew_ps = 801.83
load_ff = 14.54
skew_units = -0.75
note = "between the 122.47 and 1500 ps lines and the 11.22 and 251.78 fF lines, a quarter or three quarters into kit grid intervals in log, at a skew between the table's"
