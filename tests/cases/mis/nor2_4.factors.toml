generator = "evenswitch 0.1.0 mis, from build/model/tt/mis/nor2_4.zero.toml and nor2_4.toml"
cell = "nor2_4"
corner = "tt"
slews_ps = [10.000000000000002, 23.050600000000003, 53.1329, 122.474, 282.311, 650.7429999999999, 1500.0000000000002]
loads_ff = [0.5, 1.4102999999999999, 3.9779, 11.220099999999999, 31.647399999999998, 89.2646, 251.78]

[[cases]]
group = false

[cases.switching]
pins = ["A", "B"]
edges = ["rise", "rise"]
output_edge = "fall"
relation = "parallel"

[cases.switching.side]

[[cases.lines]]

[cases.lines.rise]
delay_intercept_ps = 56.677252680872755
delay_slope_ps_per_ff = 3.804210745868338
transition_intercept_ps = 22.43152384598511
transition_slope_ps_per_ff = 5.191342426291469

[cases.lines.fall]
delay_intercept_ps = 27.16742646579246
delay_slope_ps_per_ff = 0.820491835117416
transition_intercept_ps = 11.738934890083428
transition_slope_ps_per_ff = 1.0373360591884018

[[cases.lines]]

[cases.lines.rise]
delay_intercept_ps = 42.92889354036777
delay_slope_ps_per_ff = 3.808030051521409
transition_intercept_ps = 23.39274718746185
transition_slope_ps_per_ff = 5.187382617454849

[cases.lines.fall]
delay_intercept_ps = 20.992444562269
delay_slope_ps_per_ff = 0.8287627454911517
transition_intercept_ps = 9.670239073340838
transition_slope_ps_per_ff = 1.0315916494148485

[[cases]]
group = false

[cases.switching]
pins = ["A", "B"]
edges = ["fall", "fall"]
output_edge = "rise"
relation = "series"

[cases.switching.side]

[[cases.lines]]

[cases.lines.rise]
delay_intercept_ps = 56.677252680872755
delay_slope_ps_per_ff = 3.804210745868338
transition_intercept_ps = 22.43152384598511
transition_slope_ps_per_ff = 5.191342426291469

[cases.lines.fall]
delay_intercept_ps = 27.16742646579246
delay_slope_ps_per_ff = 0.820491835117416
transition_intercept_ps = 11.738934890083428
transition_slope_ps_per_ff = 1.0373360591884018

[[cases.lines]]

[cases.lines.rise]
delay_intercept_ps = 42.92889354036777
delay_slope_ps_per_ff = 3.808030051521409
transition_intercept_ps = 23.39274718746185
transition_slope_ps_per_ff = 5.187382617454849

[cases.lines.fall]
delay_intercept_ps = 20.992444562269
delay_slope_ps_per_ff = 0.8287627454911517
transition_intercept_ps = 9.670239073340838
transition_slope_ps_per_ff = 1.0315916494148485

[[factors]]
case = 1
index = 0
related = "A"
half = "aggressor_with_or_before"
floor_ps = 27.3473
skews_units = [0.0, -0.125, -0.25, -0.5, -1.0]
slews_ps = [10.000000000000002, 23.050600000000003, 53.1329, 80.66844980907963, 122.474, 185.9455764840885, 282.311, 428.6162701916482, 650.7429999999999, 987.9850707374075, 1500.0000000000002]
loads_ff = [0.5, 1.4102999999999999, 3.9779, 11.220099999999999, 18.843752087628406, 31.647399999999998, 53.15065852875202, 89.2646, 149.91678020822084, 251.78]
capped = false
single_delay_ps = [[39.6535, 43.4753, 54.279, 83.284, 112.9666, 162.1889, 243.8331, 382.3646, 612.3075, 995.7377], [45.1126, 48.8381, 59.3414, 88.0977, 117.8503, 167.2633, 248.9726, 387.1532, 617.0802, 1001.4189], [57.7622, 61.6021, 71.9639, 100.2149, 129.821, 179.1667, 261.0514, 398.1476, 628.1189, 1014.515], [67.8384, 72.0728, 82.9792, 111.5359, 140.9142, 189.9602, 271.9072, 408.3237, 638.4568, 1024.8235], [81.0943, 85.939, 97.9987, 127.779, 157.2622, 206.1288, 287.6338, 424.132, 654.5212, 1040.0332], [97.9911, 103.6116, 117.6546, 150.3514, 180.8117, 230.2481, 311.5244, 448.8259, 679.5447, 1063.6003], [119.2407, 126.2569, 143.3421, 181.4074, 214.9316, 266.3814, 348.496, 487.5415, 718.3386, 1100.6181], [145.3674, 154.1396, 175.4212, 222.2184, 261.7415, 319.0896, 406.4059, 547.1797, 777.7464, 1158.045], [179.7045, 190.7576, 217.6751, 276.1108, 324.1096, 391.0667, 487.5746, 634.095, 866.1673, 1243.9753], [222.8779, 237.1181, 271.3816, 344.8386, 404.3233, 484.8969, 595.4541, 754.4497, 993.9338, 1373.9223], [288.0268, 304.8048, 345.9799, 436.4085, 508.6059, 605.6978, 736.4808, 916.486, 1174.7948, 1568.346]]
single_transition_ps = [[24.734, 29.577, 42.932, 80.5943, 120.2745, 186.8848, 298.4102, 485.931, 800.694, 1329.4686], [24.4498, 29.36, 42.8526, 80.5285, 120.1428, 186.8529, 298.6288, 485.9842, 800.8183, 1329.5591], [25.1231, 29.9304, 43.2373, 80.5793, 119.8444, 186.4795, 298.704, 485.6972, 800.7338, 1329.518], [27.5317, 32.0185, 44.5901, 80.82, 119.7605, 186.088, 298.4119, 485.2732, 800.6129, 1329.495], [32.2302, 36.5784, 48.346, 82.6771, 120.5989, 185.9302, 297.3022, 484.6409, 800.5379, 1329.445], [39.6152, 44.0605, 56.2803, 88.6156, 124.3343, 187.5147, 296.7591, 484.3773, 800.7586, 1329.3653], [50.0539, 54.7972, 67.5408, 100.1329, 134.2497, 194.3525, 299.9457, 486.4964, 801.7971, 1329.3523], [65.9059, 71.4344, 85.0544, 118.5783, 152.6829, 211.0578, 313.6396, 494.7163, 805.2524, 1329.519], [88.1698, 94.5497, 109.8073, 146.3747, 182.2269, 239.7674, 338.8956, 512.228, 813.3953, 1329.6509], [118.6071, 125.2252, 142.3885, 182.7057, 219.5626, 278.4127, 376.2467, 540.857, 829.6884, 1333.9014], [157.2302, 167.8295, 190.7353, 235.2611, 273.817, 332.5849, 426.6847, 585.1452, 862.1511, 1351.042]]
delay_shift_ps = [[[-0.9809, -0.3623, 0.5811, 2.0773, 3.0925, 4.2477, 6.2177, 5.9345, 5.8373, 7.9274], [-0.9989, -0.5306, 0.1243, 1.3653, 2.2117, 3.1376, 5.3104, 5.4778, 5.9862, 7.801], [0.7917, 1.1743, 1.6619, 2.1964, 2.3574, 2.9318, 4.9286, 5.6231, 6.8813, 8.109], [3.8548, 4.251, 4.4158, 4.0876, 4.0549, 4.4387, 6.0231, 6.8222, 8.4116, 9.7698], [8.6421, 9.3875, 9.4877, 8.4288, 8.1474, 8.1423, 8.8817, 9.7748, 11.6929, 13.1618], [14.5618, 15.6995, 17.5428, 17.2192, 16.267, 15.6816, 15.336, 16.0195, 18.0193, 19.1663], [22.1707, 23.7928, 27.2214, 30.2632, 30.1362, 29.2511, 27.8694, 27.974, 28.9032, 29.3429], [32.8124, 35.0871, 39.9533, 46.7891, 49.4308, 50.4682, 49.8428, 48.6977, 47.3655, 45.682], [49.1021, 51.9202, 58.3244, 69.3795, 75.6196, 79.9431, 81.7891, 80.6365, 76.5791, 69.405], [72.6521, 76.0217, 84.282, 99.1618, 108.2702, 117.2502, 124.2346, 125.5387, 120.5066, 108.3489], [105.9566, 110.4741, 120.969, 139.6386, 152.9725, 167.392, 180.1878, 187.6753, 186.0449, 172.651]], [[-3.7443, -3.325, -3.1462, -3.3317, -3.5973, -3.9247, -4.1455, -3.8728, -2.1215, 3.0698], [-3.6013, -3.155, -2.8787, -2.889, -2.9715, -3.0804, -3.0693, -2.6172, -0.9456, 3.5096], [-3.3557, -2.9368, -2.6186, -2.4947, -2.3645, -2.2253, -1.9588, -1.3042, 0.3097, 4.0563], [-2.8176, -2.5127, -2.2794, -2.1924, -1.9591, -1.6984, -1.3082, -0.5599, 1.0215, 4.4065], [-1.5646, -1.5226, -1.5269, -1.6379, -1.3312, -0.9768, -0.4865, 0.328, 1.8542, 4.8508], [-0.69, -0.5068, -0.3251, -0.1315, 0.2015, 0.6202, 1.2092, 2.14, 3.7319, 6.5632], [1.1348, 1.5546, 2.0363, 2.6724, 2.9128, 3.2662, 3.8149, 4.7288, 6.2414, 8.7571], [4.6389, 5.4547, 6.4261, 7.756, 7.7086, 7.7876, 8.0701, 8.6979, 9.8474, 11.7604], [11.0764, 12.5514, 14.323, 16.7491, 16.0601, 15.4999, 15.1184, 15.0131, 15.3031, 16.0896], [22.5146, 25.0789, 28.1442, 32.2875, 30.3282, 28.4862, 26.7573, 25.1887, 23.8104, 22.6072], [42.644, 46.9721, 52.0612, 58.8259, 54.415, 50.122, 45.8817, 41.6293, 37.2847, 32.682]], [[-4.8043, -4.2687, -4.0428, -4.2877, -4.7499, -5.3878, -6.0801, -6.5195, -5.7742, -1.9526], [-5.1559, -4.5234, -4.1364, -4.1665, -4.4545, -4.899, -5.405, -5.7418, -5.2012, -2.3082], [-6.0465, -5.28, -4.6928, -4.4483, -4.5008, -4.691, -4.9598, -5.1352, -4.7496, -2.7382], [-6.5293, -5.7381, -5.1006, -4.7607, -4.6741, -4.7142, -4.8461, -4.9242, -4.599, -3.0075], [-6.8009, -6.068, -5.4727, -5.1377, -4.9199, -4.8125, -4.7996, -4.7887, -4.521, -3.3437], [-7.2774, -6.3648, -5.5657, -4.9379, -4.6294, -4.3958, -4.2292, -4.0884, -3.7909, -2.8983], [-7.1686, -6.066, -5.0405, -4.0977, -3.8076, -3.5547, -3.343, -3.1722, -2.9435, -2.4376], [-5.7825, -4.4947, -3.2324, -1.9459, -1.8588, -1.7909, -1.7517, -1.7569, -1.8133, -1.9132], [-1.907, -0.4869, 0.9892, 2.6479, 2.2154, 1.7589, 1.2567, 0.6677, -0.098, -1.2296], [6.6374, 8.0312, 9.6084, 11.6003, 10.077, 8.501, 6.8179, 4.9482, 2.7229, -0.2175], [23.7083, 24.7073, 26.0653, 28.1753, 24.5104, 20.7519, 16.7904, 12.4689, 7.5224, 1.426]], [[-3.6003, -3.1968, -3.0245, -3.202, -3.5536, -4.0417, -4.5808, -4.9517, -4.4769, -1.7779], [-4.1348, -3.6161, -3.2909, -3.2881, -3.5177, -3.8725, -4.2789, -4.5583, -4.1573, -1.9226], [-5.413, -4.6837, -4.1072, -3.8094, -3.848, -4.0009, -4.2144, -4.3343, -3.9478, -2.1199], [-6.3691, -5.5112, -4.7911, -4.319, -4.2247, -4.2382, -4.321, -4.3278, -3.9158, -2.2553], [-7.5246, -6.5322, -5.6709, -5.0301, -4.7833, -4.6328, -4.5511, -4.4256, -3.9592, -2.4349], [-8.6511, -7.5014, -6.4802, -5.6439, -5.2455, -4.9202, -4.6471, -4.3552, -3.7914, -2.3745], [-9.6266, -8.3637, -7.2224, -6.244, -5.7209, -5.2375, -4.785, -4.331, -3.6683, -2.3594], [-10.0324, -8.7616, -7.6055, -6.6043, -6.0118, -5.435, -4.8679, -4.2841, -3.5601, -2.3988], [-9.1212, -8.0775, -7.1335, -6.3303, -5.7625, -5.2012, -4.6372, -4.0537, -3.3923, -2.4965], [-5.435, -5.1002, -4.833, -4.6812, -4.3358, -4.0003, -3.6701, -3.3449, -3.0156, -2.6533], [3.5877, 2.2971, 0.9951, -0.377, -0.6369, -0.9255, -1.2567, -1.6537, -2.1579, -2.851]], [[-2.7226, -2.4269, -2.3099, -2.4709, -2.7431, -3.1213, -3.54, -3.8317, -3.4757, -1.4126], [-3.0047, -2.6313, -2.3996, -2.4059, -2.5763, -2.8399, -3.1447, -3.363, -3.0959, -1.5106], [-3.6961, -3.1921, -2.7913, -2.5769, -2.6091, -2.722, -2.8824, -2.9924, -2.7847, -1.6489], [-4.1514, -3.5788, -3.0941, -2.7645, -2.7142, -2.7375, -2.814, -2.8593, -2.6703, -1.7459], [-4.5964, -3.9682, -3.4176, -2.9936, -2.8638, -2.7974, -2.7839, -2.7678, -2.5944, -1.8766], [-5.3585, -4.6159, -3.9499, -3.3897, -3.1679, -2.9948, -2.8624, -2.7371, -2.4841, -1.7847], [-6.0897, -5.247, -4.4776, -3.8008, -3.4993, -3.2254, -2.977, -2.7409, -2.4029, -1.718], [-6.577, -5.6781, -4.8495, -4.109, -3.7537, -3.4104, -3.077, -2.7407, -2.3313, -1.676], [-6.4373, -5.5914, -4.8089, -4.1065, -3.7407, -3.3794, -3.017, -2.643, -2.2203, -1.649], [-4.8977, -4.3439, -3.8369, -3.3955, -3.1147, -2.8375, -2.5588, -2.2746, -1.9717, -1.6163], [-0.6042, -0.8065, -1.0259, -1.2871, -1.2794, -1.2828, -1.3005, -1.3382, -1.4071, -1.529]]]
transition_shift_ps = [[[-0.0504, -0.1149, -0.0708, -0.0308, -0.0508, -0.1226, 0.0014, -0.1235, -0.0848, 0.0716], [0.1185, 0.0706, 0.0178, 0.0, 0.0453, -0.1038, -0.2013, -0.1075, -0.1516, -0.0195], [-0.2237, -0.4491, -0.5279, -0.0062, 0.4645, 0.3348, -0.2994, 0.1514, -0.0684, 0.0], [-0.0002, -0.9141, -1.5874, 0.2681, 0.9531, 0.925, 0.0001, 0.5493, 0.0536, 0.008], [2.1887, 1.4932, -1.0992, -0.7364, 0.6664, 1.345, 1.1716, 1.1989, 0.1858, 0.0373], [3.8569, 4.6276, 2.4928, -2.1126, -2.1691, -0.1083, 1.6223, 1.3965, -0.002, -0.0015], [4.2562, 6.0459, 7.0986, 4.1153, -4.2022, -6.1283, -1.5147, -0.6756, -1.2292, -0.1858], [2.4526, 5.3475, 9.7607, 12.4995, 5.9744, -9.8969, -13.079, -7.8804, -4.0854, 0.005], [-0.5987, 3.2009, 10.7869, 19.5941, 18.4967, 7.0986, -20.0764, -22.3358, -10.3621, 1.6416], [-6.6613, -0.6777, 11.1467, 28.3089, 35.751, 34.798, 11.729, -29.8206, -23.1211, 0.0165], [-15.4294, -9.3422, 4.7256, 33.1539, 50.6356, 64.7256, 63.6144, 24.8605, -33.7339, -13.154]], [[-0.0053, -0.0037, -0.0022, 0.0003, 0.0004, 0.0005, 0.0007, 0.0012, 0.0018, 0.003], [0.1399, 0.1096, 0.0822, 0.0522, 0.0552, 0.0597, 0.064, 0.0645, 0.0506, 0.0009], [0.4669, 0.3579, 0.2537, 0.1436, 0.1428, 0.145, 0.147, 0.1405, 0.1056, -0.0014], [0.7856, 0.5982, 0.4162, 0.2249, 0.216, 0.2109, 0.2059, 0.19, 0.1388, -0.0026], [1.2966, 0.9825, 0.6744, 0.3513, 0.3271, 0.3071, 0.2871, 0.2545, 0.1795, -0.004], [0.7885, 0.7327, 0.6933, 0.6849, 0.6049, 0.5252, 0.435, 0.3091, 0.0862, -0.3596], [-0.3272, 0.1416, 0.6419, 1.2379, 1.0588, 0.8719, 0.6615, 0.3914, -0.0319, -0.7913], [-2.5294, -1.0705, 0.4426, 2.1494, 1.8014, 1.4327, 1.0212, 0.517, -0.1971, -1.3591], [-6.6426, -3.3834, -0.037, 3.6476, 3.0117, 2.3371, 1.5905, 0.7082, -0.4473, -2.1618], [-14.0348, -7.601, -1.0301, 6.0889, 4.9698, 3.7861, 2.4884, 0.9977, -0.845, -3.3665], [-27.1471, -15.1388, -2.9412, 10.072, 8.1339, 6.1016, 3.9045, 1.4354, -1.4922, -5.246]], [[0.0355, 0.0257, 0.0159, 0.0012, 0.0014, 0.0018, 0.0023, 0.003, 0.0039, 0.005], [0.3957, 0.318, 0.2506, 0.1845, 0.195, 0.2108, 0.2261, 0.2275, 0.1781, 0.0019], [1.2082, 0.9599, 0.7302, 0.5072, 0.5042, 0.5121, 0.5194, 0.4972, 0.3749, -0.0013], [1.9959, 1.5789, 1.1838, 0.794, 0.7627, 0.7451, 0.7278, 0.6725, 0.4935, -0.003], [3.254, 2.5652, 1.903, 1.24, 1.1548, 1.085, 1.0151, 0.9012, 0.6389, -0.005], [3.0896, 2.4843, 1.9059, 1.3371, 1.2141, 1.1008, 0.9846, 0.8339, 0.561, -0.0218], [2.3201, 1.9819, 1.6703, 1.3898, 1.2394, 1.0907, 0.9357, 0.7534, 0.4744, -0.0423], [0.3871, 0.654, 0.9485, 1.3136, 1.1561, 0.9952, 0.8244, 0.6281, 0.3619, -0.0693], [-3.6782, -2.1932, -0.6803, 0.9634, 0.8352, 0.7022, 0.5593, 0.3965, 0.1909, -0.1077], [-11.5427, -7.7609, -3.9508, 0.0808, 0.0541, 0.0252, -0.0074, -0.0461, -0.0955, -0.1653], [-26.1698, -18.1626, -10.136, -1.778, -1.5647, -1.3473, -1.1197, -0.8735, -0.5946, -0.255]], [[0.0196, 0.0143, 0.009, 0.0012, 0.0013, 0.0014, 0.0016, 0.0016, 0.0013, 0.0], [0.4526, 0.357, 0.2712, 0.1798, 0.19, 0.2053, 0.2202, 0.2215, 0.1732, 0.0012], [1.4288, 1.1088, 0.8061, 0.4943, 0.4915, 0.4993, 0.5067, 0.4855, 0.3673, 0.0024], [2.3771, 1.8349, 1.3124, 0.7738, 0.7435, 0.7266, 0.7102, 0.6571, 0.4842, 0.0032], [3.8941, 2.9933, 2.1155, 1.2084, 1.1258, 1.0582, 0.9908, 0.881, 0.6275, 0.004], [4.486, 3.4412, 2.4195, 1.3636, 1.2411, 1.1293, 1.0161, 0.8709, 0.6069, 0.0382], [5.0069, 3.8431, 2.7001, 1.5213, 1.3642, 1.2106, 1.053, 0.8715, 0.5953, 0.0798], [5.2455, 4.0374, 2.8495, 1.6316, 1.452, 1.2707, 1.0821, 0.8706, 0.5893, 0.1346], [4.8236, 3.7447, 2.6847, 1.6062, 1.426, 1.2425, 1.0501, 0.8381, 0.5796, 0.2121], [3.0008, 2.4157, 1.8456, 1.2783, 1.1451, 1.01, 0.8694, 0.7186, 0.5465, 0.3285], [-1.5233, -0.9137, -0.2963, 0.3586, 0.3656, 0.3766, 0.393, 0.4169, 0.453, 0.51]], [[0.0105, 0.0076, 0.0046, 0.0001, 0.0, -0.0, -0.0002, -0.0004, -0.001, -0.002], [0.2482, 0.1961, 0.1495, 0.1001, 0.1057, 0.1142, 0.1224, 0.1229, 0.0957, -0.0008], [0.7841, 0.6097, 0.445, 0.276, 0.2745, 0.2788, 0.2829, 0.2709, 0.2047, 0.0005], [1.3047, 1.0092, 0.7247, 0.4325, 0.4155, 0.406, 0.3968, 0.3671, 0.2703, 0.0012], [2.1375, 1.6465, 1.1685, 0.6756, 0.6294, 0.5916, 0.554, 0.4925, 0.3507, 0.002], [2.5061, 1.9314, 1.3705, 0.7931, 0.7217, 0.6565, 0.5905, 0.5056, 0.3514, 0.0195], [2.872, 2.2228, 1.5871, 0.9352, 0.8381, 0.7431, 0.6454, 0.5327, 0.3609, 0.0408], [3.1444, 2.4537, 1.7776, 1.0902, 0.9687, 0.8458, 0.7175, 0.5731, 0.3804, 0.0688], [3.1592, 2.5083, 1.8733, 1.236, 1.0927, 0.9461, 0.7916, 0.6202, 0.4096, 0.1085], [2.5795, 2.145, 1.7271, 1.3222, 1.1675, 1.009, 0.8417, 0.6588, 0.4452, 0.1681], [0.8159, 0.9403, 1.0812, 1.2595, 1.1172, 0.9728, 0.8225, 0.661, 0.4796, 0.261]]]
k = [[[0.975263, 0.991667, 1.010706, 1.024942, 1.027375, 1.02619, 1.0255, 1.015521, 1.009533, 1.007961], [0.977858, 0.989136, 1.002095, 1.015498, 1.018767, 1.018758, 1.021329, 1.014149, 1.009701, 1.00779], [1.013706, 1.019063, 1.023094, 1.021917, 1.018159, 1.016364, 1.01888, 1.014123, 1.010955, 1.007993], [1.056823, 1.058982, 1.053216, 1.036648, 1.028776, 1.023366, 1.022151, 1.016708, 1.013175, 1.009533], [1.106569, 1.109234, 1.096815, 1.065964, 1.051808, 1.039501, 1.030878, 1.023047, 1.017865, 1.012655], [1.148603, 1.151523, 1.149104, 1.114526, 1.089967, 1.068107, 1.049229, 1.035692, 1.026517, 1.01802], [1.185932, 1.188448, 1.189905, 1.166825, 1.140213, 1.109809, 1.079971, 1.057378, 1.040236, 1.02666], [1.22572, 1.227632, 1.227756, 1.210555, 1.188854, 1.158163, 1.122643, 1.088998, 1.060901, 1.039448], [1.273238, 1.272179, 1.267942, 1.251274, 1.233315, 1.204423, 1.167747, 1.127168, 1.088411, 1.055793], [1.325973, 1.320607, 1.310566, 1.28756, 1.267781, 1.241804, 1.208638, 1.166398, 1.121242, 1.078861], [1.367871, 1.362442, 1.349642, 1.319972, 1.300768, 1.276362, 1.244661, 1.204777, 1.158364, 1.110085]], [[0.905575, 0.92352, 0.942037, 0.959996, 0.968156, 0.975802, 0.982999, 0.989871, 0.996535, 1.003083], [0.920171, 0.935399, 0.951489, 0.967207, 0.974786, 0.981584, 0.987672, 0.99324, 0.998468, 1.003505], [0.941905, 0.952326, 0.963612, 0.975106, 0.981786, 0.98758, 0.992496, 0.996724, 1.000493, 1.003998], [0.958466, 0.965137, 0.97253, 0.980344, 0.986097, 0.991059, 0.995189, 0.998629, 1.0016, 1.0043], [0.980706, 0.982283, 0.984419, 0.987182, 0.991535, 0.995261, 0.998309, 1.000773, 1.002833, 1.004664], [0.992959, 0.995109, 0.997237, 0.999125, 1.001114, 1.002694, 1.003882, 1.004768, 1.005492, 1.006171], [1.009517, 1.012313, 1.014206, 1.014731, 1.013552, 1.012261, 1.010947, 1.009699, 1.008689, 1.007957], [1.031912, 1.035388, 1.036632, 1.034903, 1.029451, 1.024406, 1.019857, 1.015896, 1.012661, 1.010155], [1.061637, 1.065798, 1.0658, 1.060661, 1.049551, 1.039635, 1.031007, 1.023676, 1.017668, 1.012934], [1.101018, 1.105765, 1.103707, 1.093631, 1.07501, 1.058747, 1.044936, 1.033387, 1.023956, 1.016454], [1.148056, 1.154106, 1.150475, 1.134795, 1.106989, 1.082751, 1.062299, 1.045423, 1.031737, 1.020839]], [[0.878843, 0.901813, 0.925518, 0.948517, 0.957953, 0.966781, 0.975065, 0.98295, 0.99057, 0.998039], [0.88571, 0.90738, 0.930295, 0.952706, 0.962202, 0.970711, 0.978291, 0.985169, 0.991571, 0.997695], [0.895321, 0.914289, 0.93479, 0.955612, 0.965331, 0.973818, 0.981001, 0.987102, 0.992438, 0.997301], [0.903752, 0.920385, 0.938532, 0.957317, 0.96683, 0.975183, 0.982177, 0.98794, 0.992797, 0.997065], [0.916136, 0.929392, 0.944155, 0.959792, 0.968715, 0.976653, 0.983314, 0.988709, 0.993093, 0.996785], [0.925734, 0.938571, 0.952695, 0.967158, 0.974397, 0.980908, 0.986424, 0.990891, 0.994421, 0.997275], [0.939881, 0.951955, 0.964836, 0.977412, 0.982285, 0.986656, 0.990407, 0.993493, 0.995902, 0.997785], [0.960221, 0.97084, 0.981573, 0.991243, 0.992898, 0.994387, 0.99569, 0.996789, 0.997669, 0.998348], [0.989388, 0.997448, 1.004544, 1.00959, 1.006835, 1.004498, 1.002577, 1.001053, 0.999887, 0.999012], [1.02978, 1.03387, 1.035405, 1.03364, 1.024923, 1.017532, 1.01145, 1.006559, 1.00274, 0.999842], [1.082313, 1.081059, 1.075338, 1.064562, 1.048191, 1.034261, 1.022798, 1.013605, 1.006403, 1.000909]], [[0.909206, 0.926469, 0.944279, 0.961553, 0.968543, 0.97508, 0.981213, 0.98705, 0.992688, 0.998214], [0.908345, 0.925957, 0.944543, 0.962677, 0.970151, 0.976848, 0.982814, 0.988226, 0.993263, 0.99808], [0.906288, 0.923969, 0.942927, 0.961988, 0.970359, 0.977669, 0.983856, 0.989114, 0.993715, 0.99791], [0.906114, 0.923533, 0.942261, 0.961277, 0.970019, 0.977689, 0.984109, 0.989401, 0.993867, 0.997799], [0.907212, 0.92399, 0.942133, 0.960634, 0.969584, 0.977525, 0.984177, 0.989566, 0.993951, 0.997659], [0.911715, 0.927601, 0.944922, 0.962462, 0.970989, 0.978631, 0.985083, 0.990296, 0.994421, 0.997767], [0.919267, 0.933756, 0.949614, 0.96558, 0.973383, 0.980338, 0.98627, 0.991117, 0.994893, 0.997856], [0.930986, 0.943158, 0.956644, 0.97028, 0.977032, 0.982967, 0.988022, 0.992171, 0.995423, 0.997929], [0.949243, 0.957656, 0.967229, 0.977073, 0.982221, 0.9867, 0.990489, 0.993607, 0.996084, 0.997993], [0.975614, 0.978491, 0.982191, 0.986425, 0.989276, 0.99175, 0.993836, 0.995566, 0.996966, 0.998069], [1.012456, 1.007536, 1.002876, 0.999136, 0.998748, 0.998472, 0.998294, 0.998196, 0.998163, 0.998182]], [[0.93134, 0.944177, 0.957444, 0.970332, 0.975718, 0.980755, 0.985482, 0.989979, 0.994324, 0.998581], [0.933396, 0.946122, 0.959563, 0.972691, 0.978139, 0.983021, 0.987369, 0.991314, 0.994983, 0.998492], [0.936012, 0.948182, 0.961212, 0.974286, 0.979902, 0.984807, 0.988958, 0.992484, 0.995567, 0.998375], [0.938805, 0.950345, 0.962712, 0.975214, 0.980739, 0.985589, 0.989651, 0.992997, 0.995818, 0.998296], [0.94332, 0.953825, 0.965126, 0.976572, 0.98179, 0.986429, 0.990321, 0.993474, 0.996036, 0.998196], [0.945316, 0.95545, 0.966428, 0.977455, 0.98248, 0.986993, 0.990812, 0.993902, 0.996344, 0.998322], [0.948929, 0.958442, 0.968763, 0.979048, 0.983719, 0.987892, 0.991458, 0.994378, 0.996655, 0.998439], [0.954756, 0.963163, 0.972355, 0.981509, 0.985659, 0.989312, 0.992429, 0.994991, 0.997002, 0.998553], [0.964178, 0.970688, 0.977908, 0.985127, 0.988459, 0.991359, 0.993812, 0.995832, 0.997437, 0.998674], [0.978025, 0.98168, 0.985862, 0.990153, 0.992297, 0.994148, 0.995703, 0.996985, 0.998016, 0.998824], [0.997902, 0.997354, 0.997035, 0.997051, 0.997484, 0.997882, 0.998234, 0.99854, 0.998802, 0.999025]]]

[factors.class]
relation = "series"
output_edge = "rise"

[[factors]]
case = 1
index = 1
related = "B"
half = "aggressor_with_or_before"
floor_ps = 27.3473
skews_units = [0.0, -0.125, -0.25, -0.5, -1.0]
slews_ps = [10.000000000000002, 23.050600000000003, 53.1329, 80.66844980907963, 122.474, 185.9455764840885, 282.311, 428.6162701916482, 650.7429999999999, 987.9850707374075, 1500.0000000000002]
loads_ff = [0.5, 1.4102999999999999, 3.9779, 11.220099999999999, 18.843752087628406, 31.647399999999998, 53.15065852875202, 89.2646, 149.91678020822084, 251.78]
capped = false
single_delay_ps = [[27.3473, 31.2304, 42.3676, 71.9563, 101.872, 151.2227, 233.0358, 370.7651, 600.3337, 984.6508], [32.0212, 35.5702, 46.1219, 75.3231, 105.3461, 155.0622, 237.3559, 375.0286, 605.1184, 989.9184], [44.1216, 47.8558, 58.2234, 86.3972, 116.0611, 165.6368, 248.2748, 385.0728, 615.8377, 1001.779], [53.4509, 58.1452, 69.6804, 98.4374, 127.602, 176.5294, 258.932, 394.9696, 626.1534, 1012.2092], [65.3239, 71.2362, 85.1609, 116.214, 145.4847, 193.8663, 274.986, 411.1895, 642.8673, 1028.2287], [80.3472, 87.6651, 105.0432, 140.7902, 171.5523, 220.6809, 300.9561, 438.0866, 670.0721, 1053.5457], [99.7797, 108.6737, 130.1911, 174.0835, 209.4647, 261.6629, 343.1017, 482.5184, 713.4649, 1094.1035], [124.7969, 135.6302, 161.6782, 216.5114, 260.5384, 321.6499, 411.241, 552.9334, 782.002, 1158.067], [159.6578, 172.5805, 204.0921, 272.3042, 327.6629, 401.9723, 504.9797, 654.8152, 884.7021, 1253.4554], [206.6334, 221.9559, 259.9678, 342.8044, 410.1446, 501.2466, 623.7439, 790.2611, 1030.1803, 1399.4479], [274.0889, 292.3571, 337.1856, 434.9194, 515.1568, 624.0657, 769.5238, 963.7334, 1230.0485, 1618.038]]
single_transition_ps = [[24.539, 29.3492, 42.7686, 80.6107, 120.2855, 186.808, 298.4111, 486.2276, 801.4304, 1329.5826], [24.5207, 29.1465, 42.5783, 80.5021, 120.157, 186.7217, 298.2897, 486.0105, 801.2145, 1329.4971], [27.0211, 30.9157, 43.3253, 80.517, 120.2426, 186.8521, 298.3092, 485.793, 800.9975, 1329.523], [32.8494, 36.2718, 46.7496, 81.2142, 120.7121, 187.1665, 298.4117, 485.6896, 800.9, 1329.3884], [38.4362, 43.9551, 55.2053, 84.2561, 122.0958, 187.8643, 298.595, 485.6075, 800.8191, 1329.1713], [45.7089, 51.5004, 65.6921, 95.5995, 127.3645, 189.3923, 298.9474, 485.5954, 800.7593, 1328.9631], [56.1333, 62.9773, 79.2572, 114.4079, 144.4488, 195.9864, 300.2057, 485.9058, 800.7041, 1328.9391], [70.007, 78.1438, 97.5601, 139.1566, 173.3261, 221.9798, 308.9797, 487.6774, 801.29, 1329.519], [88.0487, 97.9113, 121.3824, 170.8277, 210.9057, 266.4422, 346.7061, 498.3914, 804.2464, 1331.6505], [110.1089, 122.0581, 150.3305, 210.1726, 258.6879, 324.8431, 415.9083, 552.2521, 818.831, 1337.57], [141.2645, 155.6254, 189.9982, 263.4362, 321.9894, 401.8845, 511.5052, 663.6512, 892.3592, 1357.042]]
delay_shift_ps = [[[11.3253, 11.8841, 12.5, 13.4062, 14.1921, 15.2238, 17.015, 17.546, 17.8292, 19.0092], [12.0834, 12.7342, 13.3588, 14.1361, 14.7135, 15.3415, 16.9278, 17.6106, 17.9718, 19.3056], [14.4323, 14.8085, 15.3088, 16.0141, 16.1222, 16.4598, 17.7056, 18.6852, 19.1749, 20.845], [18.6872, 18.1227, 17.5773, 17.1865, 17.3789, 17.8678, 18.9983, 20.1474, 20.7153, 22.3754], [24.8569, 24.2425, 22.2786, 20.0163, 19.9385, 20.4024, 21.5129, 22.6746, 23.3385, 24.9432], [32.2057, 31.646, 30.1542, 26.7973, 25.5264, 25.2474, 25.8797, 26.721, 27.4919, 29.1828], [41.6151, 41.3674, 40.3713, 37.5941, 35.6216, 33.9949, 33.2637, 33.0094, 33.8069, 35.8219], [53.3829, 53.5922, 53.6687, 52.486, 50.6607, 47.9739, 45.0965, 43.0595, 43.2243, 45.66], [69.2118, 70.1532, 71.9184, 73.1731, 72.0663, 69.0892, 64.4946, 60.1184, 58.2764, 59.9401], [88.8966, 91.1987, 95.6587, 101.1473, 102.4491, 100.9227, 95.9448, 89.9258, 84.5618, 82.8711], [119.8945, 122.8934, 129.6595, 141.1277, 146.3655, 148.8858, 146.9956, 140.407, 130.9184, 122.959]], [[6.774, 5.731, 5.0599, 4.4458, 5.239, 6.3546, 7.777, 9.3607, 10.4784, 9.7005], [8.0775, 6.688, 5.6379, 4.8126, 5.4512, 6.4101, 7.6879, 9.1783, 10.4214, 10.255], [10.8893, 9.0059, 7.3927, 6.0832, 6.443, 7.1239, 8.152, 9.4342, 10.7115, 11.0709], [12.6897, 10.6501, 8.8449, 7.3319, 7.4755, 7.9347, 8.7644, 9.8768, 11.1132, 11.6721], [14.5098, 12.4491, 10.6455, 9.1355, 9.0318, 9.2174, 9.7655, 10.6742, 11.812, 12.5031], [18.3978, 16.0107, 13.9512, 12.2108, 11.7641, 11.5649, 11.6738, 12.1751, 12.8787, 13.1132], [23.2748, 20.6309, 18.4052, 16.6449, 15.7897, 15.0924, 14.6233, 14.5463, 14.5943, 14.1679], [29.1872, 26.5289, 24.3748, 22.9463, 21.5763, 20.2933, 19.1386, 18.1858, 17.2724, 15.8782], [36.1166, 33.9757, 32.4553, 31.9992, 29.8504, 27.7407, 25.6501, 23.5475, 21.3099, 18.5107], [43.4748, 42.9729, 43.2301, 44.9343, 41.5386, 38.2063, 34.8134, 31.1993, 27.2249, 22.5251], [50.0615, 53.3523, 57.5315, 63.5881, 58.2602, 53.0136, 47.6738, 42.0156, 35.7668, 28.526]], [[3.3009, 2.5672, 1.8928, 0.8216, 0.9468, 1.1128, 1.298, 1.4392, 1.3541, 0.6539], [3.9364, 3.0172, 2.1762, 1.1265, 1.238, 1.3949, 1.5681, 1.6765, 1.5086, 0.5993], [5.3075, 4.1077, 2.9818, 1.797, 1.8307, 1.9167, 2.0201, 2.0348, 1.729, 0.5546], [6.1857, 4.8971, 3.6738, 2.4345, 2.3762, 2.3729, 2.3917, 2.3113, 1.8915, 0.5386], [7.074, 5.7882, 4.5874, 3.4147, 3.2151, 3.0656, 2.9344, 2.7085, 2.1181, 0.5292], [8.9974, 7.4915, 6.1027, 4.7587, 4.378, 4.0369, 3.705, 3.3017, 2.5446, 0.8109], [11.4273, 9.7274, 8.1886, 6.7651, 6.1442, 5.5294, 4.9006, 4.2117, 3.1642, 1.168], [14.4037, 12.6269, 11.0561, 9.7294, 8.7809, 7.8041, 6.771, 5.6168, 4.0951, 1.6548], [17.9476, 16.3657, 15.0525, 14.1592, 12.7088, 11.1997, 9.5792, 7.7525, 5.5087, 2.3561], [21.8211, 21.0249, 20.5756, 20.7578, 18.5071, 16.1968, 13.7237, 10.943, 7.6544, 3.418], [25.5217, 26.6632, 28.2307, 30.681, 27.1739, 23.6047, 19.8385, 15.6928, 10.9141, 5.07]], [[0.7475, 0.554, 0.359, 0.0226, 0.0265, 0.0318, 0.0384, 0.0453, 0.0486, 0.0402], [0.7886, 0.5659, 0.3449, 0.0315, 0.035, 0.04, 0.046, 0.0513, 0.0508, 0.0334], [0.8386, 0.5928, 0.3471, 0.0509, 0.0521, 0.055, 0.0588, 0.0607, 0.0549, 0.027], [0.7744, 0.5522, 0.3281, 0.0693, 0.0679, 0.0682, 0.0694, 0.0683, 0.0585, 0.024], [0.5494, 0.4042, 0.2591, 0.0976, 0.0921, 0.0882, 0.0849, 0.0792, 0.0638, 0.021], [0.8206, 0.6197, 0.4215, 0.2065, 0.1894, 0.1739, 0.1585, 0.1394, 0.1037, 0.0235], [1.2369, 0.9553, 0.6803, 0.3903, 0.3521, 0.3137, 0.2736, 0.2281, 0.1582, 0.027], [1.8778, 1.4792, 1.092, 0.6957, 0.6217, 0.5445, 0.4614, 0.3662, 0.2381, 0.0323], [2.876, 2.3051, 1.753, 1.2015, 1.0647, 0.9209, 0.7643, 0.5848, 0.36, 0.0401], [4.4257, 3.6033, 2.8097, 2.0292, 1.7816, 1.5247, 1.2463, 0.9296, 0.5495, 0.0519], [6.8488, 5.6572, 4.505, 3.3822, 2.9429, 2.4911, 2.009, 1.4724, 0.8464, 0.07]], [[0.0329, 0.0242, 0.0154, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001, 0.0001], [0.0324, 0.023, 0.0136, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001], [0.0286, 0.0198, 0.0109, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0197, 0.0136, 0.0074, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
transition_shift_ps = [[[0.1446, 0.0792, 0.0784, -0.0422, -0.0563, -0.0438, 0.0005, -0.4102, -0.8068, -0.0476], [0.2423, 0.3114, 0.2942, 0.0044, 0.0121, 0.025, 0.1408, -0.1256, -0.5312, 0.0434], [-2.1216, -1.581, -0.5111, 0.0561, 0.0687, -0.0297, 0.0905, 0.0525, -0.3199, -0.005], [-5.9479, -5.6245, -3.6574, 0.123, 0.1502, -0.0898, 0.0003, 0.1248, -0.2331, 0.0887], [-4.0762, -6.0053, -8.0274, -2.0339, -0.5596, -0.4603, -0.102, 0.2225, -0.1035, 0.2616], [-2.2367, -2.8124, -6.919, -9.5827, -5.1993, -1.8658, -0.5534, 0.168, -0.0027, 0.3431], [-1.8215, -2.1225, -4.6683, -10.1682, -15.4101, -8.1007, -1.7747, -0.0546, -0.1046, 0.1841], [-1.6485, -1.3588, -2.7894, -8.0754, -14.7527, -22.5151, -8.7909, -0.6766, 0.0005, 0.005], [-0.4765, -0.1672, -0.7969, -4.8811, -10.1821, -19.5948, -30.5125, -8.6887, -0.9681, -0.318], [1.8369, 2.4846, 3.2284, 0.8611, -3.3485, -11.4243, -27.9326, -45.4182, -12.3974, -3.4859], [0.5363, 2.902, 5.5077, 4.9788, 2.3715, -4.62, -21.0296, -54.4056, -69.9412, -19.154]], [[0.1437, 0.1059, 0.0676, 0.001, 0.0012, 0.0013, 0.0014, 0.0014, 0.0008, -0.001], [-0.1488, -0.1831, -0.2451, -0.3899, -0.4241, -0.4707, -0.5162, -0.5261, -0.4153, -0.0007], [-0.8997, -0.8901, -0.9328, -1.1079, -1.1195, -1.158, -1.1966, -1.1599, -0.8855, -0.0004], [-1.68, -1.6186, -1.6229, -1.7782, -1.7231, -1.7023, -1.6858, -1.5741, -1.1697, -0.0002], [-2.9673, -2.8099, -2.7431, -2.8443, -2.6609, -2.5131, -2.3681, -2.1198, -1.52, 0.0], [-3.381, -3.152, -3.0099, -2.9954, -2.7541, -2.5375, -2.3258, -2.0674, -1.583, -0.478], [-3.6652, -3.3369, -3.0842, -2.9296, -2.6938, -2.4677, -2.2484, -2.0298, -1.7054, -1.0617], [-3.5908, -3.1311, -2.7211, -2.3678, -2.2407, -2.1252, -2.0271, -1.958, -1.9078, -1.8358], [-2.7429, -2.1107, -1.4897, -0.8508, -1.003, -1.1882, -1.424, -1.7438, -2.2097, -2.9375], [-0.3353, 0.5104, 1.4032, 2.4313, 1.6793, 0.8566, -0.0817, -1.2031, -2.6285, -4.6037], [5.0087, 6.1072, 7.3331, 8.8534, 6.9066, 4.8409, 2.5664, -0.043, -3.1824, -7.215]], [[0.1181, 0.087, 0.0553, 0.0003, 0.0004, 0.0004, 0.0004, 0.0003, -0.0001, -0.001], [-0.2103, -0.1852, -0.1728, -0.1807, -0.1966, -0.2182, -0.2393, -0.244, -0.1927, -0.0007], [-1.0504, -0.851, -0.674, -0.5133, -0.5187, -0.5366, -0.5545, -0.5375, -0.4104, -0.0004], [-1.9168, -1.5354, -1.1773, -0.8238, -0.7983, -0.7887, -0.781, -0.7293, -0.5419, -0.0002], [-3.3396, -2.6529, -1.9949, -1.3176, -1.2326, -1.1642, -1.097, -0.982, -0.7041, 0.0], [-3.8703, -3.0446, -2.2467, -1.4097, -1.2897, -1.1794, -1.068, -0.9277, -0.6674, -0.0901], [-4.3121, -3.3468, -2.4066, -1.4188, -1.2859, -1.1537, -1.0176, -0.8667, -0.6366, -0.2001], [-4.4476, -3.381, -2.3302, -1.2276, -1.1179, -1.0063, -0.8906, -0.7653, -0.604, -0.346], [-3.8802, -2.8194, -1.7616, -0.6434, -0.6158, -0.5913, -0.5709, -0.5565, -0.5505, -0.5537], [-1.8389, -1.0365, -0.2171, 0.6769, 0.508, 0.3246, 0.117, -0.1294, -0.4402, -0.8678], [3.0326, 3.0668, 3.1466, 3.3173, 2.7326, 2.1189, 1.4505, 0.6916, -0.2122, -1.36]], [[0.0393, 0.0289, 0.0184, 0.0, 0.0, 0.0001, 0.0001, 0.0001, 0.0, 0.0], [-0.0, -0.0011, -0.0027, -0.0058, -0.0063, -0.007, -0.0077, -0.0078, -0.0062, 0.0], [-0.1023, -0.0748, -0.0478, -0.0165, -0.0166, -0.0172, -0.0178, -0.0172, -0.0132, 0.0], [-0.2116, -0.1528, -0.0939, -0.0264, -0.0256, -0.0253, -0.0251, -0.0234, -0.0174, 0.0], [-0.3951, -0.2831, -0.1701, -0.0423, -0.0396, -0.0374, -0.0352, -0.0315, -0.0226, 0.0], [-0.4746, -0.3653, -0.2583, -0.144, -0.1313, -0.1196, -0.1075, -0.0921, -0.0636, -0.0013], [-0.5582, -0.4725, -0.3945, -0.3213, -0.2887, -0.2557, -0.2208, -0.1806, -0.1186, -0.0029], [-0.6306, -0.6106, -0.6049, -0.624, -0.5559, -0.4846, -0.4075, -0.3186, -0.1984, -0.0051], [-0.6631, -0.7868, -0.9345, -1.1359, -1.0041, -0.8652, -0.7136, -0.5393, -0.3204, -0.0081], [-0.5935, -1.0033, -1.4496, -1.9882, -1.7419, -1.4859, -1.2083, -0.8919, -0.5115, -0.0128], [-0.3113, -1.2596, -2.2598, -3.4003, -2.9532, -2.493, -2.0014, -1.4537, -0.8142, -0.02]], [[0.0021, 0.0015, 0.001, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0021, 0.0015, 0.0009, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0018, 0.0013, 0.0007, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0013, 0.0009, 0.0005, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
k = [[[1.414129, 1.38053, 1.295037, 1.18631, 1.139313, 1.100671, 1.073015, 1.047324, 1.029699, 1.019306], [1.377356, 1.358002, 1.289641, 1.187673, 1.139668, 1.098938, 1.071318, 1.046958, 1.0297, 1.019502], [1.327103, 1.30944, 1.262932, 1.185354, 1.138911, 1.099373, 1.071315, 1.048524, 1.031136, 1.020808], [1.349614, 1.31168, 1.252256, 1.174593, 1.136196, 1.101217, 1.073372, 1.05101, 1.033083, 1.022106], [1.380518, 1.340312, 1.261606, 1.172237, 1.137049, 1.10524, 1.078233, 1.055144, 1.036304, 1.024258], [1.400832, 1.360987, 1.287065, 1.190335, 1.148797, 1.114407, 1.085992, 1.060995, 1.041028, 1.0277], [1.41707, 1.380657, 1.310093, 1.215954, 1.17006, 1.129919, 1.09695, 1.068411, 1.047384, 1.032741], [1.427758, 1.395135, 1.331948, 1.242417, 1.194446, 1.149149, 1.10966, 1.077875, 1.055274, 1.039428], [1.433501, 1.406496, 1.352382, 1.268718, 1.21994, 1.171876, 1.127717, 1.09181, 1.065871, 1.04782], [1.430214, 1.410887, 1.367964, 1.295058, 1.249788, 1.201343, 1.153821, 1.113793, 1.082084, 1.059217], [1.437429, 1.420354, 1.384535, 1.324492, 1.284118, 1.238574, 1.191022, 1.145691, 1.106434, 1.075993]], [[1.247703, 1.183507, 1.119429, 1.061785, 1.051427, 1.042021, 1.033373, 1.025247, 1.017454, 1.009852], [1.252255, 1.188023, 1.122239, 1.063893, 1.051746, 1.041339, 1.03239, 1.024474, 1.017222, 1.010359], [1.246802, 1.188188, 1.126971, 1.07041, 1.055514, 1.043009, 1.032835, 1.0245, 1.017393, 1.011051], [1.237409, 1.183164, 1.126935, 1.074483, 1.058585, 1.044948, 1.033848, 1.025006, 1.017748, 1.011531], [1.222121, 1.174758, 1.125005, 1.078609, 1.062081, 1.047545, 1.035513, 1.025959, 1.018374, 1.01216], [1.228979, 1.182635, 1.132814, 1.08673, 1.068574, 1.052406, 1.038789, 1.027792, 1.01922, 1.012447], [1.233262, 1.189843, 1.141371, 1.095614, 1.075381, 1.057679, 1.042621, 1.030147, 1.020456, 1.012949], [1.233878, 1.195597, 1.150761, 1.105982, 1.082814, 1.063091, 1.046539, 1.03289, 1.022087, 1.013711], [1.226213, 1.196869, 1.159023, 1.117513, 1.091101, 1.069011, 1.050794, 1.035961, 1.024087, 1.014768], [1.210396, 1.19361, 1.16629, 1.131079, 1.101278, 1.076223, 1.055814, 1.03948, 1.026427, 1.016096], [1.182647, 1.18249, 1.170623, 1.146207, 1.113092, 1.084949, 1.061952, 1.043597, 1.029078, 1.01763]], [[1.120703, 1.082202, 1.044676, 1.011418, 1.009294, 1.007359, 1.00557, 1.003882, 1.002256, 1.000664], [1.122931, 1.084824, 1.047184, 1.014956, 1.011752, 1.008996, 1.006607, 1.00447, 1.002493, 1.000605], [1.120293, 1.085835, 1.051213, 1.020799, 1.015774, 1.011572, 1.008137, 1.005284, 1.002808, 1.000554], [1.115727, 1.084222, 1.052724, 1.024731, 1.018622, 1.013442, 1.009237, 1.005852, 1.003021, 1.000532], [1.108291, 1.081254, 1.053867, 1.029383, 1.022099, 1.015813, 1.010671, 1.006587, 1.003295, 1.000515], [1.111982, 1.085456, 1.058097, 1.0338, 1.02552, 1.018293, 1.012311, 1.007537, 1.003798, 1.00077], [1.114525, 1.08951, 1.062897, 1.038861, 1.029333, 1.021132, 1.014283, 1.008729, 1.004435, 1.001068], [1.115417, 1.093098, 1.068383, 1.044937, 1.033703, 1.024263, 1.016465, 1.010158, 1.005237, 1.001429], [1.112413, 1.094829, 1.073753, 1.051998, 1.038786, 1.027862, 1.018969, 1.011839, 1.006227, 1.00188], [1.105603, 1.094726, 1.079147, 1.060553, 1.045123, 1.032313, 1.022002, 1.013847, 1.00743, 1.002442], [1.093115, 1.091201, 1.083725, 1.070544, 1.052749, 1.037824, 1.02578, 1.016283, 1.008873, 1.003133]], [[1.027334, 1.017739, 1.008473, 1.000314, 1.00026, 1.00021, 1.000165, 1.000122, 1.000081, 1.000041], [1.024627, 1.015909, 1.007478, 1.000418, 1.000332, 1.000258, 1.000194, 1.000137, 1.000084, 1.000034], [1.019007, 1.012387, 1.005962, 1.000589, 1.000449, 1.000332, 1.000237, 1.000158, 1.000089, 1.000027], [1.014488, 1.009497, 1.004709, 1.000704, 1.000532, 1.000386, 1.000268, 1.000173, 1.000093, 1.000024], [1.00841, 1.005674, 1.003042, 1.00084, 1.000633, 1.000455, 1.000309, 1.000193, 1.000099, 1.00002], [1.010213, 1.007069, 1.004013, 1.001467, 1.001104, 1.000788, 1.000527, 1.000318, 1.000155, 1.000022], [1.012396, 1.008791, 1.005225, 1.002242, 1.001681, 1.001199, 1.000797, 1.000473, 1.000222, 1.000025], [1.015047, 1.010906, 1.006754, 1.003213, 1.002386, 1.001693, 1.001122, 1.000662, 1.000304, 1.000028], [1.018014, 1.013357, 1.008589, 1.004412, 1.003249, 1.002291, 1.001514, 1.000893, 1.000407, 1.000032], [1.021418, 1.016234, 1.010808, 1.005919, 1.004344, 1.003042, 1.001998, 1.001176, 1.000533, 1.000037], [1.024988, 1.01935, 1.013361, 1.007777, 1.005713, 1.003992, 1.002611, 1.001528, 1.000688, 1.000043]], [[1.001203, 1.000775, 1.000363, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.001012, 1.000647, 1.000295, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000648, 1.000414, 1.000187, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000369, 1.000234, 1.000106, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]]]

[factors.class]
relation = "series"
output_edge = "rise"
