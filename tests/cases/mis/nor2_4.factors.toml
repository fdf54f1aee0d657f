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
delay_shift_ps = [[[-0.9809, -0.3623, 0.5811, 2.0773, 3.0925, 4.2477, 6.2177, 5.9345, 5.8373, 7.9274], [-0.9989, -0.5306, 0.1243, 1.3653, 2.2117, 3.1376, 5.3104, 5.4778, 5.9862, 7.801], [0.7917, 1.1743, 1.6619, 2.1964, 2.3574, 2.9318, 4.9286, 5.6231, 6.8813, 8.109], [3.8548, 4.251, 4.4158, 4.0876, 4.0549, 4.4387, 6.0231, 6.8222, 8.4116, 9.7698], [8.6421, 9.3875, 9.4877, 8.4288, 8.1474, 8.1423, 8.8817, 9.7748, 11.6929, 13.1618], [14.5618, 15.6995, 17.5428, 17.2192, 16.267, 15.6816, 15.336, 16.0195, 18.0193, 19.1663], [22.1707, 23.7928, 27.2214, 30.2632, 30.1362, 29.2511, 27.8694, 27.974, 28.9032, 29.3429], [32.8124, 35.0871, 39.9533, 46.7891, 49.4308, 50.4682, 49.8428, 48.6977, 47.3655, 45.682], [49.1021, 51.9202, 58.3244, 69.3795, 75.6196, 79.9431, 81.7891, 80.6365, 76.5791, 69.405], [72.6521, 76.0217, 84.282, 99.1618, 108.2702, 117.2502, 124.2346, 125.5387, 120.5066, 108.3489], [105.9566, 110.4741, 120.969, 139.6386, 152.9725, 167.392, 180.1878, 187.6753, 186.0449, 172.651]], [[-3.7443, -3.394, -3.1685, -3.3317, -3.5742, -3.8088, -3.7617, -3.7311, -2.4149, 3.0073], [-4.3395, -3.7279, -3.2084, -2.889, -3.056, -3.2128, -3.0319, -2.8449, -1.5451, 2.9344], [-3.9394, -3.3372, -2.8363, -2.4947, -2.5408, -2.5753, -2.2749, -1.8638, -0.4756, 3.0299], [-3.0068, -2.6112, -2.3402, -2.1924, -2.1185, -2.0226, -1.6446, -1.0963, 0.3887, 3.6414], [-1.5646, -1.5226, -1.5269, -1.6379, -1.3707, -1.0823, -0.6142, 0.1366, 1.8038, 4.8941], [-0.604, -0.3256, -0.0208, 0.0963, 0.4811, 0.8697, 1.2795, 1.9646, 3.2925, 5.1166], [1.455, 2.0834, 2.9638, 3.8182, 4.2992, 4.6504, 4.8441, 5.3073, 5.9801, 6.5983], [5.2626, 6.3804, 8.0601, 10.2392, 10.9563, 11.3556, 11.3369, 11.0785, 10.5543, 9.5551], [12.16, 13.8265, 16.5209, 20.6448, 21.6477, 22.0006, 21.5496, 20.13, 17.6746, 13.8989], [23.8299, 26.002, 29.8877, 36.2175, 37.0359, 37.2447, 36.2825, 33.2421, 28.201, 21.1088], [42.644, 45.2516, 50.3017, 58.8259, 59.5541, 59.2938, 57.0634, 52.0119, 43.7759, 32.682]], [[-4.8043, -4.3378, -4.0651, -4.2877, -4.7499, -5.3878, -6.0801, -6.5195, -5.7742, -1.9526], [-5.894, -5.0964, -4.4661, -4.1665, -4.4545, -4.899, -5.405, -5.7418, -5.2012, -2.3082], [-6.6302, -5.6804, -4.9106, -4.4483, -4.5008, -4.691, -4.9598, -5.1352, -4.7496, -2.7382], [-6.7185, -5.8366, -5.1614, -4.7607, -4.6741, -4.7142, -4.8461, -4.9242, -4.599, -3.0075], [-6.8009, -6.068, -5.4727, -5.1377, -4.9199, -4.8125, -4.7996, -4.7887, -4.521, -3.3437], [-7.2296, -6.2689, -5.4124, -4.8288, -4.561, -4.3603, -4.2232, -4.0969, -3.801, -2.9041], [-6.9906, -5.786, -4.5731, -3.5488, -3.3437, -3.2337, -3.1834, -3.117, -2.956, -2.4567], [-5.4358, -4.0046, -2.4091, -0.7565, -0.6204, -0.7441, -1.0533, -1.4202, -1.7601, -1.9456], [-1.3046, 0.1882, 2.0966, 4.5138, 4.5056, 3.9572, 2.9526, 1.621, 0.1529, -1.2778], [7.3686, 8.52, 10.4869, 13.4827, 12.9557, 11.7615, 9.7387, 6.8014, 3.3364, -0.2645], [23.7083, 23.7963, 25.1787, 28.1753, 26.7873, 24.4123, 20.6369, 15.3024, 8.676, 1.426]], [[-3.6003, -3.2659, -3.0468, -3.202, -3.5536, -4.0417, -4.5808, -4.9517, -4.4769, -1.7779], [-4.8729, -4.1891, -3.6206, -3.2881, -3.5177, -3.8725, -4.2789, -4.5583, -4.1573, -1.9226], [-5.9968, -5.0842, -4.3249, -3.8094, -3.848, -4.0009, -4.2144, -4.3343, -3.9478, -2.1199], [-6.5584, -5.6097, -4.8518, -4.319, -4.2247, -4.2382, -4.321, -4.3278, -3.9158, -2.2553], [-7.5246, -6.5322, -5.6709, -5.0301, -4.7833, -4.6328, -4.5511, -4.4256, -3.9592, -2.4349], [-8.6439, -7.4914, -6.472, -5.6439, -5.2455, -4.9202, -4.6471, -4.3552, -3.7914, -2.3745], [-9.5997, -8.3345, -7.1972, -6.244, -5.7209, -5.2375, -4.785, -4.331, -3.6683, -2.3594], [-9.9799, -8.7105, -7.5611, -6.6043, -6.0118, -5.435, -4.8679, -4.2841, -3.5601, -2.3988], [-9.0301, -8.0071, -7.0738, -6.3303, -5.7625, -5.2012, -4.6372, -4.0537, -3.3923, -2.4965], [-5.3243, -5.0492, -4.7856, -4.6812, -4.3358, -4.0003, -3.6701, -3.3449, -3.0156, -2.6533], [3.5877, 2.2021, 0.9472, -0.377, -0.6369, -0.9255, -1.2567, -1.6537, -2.1579, -2.851]], [[-2.7226, -2.496, -2.3322, -2.4709, -2.7431, -3.1213, -3.54, -3.8317, -3.4757, -1.4126], [-3.7428, -3.2043, -2.7293, -2.4059, -2.5763, -2.8399, -3.1447, -3.363, -3.0959, -1.5106], [-4.2798, -3.5925, -3.009, -2.5769, -2.6091, -2.722, -2.8824, -2.9924, -2.7847, -1.6489], [-4.3407, -3.6773, -3.1549, -2.7645, -2.7142, -2.7375, -2.814, -2.8593, -2.6703, -1.7459], [-4.5964, -3.9682, -3.4176, -2.9936, -2.8638, -2.7974, -2.7839, -2.7678, -2.5944, -1.8766], [-5.3585, -4.6159, -3.9499, -3.3897, -3.1679, -2.9948, -2.8624, -2.7371, -2.4841, -1.7847], [-6.0897, -5.247, -4.4776, -3.8008, -3.4993, -3.2254, -2.977, -2.7409, -2.4029, -1.718], [-6.577, -5.6781, -4.8495, -4.109, -3.7537, -3.4104, -3.077, -2.7407, -2.3313, -1.676], [-6.4373, -5.5914, -4.8089, -4.1065, -3.7407, -3.3794, -3.017, -2.643, -2.2203, -1.649], [-4.8977, -4.3439, -3.8369, -3.3955, -3.1147, -2.8375, -2.5588, -2.2746, -1.9717, -1.6163], [-0.6042, -0.8065, -1.0259, -1.2871, -1.2794, -1.2828, -1.3005, -1.3382, -1.4071, -1.529]]]
transition_shift_ps = [[[-0.0504, -0.1149, -0.0708, -0.0308, -0.0508, -0.1226, 0.0014, -0.1235, -0.0848, 0.0716], [0.1185, 0.0706, 0.0178, 0.0, 0.0453, -0.1038, -0.2013, -0.1075, -0.1516, -0.0195], [-0.2237, -0.4491, -0.5279, -0.0062, 0.4645, 0.3348, -0.2994, 0.1514, -0.0684, 0.0], [-0.0002, -0.9141, -1.5874, 0.2681, 0.9531, 0.925, 0.0001, 0.5493, 0.0536, 0.008], [2.1887, 1.4932, -1.0992, -0.7364, 0.6664, 1.345, 1.1716, 1.1989, 0.1858, 0.0373], [3.8569, 4.6276, 2.4928, -2.1126, -2.1691, -0.1083, 1.6223, 1.3965, -0.002, -0.0015], [4.2562, 6.0459, 7.0986, 4.1153, -4.2022, -6.1283, -1.5147, -0.6756, -1.2292, -0.1858], [2.4526, 5.3475, 9.7607, 12.4995, 5.9744, -9.8969, -13.079, -7.8804, -4.0854, 0.005], [-0.5987, 3.2009, 10.7869, 19.5941, 18.4967, 7.0986, -20.0764, -22.3358, -10.3621, 1.6416], [-6.6613, -0.6777, 11.1467, 28.3089, 35.751, 34.798, 11.729, -29.8206, -23.1211, 0.0165], [-15.4294, -9.3422, 4.7256, 33.1539, 50.6356, 64.7256, 63.6144, 24.8605, -33.7339, -13.154]], [[-0.0053, -0.0092, -0.0039, 0.0003, -0.0078, -0.0398, 0.0024, -0.0799, -0.0678, 0.0736], [0.1489, 0.124, 0.0949, 0.0522, 0.1039, 0.1141, 0.1065, 0.1848, 0.1115, -0.0184], [0.0116, 0.0857, 0.1746, 0.1436, 0.3268, 0.4731, 0.3268, 0.6624, 0.4461, 0.0001], [0.1478, -0.0605, 0.05, 0.2249, 0.5361, 0.8343, 0.6678, 1.1259, 0.7077, 0.0076], [2.2111, 1.6891, 0.4625, 0.3513, 0.6822, 1.2144, 1.5174, 1.8176, 1.0138, 0.0363], [3.5728, 3.5545, 1.645, 0.6185, 0.3364, 0.7428, 1.5722, 1.6683, 0.7372, 0.4448], [3.4084, 3.9842, 3.2409, 1.5834, 0.033, -1.2734, -0.0332, 0.2038, -0.2296, 0.6422], [0.6034, 2.3404, 3.8399, 3.5123, 2.556, -2.6014, -5.1278, -3.7463, -2.033, 1.0245], [-4.1965, -1.4426, 2.9851, 5.8665, 6.0715, 2.8789, -7.9316, -10.4427, -5.3009, 2.0676], [-13.2519, -8.3937, 0.2893, 8.7948, 11.2175, 11.6848, 4.0269, -12.9108, -10.7327, 0.8528], [-27.1471, -22.2495, -8.8545, 10.072, 15.6173, 20.7615, 21.2107, 8.035, -13.675, -5.246]], [[0.0355, 0.0257, 0.0159, 0.0012, -0.0068, -0.0385, 0.004, -0.0781, -0.0657, 0.0756], [0.4032, 0.3299, 0.2612, 0.1845, 0.2437, 0.2652, 0.2686, 0.3478, 0.239, -0.0173], [0.7756, 0.7012, 0.655, 0.5072, 0.6882, 0.8403, 0.6992, 1.019, 0.7154, 0.0002], [1.3712, 0.9337, 0.8252, 0.794, 1.0828, 1.3685, 1.1898, 1.6084, 1.0623, 0.0072], [4.1686, 3.2718, 1.6911, 1.24, 1.51, 1.9922, 2.2454, 2.4643, 1.4731, 0.0353], [5.8739, 5.2364, 2.7701, 1.3371, 1.0193, 1.2826, 1.9856, 2.063, 1.1595, 0.7261], [6.0557, 5.6393, 3.8315, 1.3898, 0.7107, -0.3502, 0.4166, 0.6049, 0.312, 1.1645], [3.5199, 3.8242, 3.5542, 1.3136, 1.4197, -1.0544, -2.8571, -2.1745, -0.9204, 1.6677], [-1.2321, -0.4308, 1.4705, 0.9634, 1.4925, 0.889, -3.5532, -5.1156, -2.4361, 2.3363], [-10.7598, -8.4645, -3.0749, 0.0808, 0.7013, 1.4616, 0.3665, -4.1106, -3.3843, 1.3806], [-26.1698, -24.3357, -13.8143, -1.778, -1.4891, -1.0649, -0.6422, -0.6412, -1.1085, -0.255]], [[0.0196, 0.0143, 0.009, 0.0012, 0.0013, 0.0014, 0.0016, 0.0016, 0.0013, 0.0], [0.4601, 0.3689, 0.2817, 0.1798, 0.19, 0.2053, 0.2202, 0.2215, 0.1732, 0.0012], [0.9962, 0.8501, 0.731, 0.4943, 0.4915, 0.4993, 0.5067, 0.4855, 0.3673, 0.0024], [1.7524, 1.1897, 0.9537, 0.7738, 0.7435, 0.7266, 0.7102, 0.6571, 0.4842, 0.0032], [4.8087, 3.7, 1.9036, 1.2084, 1.1258, 1.0582, 0.9908, 0.881, 0.6275, 0.004], [6.852, 5.7824, 3.1571, 1.3612, 1.239, 1.13, 1.0183, 0.8722, 0.6072, 0.0382], [7.6203, 6.4082, 4.2277, 1.5336, 1.3501, 1.1952, 1.0502, 0.8711, 0.5951, 0.0798], [6.9665, 5.7875, 4.3092, 1.6801, 1.4659, 1.2272, 1.043, 0.8557, 0.5866, 0.1346], [5.8, 4.4545, 3.5742, 1.6852, 1.4945, 1.2503, 0.9644, 0.7807, 0.5687, 0.2121], [3.1957, 2.2374, 2.0794, 1.3746, 1.3046, 1.1517, 0.8879, 0.6184, 0.5141, 0.3285], [-1.5233, -1.5565, -0.739, 0.3586, 0.5766, 0.6917, 0.6594, 0.4817, 0.3957, 0.51]], [[0.0105, 0.0076, 0.0046, 0.0001, 0.0, -0.0, -0.0002, -0.0004, -0.001, -0.002], [0.2557, 0.208, 0.16, 0.1001, 0.1057, 0.1142, 0.1224, 0.1229, 0.0957, -0.0008], [0.3515, 0.351, 0.3699, 0.276, 0.2745, 0.2788, 0.2829, 0.2709, 0.2047, 0.0005], [0.68, 0.364, 0.366, 0.4325, 0.4155, 0.406, 0.3968, 0.3671, 0.2703, 0.0012], [3.052, 2.3531, 0.9566, 0.6756, 0.6294, 0.5916, 0.554, 0.4925, 0.3507, 0.002], [4.8263, 4.2336, 2.1016, 0.7848, 0.7143, 0.6592, 0.598, 0.5102, 0.3523, 0.0195], [5.3624, 4.6841, 3.0826, 0.9784, 0.7884, 0.6889, 0.6356, 0.5313, 0.3603, 0.0408], [4.7108, 4.0689, 3.1794, 1.2607, 1.0178, 0.693, 0.5803, 0.5209, 0.3709, 0.0688], [3.9746, 3.118, 2.6992, 1.5135, 1.333, 0.9734, 0.4908, 0.4186, 0.3711, 0.1085], [2.71, 2.0166, 1.9286, 1.6605, 1.7278, 1.5065, 0.9065, 0.3069, 0.3313, 0.1681], [0.8159, 0.8231, 0.8018, 1.2595, 1.8584, 2.0795, 1.7582, 0.8886, 0.2782, 0.261]]]
k = [[[0.975263, 0.991667, 1.010706, 1.024942, 1.027375, 1.02619, 1.0255, 1.015521, 1.009533, 1.007961], [0.977858, 0.989136, 1.002095, 1.015498, 1.018767, 1.018758, 1.021329, 1.014149, 1.009701, 1.00779], [1.013706, 1.019063, 1.023094, 1.021917, 1.018159, 1.016364, 1.01888, 1.014123, 1.010955, 1.007993], [1.056823, 1.058982, 1.053216, 1.036648, 1.028776, 1.023366, 1.022151, 1.016708, 1.013175, 1.009533], [1.106569, 1.109234, 1.096815, 1.065964, 1.051808, 1.039501, 1.030878, 1.023047, 1.017865, 1.012655], [1.148603, 1.151523, 1.149104, 1.114526, 1.089967, 1.068107, 1.049229, 1.035692, 1.026517, 1.01802], [1.185932, 1.188448, 1.189905, 1.166825, 1.140213, 1.109809, 1.079971, 1.057378, 1.040236, 1.02666], [1.22572, 1.227632, 1.227756, 1.210555, 1.188854, 1.158163, 1.122643, 1.088998, 1.060901, 1.039448], [1.273238, 1.272179, 1.267942, 1.251274, 1.233315, 1.204423, 1.167747, 1.127168, 1.088411, 1.055793], [1.325973, 1.320607, 1.310566, 1.28756, 1.267781, 1.241804, 1.208638, 1.166398, 1.121242, 1.078861], [1.367871, 1.362442, 1.349642, 1.319972, 1.300768, 1.276362, 1.244661, 1.204777, 1.158364, 1.110085]], [[0.905575, 0.921933, 0.941626, 0.959996, 0.968361, 0.976516, 0.984573, 0.990242, 0.996056, 1.00302], [0.903807, 0.923668, 0.945933, 0.967207, 0.974069, 0.980792, 0.987822, 0.992652, 0.997496, 1.00293], [0.9318, 0.945827, 0.960587, 0.975106, 0.980428, 0.985626, 0.991286, 0.995319, 0.999243, 1.002987], [0.955677, 0.96377, 0.971798, 0.980344, 0.984966, 0.989353, 0.993952, 0.997315, 1.000609, 1.003553], [0.980706, 0.982283, 0.984419, 0.987182, 0.991284, 0.994749, 0.997865, 1.000322, 1.002756, 1.004706], [0.993836, 0.996857, 0.999823, 1.00064, 1.002661, 1.003777, 1.004107, 1.004377, 1.004845, 1.004811], [1.012202, 1.016501, 1.020676, 1.021048, 1.020003, 1.017458, 1.0139, 1.010886, 1.008325, 1.005995], [1.036202, 1.041394, 1.045947, 1.046077, 1.041859, 1.035587, 1.027896, 1.020247, 1.01357, 1.008251], [1.067667, 1.072482, 1.075897, 1.07477, 1.066791, 1.056258, 1.044198, 1.031746, 1.020406, 1.011173], [1.106919, 1.109658, 1.110132, 1.105027, 1.0916, 1.07681, 1.060932, 1.044061, 1.028373, 1.015364], [1.148056, 1.148461, 1.145389, 1.134795, 1.117093, 1.097893, 1.077481, 1.056751, 1.037263, 1.020839]], [[0.878843, 0.900224, 0.925107, 0.948517, 0.957953, 0.966781, 0.975065, 0.98295, 0.99057, 0.998039], [0.869349, 0.895647, 0.924739, 0.952706, 0.962202, 0.970711, 0.978291, 0.985169, 0.991571, 0.997695], [0.885216, 0.907789, 0.931763, 0.955612, 0.965331, 0.973818, 0.981001, 0.987102, 0.992438, 0.997301], [0.900963, 0.919018, 0.937799, 0.957317, 0.96683, 0.975183, 0.982177, 0.98794, 0.992797, 0.997065], [0.916136, 0.929392, 0.944155, 0.959792, 0.968715, 0.976653, 0.983314, 0.988709, 0.993093, 0.996785], [0.926222, 0.939496, 0.953998, 0.967883, 0.974775, 0.981063, 0.986443, 0.990872, 0.994407, 0.99727], [0.941374, 0.954173, 0.968097, 0.980437, 0.984443, 0.987861, 0.990865, 0.993607, 0.995885, 0.997768], [0.962606, 0.97402, 0.986267, 0.996596, 0.99763, 0.997668, 0.997408, 0.997405, 0.997737, 0.99832], [0.99274, 1.000987, 1.009632, 1.016348, 1.013901, 1.010119, 1.006056, 1.002556, 1.000177, 0.998973], [1.033061, 1.035931, 1.038643, 1.039099, 1.032043, 1.024256, 1.016355, 1.009015, 1.003357, 0.999807], [1.082313, 1.078071, 1.072775, 1.064562, 1.052668, 1.040304, 1.028021, 1.016697, 1.007385, 1.000909]], [[0.909206, 0.924879, 0.943868, 0.961553, 0.968543, 0.97508, 0.981213, 0.98705, 0.992688, 0.998214], [0.891984, 0.914225, 0.938987, 0.962677, 0.970151, 0.976848, 0.982814, 0.988226, 0.993263, 0.99808], [0.896181, 0.917467, 0.939902, 0.961988, 0.970359, 0.977669, 0.983856, 0.989114, 0.993715, 0.99791], [0.903323, 0.922166, 0.94153, 0.961277, 0.970019, 0.977689, 0.984109, 0.989401, 0.993867, 0.997799], [0.907212, 0.92399, 0.942133, 0.960634, 0.969584, 0.977525, 0.984177, 0.989566, 0.993951, 0.997659], [0.911789, 0.927697, 0.944992, 0.962462, 0.970989, 0.978631, 0.985083, 0.990296, 0.994421, 0.997767], [0.919493, 0.933988, 0.94979, 0.96558, 0.973383, 0.980338, 0.98627, 0.991117, 0.994893, 0.997856], [0.931347, 0.94349, 0.956897, 0.97028, 0.977032, 0.982967, 0.988022, 0.992171, 0.995423, 0.997929], [0.94975, 0.958025, 0.967503, 0.977073, 0.982221, 0.9867, 0.990489, 0.993607, 0.996084, 0.997993], [0.976111, 0.978706, 0.982366, 0.986425, 0.989276, 0.99175, 0.993836, 0.995566, 0.996966, 0.998069], [1.012456, 1.007225, 1.002738, 0.999136, 0.998748, 0.998472, 0.998294, 0.998196, 0.998163, 0.998182]], [[0.93134, 0.942588, 0.957033, 0.970332, 0.975718, 0.980755, 0.985482, 0.989979, 0.994324, 0.998581], [0.917034, 0.934389, 0.954007, 0.972691, 0.978139, 0.983021, 0.987369, 0.991314, 0.994983, 0.998492], [0.925907, 0.941682, 0.958187, 0.974286, 0.979902, 0.984807, 0.988958, 0.992484, 0.995567, 0.998375], [0.936014, 0.948978, 0.96198, 0.975214, 0.980739, 0.985589, 0.989651, 0.992997, 0.995818, 0.998296], [0.94332, 0.953825, 0.965126, 0.976572, 0.98179, 0.986429, 0.990321, 0.993474, 0.996036, 0.998196], [0.945316, 0.95545, 0.966428, 0.977455, 0.98248, 0.986993, 0.990812, 0.993902, 0.996344, 0.998322], [0.948929, 0.958442, 0.968763, 0.979048, 0.983719, 0.987892, 0.991458, 0.994378, 0.996655, 0.998439], [0.954756, 0.963163, 0.972355, 0.981509, 0.985659, 0.989312, 0.992429, 0.994991, 0.997002, 0.998553], [0.964178, 0.970688, 0.977908, 0.985127, 0.988459, 0.991359, 0.993812, 0.995832, 0.997437, 0.998674], [0.978025, 0.98168, 0.985862, 0.990153, 0.992297, 0.994148, 0.995703, 0.996985, 0.998016, 0.998824], [0.997902, 0.997354, 0.997035, 0.997051, 0.997484, 0.997882, 0.998234, 0.99854, 0.998802, 0.999025]]]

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
delay_shift_ps = [[[11.3253, 11.8841, 12.5, 13.4062, 14.1921, 15.2238, 17.015, 17.546, 17.8292, 19.0092], [12.0834, 12.7342, 13.3588, 14.1361, 14.7135, 15.3415, 16.9278, 17.6106, 17.9718, 19.3056], [14.4323, 14.8085, 15.3088, 16.0141, 16.1222, 16.4598, 17.7056, 18.6852, 19.1749, 20.845], [18.6872, 18.1227, 17.5773, 17.1865, 17.3789, 17.8678, 18.9983, 20.1474, 20.7153, 22.3754], [24.8569, 24.2425, 22.2786, 20.0163, 19.9385, 20.4024, 21.5129, 22.6746, 23.3385, 24.9432], [32.2057, 31.646, 30.1542, 26.7973, 25.5264, 25.2474, 25.8797, 26.721, 27.4919, 29.1828], [41.6151, 41.3674, 40.3713, 37.5941, 35.6216, 33.9949, 33.2637, 33.0094, 33.8069, 35.8219], [53.3829, 53.5922, 53.6687, 52.486, 50.6607, 47.9739, 45.0965, 43.0595, 43.2243, 45.66], [69.2118, 70.1532, 71.9184, 73.1731, 72.0663, 69.0892, 64.4946, 60.1184, 58.2764, 59.9401], [88.8966, 91.1987, 95.6587, 101.1473, 102.4491, 100.9227, 95.9448, 89.9258, 84.5618, 82.8711], [119.8945, 122.8934, 129.6595, 141.1277, 146.3655, 148.8858, 146.9956, 140.407, 130.9184, 122.959]], [[6.774, 6.3765, 5.653, 4.3877, 4.6607, 4.9468, 5.4894, 5.6034, 6.2927, 9.8361], [7.1995, 6.8841, 6.1829, 4.9555, 5.1963, 5.41, 6.0083, 6.3231, 7.0189, 9.9432], [8.547, 8.0784, 7.32, 6.1449, 6.2413, 6.4187, 7.0065, 7.5818, 8.2866, 10.6901], [10.999, 9.8976, 8.5737, 6.9802, 7.1222, 7.4046, 8.0037, 8.71, 9.4093, 11.4519], [14.5098, 13.2465, 11.1253, 8.7425, 8.7717, 9.0692, 9.7043, 10.4401, 11.1113, 12.7412], [18.3056, 16.8913, 14.8301, 11.7566, 11.1886, 11.056, 11.3246, 11.6707, 11.9611, 12.6789], [22.9009, 21.4862, 19.529, 16.5723, 15.561, 14.675, 14.1283, 13.6882, 13.4981, 13.42], [28.215, 26.9561, 25.487, 23.2537, 22.0372, 20.3885, 18.5831, 16.9717, 15.8935, 14.9494], [34.6718, 33.9043, 33.4341, 32.5914, 31.1965, 28.8565, 25.7378, 22.5219, 19.8075, 17.3336], [41.3668, 41.8899, 43.3805, 45.3039, 44.114, 41.3415, 36.9406, 31.8961, 26.6035, 21.3975], [50.0615, 52.737, 57.0657, 63.5881, 62.6657, 59.6926, 54.322, 46.8129, 37.9184, 28.526]], [[3.3009, 2.8397, 2.088, 0.8108, 0.8562, 0.9256, 1.0398, 1.0799, 1.0168, 0.6631], [3.5085, 3.1023, 2.3737, 1.1638, 1.1829, 1.2179, 1.3288, 1.3578, 1.2227, 0.5808], [4.1657, 3.6945, 2.9533, 1.8169, 1.7768, 1.7642, 1.8257, 1.7996, 1.5171, 0.5353], [5.3615, 4.5576, 3.5637, 2.3117, 2.2739, 2.2487, 2.2527, 2.1545, 1.7397, 0.5283], [7.074, 6.1523, 4.7886, 3.2678, 3.1342, 3.0283, 2.9225, 2.6753, 2.0546, 0.5392], [8.9523, 7.8988, 6.4809, 4.5805, 4.1862, 3.8968, 3.6288, 3.2199, 2.446, 0.7876], [11.2428, 10.1286, 8.685, 6.7353, 6.0627, 5.404, 4.7799, 4.052, 3.0247, 1.1176], [13.9206, 12.8303, 11.5605, 9.8612, 8.9559, 7.8353, 6.6199, 5.3577, 3.8869, 1.5762], [17.2243, 16.3312, 15.5082, 14.424, 13.2523, 11.5971, 9.6058, 7.501, 5.2382, 2.2304], [20.7567, 20.4926, 20.6474, 20.9295, 19.6107, 17.4101, 14.4447, 11.1401, 7.5199, 3.2643], [25.5217, 26.3553, 28.0019, 30.681, 29.1741, 26.4106, 22.3576, 17.2657, 11.48, 5.07]], [[0.7475, 0.6106, 0.3919, 0.0223, 0.0237, 0.0252, 0.0281, 0.0289, 0.0308, 0.0408], [0.7126, 0.5792, 0.3683, 0.0325, 0.0333, 0.0343, 0.0376, 0.0388, 0.0378, 0.0324], [0.6923, 0.5474, 0.3448, 0.0514, 0.0505, 0.0504, 0.0526, 0.0526, 0.0467, 0.0261], [0.6895, 0.5224, 0.3209, 0.0658, 0.0649, 0.0645, 0.0651, 0.0632, 0.053, 0.0235], [0.5494, 0.4285, 0.2694, 0.0934, 0.0898, 0.0871, 0.0845, 0.0782, 0.0617, 0.0214], [0.8159, 0.6559, 0.4483, 0.1984, 0.1807, 0.1676, 0.1551, 0.1359, 0.0997, 0.0227], [1.213, 1.0002, 0.7249, 0.3885, 0.3472, 0.3064, 0.2668, 0.2196, 0.1518, 0.0257], [1.8008, 1.5068, 1.1467, 0.7057, 0.6345, 0.5467, 0.4512, 0.35, 0.2274, 0.0305], [2.7372, 2.2996, 1.8108, 1.2247, 1.1112, 0.9536, 0.7664, 0.5671, 0.3449, 0.0377], [4.1828, 3.5035, 2.8201, 2.0463, 1.8883, 1.637, 1.3089, 0.9448, 0.5414, 0.0494], [6.8488, 5.5911, 4.4679, 3.3822, 3.1564, 2.777, 2.248, 1.6041, 0.8822, 0.07]], [[0.0329, 0.0267, 0.0168, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001], [0.0295, 0.0235, 0.0144, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001], [0.0247, 0.0187, 0.0109, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0183, 0.0131, 0.0073, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
transition_shift_ps = [[[0.1446, 0.0792, 0.0784, -0.0422, -0.0563, -0.0438, 0.0005, -0.4102, -0.8068, -0.0476], [0.2423, 0.3114, 0.2942, 0.0044, 0.0121, 0.025, 0.1408, -0.1256, -0.5312, 0.0434], [-2.1216, -1.581, -0.5111, 0.0561, 0.0687, -0.0297, 0.0905, 0.0525, -0.3199, -0.005], [-5.9479, -5.6245, -3.6574, 0.123, 0.1502, -0.0898, 0.0003, 0.1248, -0.2331, 0.0887], [-4.0762, -6.0053, -8.0274, -2.0339, -0.5596, -0.4603, -0.102, 0.2225, -0.1035, 0.2616], [-2.2367, -2.8124, -6.919, -9.5827, -5.1993, -1.8658, -0.5534, 0.168, -0.0027, 0.3431], [-1.8215, -2.1225, -4.6683, -10.1682, -15.4101, -8.1007, -1.7747, -0.0546, -0.1046, 0.1841], [-1.6485, -1.3588, -2.7894, -8.0754, -14.7527, -22.5151, -8.7909, -0.6766, 0.0005, 0.005], [-0.4765, -0.1672, -0.7969, -4.8811, -10.1821, -19.5948, -30.5125, -8.6887, -0.9681, -0.318], [1.8369, 2.4846, 3.2284, 0.8611, -3.3485, -11.4243, -27.9326, -45.4182, -12.3974, -3.4859], [0.5363, 2.902, 5.5077, 4.9788, 2.3715, -4.62, -21.0296, -54.4056, -69.9412, -19.154]], [[0.1437, 0.0812, 0.0758, -0.03, -0.0429, -0.0356, 0.0001, -0.3714, -0.7686, -0.0476], [0.3025, 0.3199, 0.2587, -0.018, -0.0205, -0.0214, 0.0483, -0.1454, -0.4125, 0.0287], [-1.5855, -1.1678, -0.3606, 0.0122, -0.0847, -0.2593, -0.3082, -0.4265, -0.5538, -0.0019], [-4.4666, -4.2497, -2.774, 0.0699, -0.1451, -0.5117, -0.6731, -0.7853, -0.83, 0.0146], [-2.9673, -4.4537, -6.0841, -1.5772, -0.8051, -1.0756, -1.2236, -1.3557, -1.2801, 0.0], [-1.3963, -1.8885, -5.2239, -7.498, -3.7524, -1.6211, -1.1397, -1.0763, -1.1148, -0.3768], [-0.6616, -0.9767, -3.1776, -7.9331, -11.0073, -5.1007, -1.3698, -0.7879, -0.9288, -0.6847], [0.1017, 0.243, -1.108, -5.8734, -10.5127, -14.2666, -4.6178, -0.5139, -0.5693, -0.9169], [2.0069, 2.1224, 1.4068, -2.4575, -6.4788, -12.2327, -16.8201, -3.4765, -0.3401, -1.059], [5.2567, 5.6487, 6.1791, 3.794, 0.2522, -5.4645, -15.0621, -21.9324, -4.168, -1.8615], [5.0087, 7.1107, 9.5041, 8.8534, 7.0085, 1.7399, -9.1207, -27.1787, -30.6405, -7.215]], [[0.1181, 0.07, 0.0597, -0.0095, -0.0202, -0.0217, -0.0006, -0.3056, -0.7039, -0.0476], [0.1975, 0.1917, 0.1158, -0.0436, -0.0086, 0.0361, 0.1385, 0.0515, -0.1902, 0.0287], [-1.7379, -1.0781, -0.3177, -0.0459, -0.0379, -0.0668, -0.0251, -0.031, -0.139, -0.0019], [-4.8719, -3.7854, -1.9238, -0.0095, -0.0661, -0.1987, -0.2335, -0.2478, -0.2932, 0.0146], [-3.3396, -4.1247, -4.2493, -0.7307, -0.373, -0.4983, -0.5668, -0.628, -0.593, 0.0], [-1.6903, -1.9151, -3.7881, -3.6829, -1.7889, -0.7276, -0.4961, -0.4692, -0.4722, -0.071], [-1.0851, -1.2399, -2.4735, -4.1349, -5.7143, -2.5189, -0.5806, -0.2928, -0.3319, -0.1291], [-0.5599, -0.3728, -1.1475, -3.2524, -5.7648, -7.5662, -2.2106, -0.0986, -0.0989, -0.1728], [1.0286, 0.9504, 0.4085, -1.6228, -3.8348, -6.7678, -8.5716, -1.356, 0.1359, -0.1996], [3.8423, 3.5346, 3.4315, 1.5477, -0.3646, -3.3155, -7.7962, -9.6893, -0.994, -0.3509], [3.0326, 3.9587, 4.8347, 3.3173, 2.797, 0.2876, -4.8086, -11.8179, -9.9378, -1.36]], [[0.0393, 0.0237, 0.0195, -0.0012, -0.0013, -0.0008, 0.0, -0.0037, -0.0036, 0.0], [0.1064, 0.0876, 0.052, 0.0054, 0.004, 0.0023, 0.0013, -0.0037, -0.0061, 0.0], [-0.2326, -0.1128, -0.0013, 0.0085, 0.0046, -0.0008, -0.004, -0.0086, -0.0109, 0.0], [-0.6664, -0.4562, -0.1711, 0.0078, 0.0024, -0.0054, -0.0097, -0.0132, -0.0144, 0.0], [-0.3951, -0.4344, -0.346, -0.0235, -0.012, -0.016, -0.0182, -0.0202, -0.019, 0.0], [-0.2673, -0.2736, -0.3506, -0.1972, -0.143, -0.1091, -0.0943, -0.0816, -0.0593, -0.001], [-0.3211, -0.3426, -0.3974, -0.3665, -0.3623, -0.2783, -0.2136, -0.1711, -0.1136, -0.0019], [-0.4235, -0.4781, -0.5682, -0.6468, -0.6084, -0.5592, -0.4227, -0.3108, -0.1923, -0.0025], [-0.4943, -0.6812, -0.8925, -1.1426, -1.0264, -0.9092, -0.773, -0.5456, -0.3141, -0.0029], [-0.4989, -0.9421, -1.4165, -1.9855, -1.7448, -1.4992, -1.241, -0.9396, -0.5153, -0.0052], [-0.3113, -1.2596, -2.2598, -3.4003, -2.9532, -2.4944, -2.0103, -1.4861, -0.8639, -0.02]], [[0.0021, 0.0013, 0.001, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0069, 0.0053, 0.0029, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [-0.0022, 0.0001, 0.0019, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [-0.0074, -0.0046, -0.0007, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
k = [[[1.414129, 1.38053, 1.295037, 1.18631, 1.139313, 1.100671, 1.073015, 1.047324, 1.029699, 1.019306], [1.377356, 1.358002, 1.289641, 1.187673, 1.139668, 1.098938, 1.071318, 1.046958, 1.0297, 1.019502], [1.327103, 1.30944, 1.262932, 1.185354, 1.138911, 1.099373, 1.071315, 1.048524, 1.031136, 1.020808], [1.349614, 1.31168, 1.252256, 1.174593, 1.136196, 1.101217, 1.073372, 1.05101, 1.033083, 1.022106], [1.380518, 1.340312, 1.261606, 1.172237, 1.137049, 1.10524, 1.078233, 1.055144, 1.036304, 1.024258], [1.400832, 1.360987, 1.287065, 1.190335, 1.148797, 1.114407, 1.085992, 1.060995, 1.041028, 1.0277], [1.41707, 1.380657, 1.310093, 1.215954, 1.17006, 1.129919, 1.09695, 1.068411, 1.047384, 1.032741], [1.427758, 1.395135, 1.331948, 1.242417, 1.194446, 1.149149, 1.10966, 1.077875, 1.055274, 1.039428], [1.433501, 1.406496, 1.352382, 1.268718, 1.21994, 1.171876, 1.127717, 1.09181, 1.065871, 1.04782], [1.430214, 1.410887, 1.367964, 1.295058, 1.249788, 1.201343, 1.153821, 1.113793, 1.082084, 1.059217], [1.437429, 1.420354, 1.384535, 1.324492, 1.284118, 1.238574, 1.191022, 1.145691, 1.106434, 1.075993]], [[1.247703, 1.204176, 1.133427, 1.060977, 1.045751, 1.032712, 1.023556, 1.015113, 1.010482, 1.009989], [1.224835, 1.193536, 1.134056, 1.06579, 1.049326, 1.034889, 1.025313, 1.01686, 1.011599, 1.010044], [1.193715, 1.168807, 1.125723, 1.071124, 1.053776, 1.038752, 1.028221, 1.019689, 1.013456, 1.010671], [1.205778, 1.170222, 1.123043, 1.07091, 1.055816, 1.041945, 1.03091, 1.022052, 1.015027, 1.011314], [1.222121, 1.185952, 1.130639, 1.075228, 1.060293, 1.046781, 1.03529, 1.02539, 1.017284, 1.012391], [1.227831, 1.19268, 1.141181, 1.083504, 1.06522, 1.050099, 1.037629, 1.02664, 1.01785, 1.012035], [1.229515, 1.197713, 1.150003, 1.095197, 1.074289, 1.056084, 1.041178, 1.028368, 1.018919, 1.012266], [1.226087, 1.198747, 1.15764, 1.107402, 1.084583, 1.063387, 1.045188, 1.030694, 1.020324, 1.012909], [1.217163, 1.196455, 1.163819, 1.119687, 1.095209, 1.071787, 1.050968, 1.034394, 1.022389, 1.013829], [1.200194, 1.188731, 1.166869, 1.132157, 1.107557, 1.082477, 1.059224, 1.040361, 1.025824, 1.01529], [1.182647, 1.180386, 1.169241, 1.146207, 1.121644, 1.095651, 1.070592, 1.048575, 1.030827, 1.01763]], [[1.120703, 1.090927, 1.049283, 1.011268, 1.008405, 1.006121, 1.004462, 1.002913, 1.001694, 1.000673], [1.109568, 1.087216, 1.051466, 1.015451, 1.011229, 1.007854, 1.005598, 1.003621, 1.002021, 1.000587], [1.094414, 1.077201, 1.050724, 1.02103, 1.015309, 1.010651, 1.007354, 1.004673, 1.002463, 1.000534], [1.100307, 1.078383, 1.051144, 1.023484, 1.01782, 1.012738, 1.0087, 1.005455, 1.002778, 1.000522], [1.108291, 1.086365, 1.05623, 1.028119, 1.021543, 1.015621, 1.010628, 1.006506, 1.003196, 1.000524], [1.11142, 1.090102, 1.061697, 1.032534, 1.024402, 1.017658, 1.012058, 1.00735, 1.00365, 1.000748], [1.112676, 1.093202, 1.06671, 1.03869, 1.028944, 1.020653, 1.013931, 1.008398, 1.004239, 1.001021], [1.111546, 1.094598, 1.071503, 1.045546, 1.034375, 1.02436, 1.016097, 1.00969, 1.00497, 1.001361], [1.107883, 1.094629, 1.075986, 1.05297, 1.040445, 1.02885, 1.019022, 1.011455, 1.005921, 1.001779], [1.100452, 1.092327, 1.079423, 1.061054, 1.047814, 1.034734, 1.023158, 1.014097, 1.0073, 1.002333], [1.093115, 1.090148, 1.083046, 1.070544, 1.056631, 1.04232, 1.029054, 1.017915, 1.009333, 1.003133]], [[1.027334, 1.019551, 1.00925, 1.00031, 1.000233, 1.000167, 1.000121, 1.000078, 1.000051, 1.000041], [1.022254, 1.016283, 1.007985, 1.000431, 1.000316, 1.000221, 1.000158, 1.000103, 1.000062, 1.000033], [1.015691, 1.011439, 1.005922, 1.000595, 1.000435, 1.000304, 1.000212, 1.000137, 1.000076, 1.000026], [1.0129, 1.008984, 1.004605, 1.000668, 1.000509, 1.000365, 1.000251, 1.00016, 1.000085, 1.000023], [1.00841, 1.006015, 1.003163, 1.000804, 1.000617, 1.000449, 1.000307, 1.00019, 1.000096, 1.000021], [1.010155, 1.007482, 1.004268, 1.001409, 1.001053, 1.000759, 1.000515, 1.00031, 1.000149, 1.000022], [1.012157, 1.009204, 1.005568, 1.002232, 1.001658, 1.001171, 1.000778, 1.000455, 1.000213, 1.000023], [1.01443, 1.01111, 1.007092, 1.003259, 1.002435, 1.0017, 1.001097, 1.000633, 1.000291, 1.000026], [1.017144, 1.013325, 1.008872, 1.004498, 1.003391, 1.002372, 1.001518, 1.000866, 1.00039, 1.00003], [1.020243, 1.015785, 1.010848, 1.005969, 1.004604, 1.003266, 1.002098, 1.001196, 1.000526, 1.000035], [1.024988, 1.019124, 1.013251, 1.007777, 1.006127, 1.00445, 1.002921, 1.001664, 1.000717, 1.000043]], [[1.001203, 1.000855, 1.000397, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000921, 1.000661, 1.000312, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.00056, 1.000391, 1.000187, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000342, 1.000225, 1.000105, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]]]

[factors.class]
relation = "series"
output_edge = "rise"
