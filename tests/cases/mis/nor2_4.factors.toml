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
delay_shift_ps = [[[-0.9809, -0.3623, 0.5811, 2.0773, 3.0925, 4.2477, 6.2177, 5.9345, 5.8373, 7.9274], [-0.9989, -0.5306, 0.1243, 1.3653, 2.2117, 3.1376, 5.3104, 5.4778, 5.9862, 7.801], [0.7917, 1.1743, 1.6619, 2.1964, 2.3574, 2.9318, 4.9286, 5.6231, 6.8813, 8.109], [3.8548, 4.251, 4.4158, 4.0876, 4.0549, 4.4387, 6.0231, 6.8222, 8.4116, 9.7698], [8.6421, 9.3875, 9.4877, 8.4288, 8.1474, 8.1423, 8.8817, 9.7748, 11.6929, 13.1618], [14.5618, 15.6995, 17.5428, 17.2192, 16.267, 15.6816, 15.336, 16.0195, 18.0193, 19.1663], [22.1707, 23.7928, 27.2214, 30.2632, 30.1362, 29.2511, 27.8694, 27.974, 28.9032, 29.3429], [32.8124, 35.0871, 39.9533, 46.7891, 49.4308, 50.4682, 49.8428, 48.6977, 47.3655, 45.682], [49.1021, 51.9202, 58.3244, 69.3795, 75.6196, 79.9431, 81.7891, 80.6365, 76.5791, 69.405], [72.6521, 76.0217, 84.282, 99.1618, 108.2702, 117.2502, 124.2346, 125.5387, 120.5066, 108.3489], [105.9566, 110.4741, 120.969, 139.6386, 152.9725, 167.392, 180.1878, 187.6753, 186.0449, 172.651]], [[-3.7443, -3.3616, -3.1295, -3.3317, -3.5563, -3.768, -3.692, -3.6299, -2.2985, 3.0698], [-4.3119, -3.6894, -3.1753, -2.889, -3.0382, -3.1738, -2.9682, -2.757, -1.4518, 2.9637], [-3.8945, -3.2989, -2.8114, -2.4947, -2.521, -2.5351, -2.214, -1.7865, -0.4039, 3.0251], [-2.9693, -2.5832, -2.324, -2.1924, -2.0965, -1.9801, -1.5832, -1.0229, 0.4499, 3.6182], [-1.5646, -1.5226, -1.5269, -1.6379, -1.3456, -1.0358, -0.5508, 0.2071, 1.8544, 4.8508], [-0.5751, -0.296, 0.0104, 0.131, 0.5323, 0.9332, 1.3503, 2.0337, 3.3374, 5.081], [1.5204, 2.1503, 3.0338, 3.8947, 4.3804, 4.7328, 4.923, 5.3752, 6.0197, 6.5696], [5.3677, 6.4876, 8.1717, 10.3599, 11.0677, 11.4554, 11.422, 11.1438, 10.5884, 9.5328], [12.2953, 13.9642, 16.6636, 20.7976, 21.7777, 22.1078, 21.6333, 20.1881, 17.7017, 13.8831], [23.9531, 26.1272, 30.017, 36.3549, 37.1467, 37.3308, 36.345, 33.2819, 28.2177, 21.1002], [42.644, 45.2516, 50.3017, 58.8259, 59.5541, 59.2938, 57.0634, 52.0119, 43.7759, 32.682]], [[-4.8043, -4.3053, -4.0261, -4.2877, -4.7499, -5.3878, -6.0801, -6.5195, -5.7742, -1.9526], [-5.8664, -5.0578, -4.433, -4.1665, -4.4545, -4.899, -5.405, -5.7418, -5.2012, -2.3082], [-6.5853, -5.6421, -4.8856, -4.4483, -4.5008, -4.691, -4.9598, -5.1352, -4.7496, -2.7382], [-6.681, -5.8085, -5.1451, -4.7607, -4.6741, -4.7142, -4.8461, -4.9242, -4.599, -3.0075], [-6.8009, -6.068, -5.4727, -5.1377, -4.9199, -4.8125, -4.7996, -4.7887, -4.521, -3.3437], [-7.2135, -6.2532, -5.3967, -4.8122, -4.5485, -4.3512, -4.2172, -4.0935, -3.7999, -2.9043], [-6.9542, -5.7506, -4.5379, -3.5122, -3.3165, -3.2146, -3.1711, -3.1106, -2.9541, -2.457], [-5.3773, -3.9478, -2.3529, -0.6987, -0.578, -0.7148, -1.0351, -1.411, -1.7575, -1.946], [-1.2294, 0.2611, 2.1685, 4.587, 4.5589, 3.9934, 2.9746, 1.6318, 0.1557, -1.2781], [7.4372, 8.5863, 10.5521, 13.5485, 13.0033, 11.7936, 9.7579, 6.8106, 3.3387, -0.2647], [23.7083, 23.7963, 25.1787, 28.1753, 26.7873, 24.4123, 20.6369, 15.3024, 8.676, 1.426]], [[-3.6003, -3.2334, -3.0078, -3.202, -3.5536, -4.0417, -4.5808, -4.9517, -4.4769, -1.7779], [-4.8453, -4.1505, -3.5875, -3.2881, -3.5177, -3.8725, -4.2789, -4.5583, -4.1573, -1.9226], [-5.9519, -5.0458, -4.3, -3.8094, -3.848, -4.0009, -4.2144, -4.3343, -3.9478, -2.1199], [-6.5208, -5.5817, -4.8356, -4.319, -4.2247, -4.2382, -4.321, -4.3278, -3.9158, -2.2553], [-7.5246, -6.5322, -5.6709, -5.0301, -4.7833, -4.6328, -4.5511, -4.4256, -3.9592, -2.4349], [-8.6415, -7.4898, -6.4711, -5.6439, -5.2455, -4.9202, -4.6471, -4.3552, -3.7914, -2.3745], [-9.5942, -8.3308, -7.1953, -6.244, -5.7209, -5.2375, -4.785, -4.331, -3.6683, -2.3594], [-9.9711, -8.7046, -7.558, -6.6043, -6.0118, -5.435, -4.8679, -4.2841, -3.5601, -2.3988], [-9.0187, -7.9995, -7.0699, -6.3303, -5.7625, -5.2012, -4.6372, -4.0537, -3.3923, -2.4965], [-5.3139, -5.0423, -4.7821, -4.6812, -4.3358, -4.0003, -3.6701, -3.3449, -3.0156, -2.6533], [3.5877, 2.2021, 0.9472, -0.377, -0.6369, -0.9255, -1.2567, -1.6537, -2.1579, -2.851]], [[-2.7226, -2.4635, -2.2932, -2.4709, -2.7431, -3.1213, -3.54, -3.8317, -3.4757, -1.4126], [-3.7152, -3.1657, -2.6962, -2.4059, -2.5763, -2.8399, -3.1447, -3.363, -3.0959, -1.5106], [-4.235, -3.5542, -2.9841, -2.5769, -2.6091, -2.722, -2.8824, -2.9924, -2.7847, -1.6489], [-4.3031, -3.6493, -3.1386, -2.7645, -2.7142, -2.7375, -2.814, -2.8593, -2.6703, -1.7459], [-4.5964, -3.9682, -3.4176, -2.9936, -2.8638, -2.7974, -2.7839, -2.7678, -2.5944, -1.8766], [-5.3585, -4.6159, -3.9499, -3.3897, -3.1679, -2.9948, -2.8624, -2.7371, -2.4841, -1.7847], [-6.0897, -5.247, -4.4776, -3.8008, -3.4993, -3.2254, -2.977, -2.7409, -2.4029, -1.718], [-6.577, -5.6781, -4.8495, -4.109, -3.7537, -3.4104, -3.077, -2.7407, -2.3313, -1.676], [-6.4373, -5.5914, -4.8089, -4.1065, -3.7407, -3.3794, -3.017, -2.643, -2.2203, -1.649], [-4.8977, -4.3439, -3.8369, -3.3955, -3.1147, -2.8375, -2.5588, -2.2746, -1.9717, -1.6163], [-0.6042, -0.8065, -1.0259, -1.2871, -1.2794, -1.2828, -1.3005, -1.3382, -1.4071, -1.529]]]
transition_shift_ps = [[[-0.0504, -0.1149, -0.0708, -0.0308, -0.0508, -0.1226, 0.0014, -0.1235, -0.0848, 0.0716], [0.1185, 0.0706, 0.0178, 0.0, 0.0453, -0.1038, -0.2013, -0.1075, -0.1516, -0.0195], [-0.2237, -0.4491, -0.5279, -0.0062, 0.4645, 0.3348, -0.2994, 0.1514, -0.0684, 0.0], [-0.0002, -0.9141, -1.5874, 0.2681, 0.9531, 0.925, 0.0001, 0.5493, 0.0536, 0.008], [2.1887, 1.4932, -1.0992, -0.7364, 0.6664, 1.345, 1.1716, 1.1989, 0.1858, 0.0373], [3.8569, 4.6276, 2.4928, -2.1126, -2.1691, -0.1083, 1.6223, 1.3965, -0.002, -0.0015], [4.2562, 6.0459, 7.0986, 4.1153, -4.2022, -6.1283, -1.5147, -0.6756, -1.2292, -0.1858], [2.4526, 5.3475, 9.7607, 12.4995, 5.9744, -9.8969, -13.079, -7.8804, -4.0854, 0.005], [-0.5987, 3.2009, 10.7869, 19.5941, 18.4967, 7.0986, -20.0764, -22.3358, -10.3621, 1.6416], [-6.6613, -0.6777, 11.1467, 28.3089, 35.751, 34.798, 11.729, -29.8206, -23.1211, 0.0165], [-15.4294, -9.3422, 4.7256, 33.1539, 50.6356, 64.7256, 63.6144, 24.8605, -33.7339, -13.154]], [[-0.0053, -0.0088, -0.0034, 0.0003, -0.0027, -0.0291, 0.0179, -0.0648, -0.071, 0.003], [0.1078, 0.0989, 0.0827, 0.0522, 0.086, 0.0746, 0.0411, 0.0917, 0.0051, -0.0782], [-0.2214, -0.0595, 0.104, 0.1436, 0.2726, 0.3624, 0.1564, 0.4402, 0.2233, -0.0496], [-0.3253, -0.3556, -0.0924, 0.2249, 0.4518, 0.6689, 0.4235, 0.8202, 0.4146, -0.0373], [1.2966, 1.1183, 0.1888, 0.3513, 0.5522, 0.9692, 1.1713, 1.4034, 0.6346, -0.004], [2.5098, 2.8768, 1.2991, 0.5711, 0.1725, 0.4837, 1.2398, 1.2975, 0.4169, 0.4123], [2.2058, 3.2003, 2.8173, 1.4788, -0.1683, -1.5469, -0.3529, -0.1269, -0.4966, 0.6167], [-0.6859, 1.4817, 3.351, 3.3472, 2.3219, -2.8812, -5.4277, -4.033, -2.2479, 1.0053], [-5.4401, -2.2887, 2.4801, 5.6575, 5.828, 2.6186, -8.1883, -10.67, -5.4588, 2.0545], [-14.1585, -9.0237, -0.1032, 8.6069, 11.0271, 11.5007, 3.8594, -13.0485, -10.8213, 0.846], [-27.1471, -22.2495, -8.8545, 10.072, 15.6173, 20.7615, 21.2107, 8.035, -13.675, -5.246]], [[0.0355, 0.0257, 0.0159, 0.0012, -0.0016, -0.0278, 0.0194, -0.063, -0.0689, 0.005], [0.3692, 0.3091, 0.2511, 0.1845, 0.2258, 0.2257, 0.2031, 0.2547, 0.1327, -0.0771], [0.5542, 0.5633, 0.588, 0.5072, 0.6341, 0.7295, 0.5289, 0.7969, 0.4925, -0.0495], [0.9079, 0.6447, 0.6857, 0.794, 0.9985, 1.203, 0.9454, 1.3027, 0.7693, -0.0377], [3.254, 2.701, 1.4174, 1.24, 1.38, 1.747, 1.8993, 2.0501, 1.0939, -0.005], [4.8109, 4.5755, 2.456, 1.3371, 0.9004, 1.0661, 1.693, 1.7277, 0.865, 0.6959], [4.8531, 4.8932, 3.4792, 1.3898, 0.6069, -0.5339, 0.1777, 0.3431, 0.0929, 1.143], [2.2306, 3.0261, 3.1792, 1.3136, 1.3379, -1.1966, -3.0367, -2.3629, -1.0704, 1.6537], [-2.4757, -1.1991, 1.1112, 0.9634, 1.4402, 0.7993, -3.664, -5.2279, -2.5216, 2.3287], [-11.6664, -9.0238, -3.3355, 0.0808, 0.6816, 1.4281, 0.3258, -4.1509, -3.4138, 1.3781], [-26.1698, -24.3357, -13.8143, -1.778, -1.4891, -1.0649, -0.6422, -0.6412, -1.1085, -0.255]], [[0.0196, 0.0143, 0.009, 0.0012, 0.0013, 0.0014, 0.0016, 0.0016, 0.0013, 0.0], [0.426, 0.3481, 0.2716, 0.1798, 0.19, 0.2053, 0.2202, 0.2215, 0.1732, 0.0012], [0.7748, 0.7122, 0.6639, 0.4943, 0.4915, 0.4993, 0.5067, 0.4855, 0.3673, 0.0024], [1.2891, 0.9007, 0.8142, 0.7738, 0.7435, 0.7266, 0.7102, 0.6571, 0.4842, 0.0032], [3.8941, 3.1291, 1.6299, 1.2084, 1.1258, 1.0582, 0.9908, 0.881, 0.6275, 0.004], [5.9487, 5.2202, 2.889, 1.3595, 1.2377, 1.1291, 1.0177, 0.8718, 0.6071, 0.0382], [6.7789, 5.885, 3.9787, 1.5299, 1.3473, 1.1932, 1.0489, 0.8704, 0.5949, 0.0798], [6.2582, 5.3469, 4.0991, 1.6742, 1.4616, 1.2242, 1.0411, 0.8547, 0.5863, 0.1346], [5.3036, 4.145, 3.4256, 1.6778, 1.489, 1.2465, 0.9621, 0.7795, 0.5684, 0.2121], [2.97, 2.0957, 2.0098, 1.3679, 1.2997, 1.1484, 0.8859, 0.6174, 0.5138, 0.3285], [-1.5233, -1.5565, -0.739, 0.3586, 0.5766, 0.6917, 0.6594, 0.4817, 0.3957, 0.51]], [[0.0105, 0.0076, 0.0046, 0.0001, 0.0, -0.0, -0.0002, -0.0004, -0.001, -0.002], [0.2217, 0.1872, 0.1499, 0.1001, 0.1057, 0.1142, 0.1224, 0.1229, 0.0957, -0.0008], [0.1301, 0.2131, 0.3028, 0.276, 0.2745, 0.2788, 0.2829, 0.2709, 0.2047, 0.0005], [0.2167, 0.0749, 0.2265, 0.4325, 0.4155, 0.406, 0.3968, 0.3671, 0.2703, 0.0012], [2.1375, 1.7823, 0.6829, 0.6756, 0.6294, 0.5916, 0.554, 0.4925, 0.3507, 0.002], [3.9405, 3.6807, 1.8359, 0.7788, 0.7098, 0.656, 0.5958, 0.509, 0.3519, 0.0195], [4.5606, 4.1821, 2.8388, 0.9653, 0.7786, 0.682, 0.6311, 0.5288, 0.3595, 0.0408], [4.0662, 3.6623, 2.9777, 1.24, 1.0026, 0.6825, 0.5736, 0.5174, 0.3697, 0.0688], [3.5601, 2.8522, 2.5612, 1.4873, 1.3139, 0.9603, 0.4827, 0.4145, 0.3699, 0.1085], [2.5589, 1.9145, 1.8686, 1.637, 1.7108, 1.4949, 0.8994, 0.3034, 0.3303, 0.1681], [0.8159, 0.8231, 0.8018, 1.2595, 1.8584, 2.0795, 1.7582, 0.8886, 0.2782, 0.261]]]
k = [[[0.975263, 0.991667, 1.010706, 1.024942, 1.027375, 1.02619, 1.0255, 1.015521, 1.009533, 1.007961], [0.977858, 0.989136, 1.002095, 1.015498, 1.018767, 1.018758, 1.021329, 1.014149, 1.009701, 1.00779], [1.013706, 1.019063, 1.023094, 1.021917, 1.018159, 1.016364, 1.01888, 1.014123, 1.010955, 1.007993], [1.056823, 1.058982, 1.053216, 1.036648, 1.028776, 1.023366, 1.022151, 1.016708, 1.013175, 1.009533], [1.106569, 1.109234, 1.096815, 1.065964, 1.051808, 1.039501, 1.030878, 1.023047, 1.017865, 1.012655], [1.148603, 1.151523, 1.149104, 1.114526, 1.089967, 1.068107, 1.049229, 1.035692, 1.026517, 1.01802], [1.185932, 1.188448, 1.189905, 1.166825, 1.140213, 1.109809, 1.079971, 1.057378, 1.040236, 1.02666], [1.22572, 1.227632, 1.227756, 1.210555, 1.188854, 1.158163, 1.122643, 1.088998, 1.060901, 1.039448], [1.273238, 1.272179, 1.267942, 1.251274, 1.233315, 1.204423, 1.167747, 1.127168, 1.088411, 1.055793], [1.325973, 1.320607, 1.310566, 1.28756, 1.267781, 1.241804, 1.208638, 1.166398, 1.121242, 1.078861], [1.367871, 1.362442, 1.349642, 1.319972, 1.300768, 1.276362, 1.244661, 1.204777, 1.158364, 1.110085]], [[0.905575, 0.922678, 0.942344, 0.959996, 0.968519, 0.976768, 0.984858, 0.990507, 0.996246, 1.003083], [0.904419, 0.924457, 0.946491, 0.967207, 0.97422, 0.981025, 0.988078, 0.992879, 0.997647, 1.00296], [0.932577, 0.946448, 0.960933, 0.975106, 0.980581, 0.985851, 0.991519, 0.995513, 0.999357, 1.002982], [0.95623, 0.964158, 0.971993, 0.980344, 0.985122, 0.989576, 0.994177, 0.997495, 1.000705, 1.003531], [0.980706, 0.982283, 0.984419, 0.987182, 0.991444, 0.994975, 0.998085, 1.000488, 1.002833, 1.004664], [0.994131, 0.997143, 1.000088, 1.000871, 1.002944, 1.004053, 1.004334, 1.004531, 1.004911, 1.004777], [1.012751, 1.017031, 1.021165, 1.021469, 1.02038, 1.017767, 1.014126, 1.011025, 1.00838, 1.005969], [1.036925, 1.042089, 1.046583, 1.04662, 1.042285, 1.0359, 1.028105, 1.020366, 1.013614, 1.008232], [1.06842, 1.073204, 1.076553, 1.075323, 1.067192, 1.056532, 1.044369, 1.031838, 1.020437, 1.01116], [1.107472, 1.110186, 1.110608, 1.105426, 1.091874, 1.076987, 1.061037, 1.044114, 1.02839, 1.015358], [1.148056, 1.148461, 1.145389, 1.134795, 1.117093, 1.097893, 1.077481, 1.056751, 1.037263, 1.020839]], [[0.878843, 0.900971, 0.925826, 0.948517, 0.957953, 0.966781, 0.975065, 0.98295, 0.99057, 0.998039], [0.869961, 0.896437, 0.925297, 0.952706, 0.962202, 0.970711, 0.978291, 0.985169, 0.991571, 0.997695], [0.885993, 0.908411, 0.93211, 0.955612, 0.965331, 0.973818, 0.981001, 0.987102, 0.992438, 0.997301], [0.901516, 0.919408, 0.937995, 0.957317, 0.96683, 0.975183, 0.982177, 0.98794, 0.992797, 0.997065], [0.916136, 0.929392, 0.944155, 0.959792, 0.968715, 0.976653, 0.983314, 0.988709, 0.993093, 0.996785], [0.926386, 0.939648, 0.954131, 0.967994, 0.974844, 0.981102, 0.986463, 0.99088, 0.994408, 0.997269], [0.941679, 0.954453, 0.968342, 0.980639, 0.98457, 0.987932, 0.990901, 0.99362, 0.995888, 0.997768], [0.963009, 0.974388, 0.986587, 0.996856, 0.997792, 0.99776, 0.997453, 0.997421, 0.99774, 0.99832], [0.993159, 1.001369, 1.009962, 1.016613, 1.014066, 1.010212, 1.006101, 1.002573, 1.00018, 0.998973], [1.033369, 1.036211, 1.038883, 1.039289, 1.032161, 1.024322, 1.016387, 1.009027, 1.003359, 0.999807], [1.082313, 1.078071, 1.072775, 1.064562, 1.052668, 1.040304, 1.028021, 1.016697, 1.007385, 1.000909]], [[0.909206, 0.925627, 0.944586, 0.961553, 0.968543, 0.97508, 0.981213, 0.98705, 0.992688, 0.998214], [0.892595, 0.915015, 0.939545, 0.962677, 0.970151, 0.976848, 0.982814, 0.988226, 0.993263, 0.99808], [0.896959, 0.91809, 0.940248, 0.961988, 0.970359, 0.977669, 0.983856, 0.989114, 0.993715, 0.99791], [0.903877, 0.922555, 0.941725, 0.961277, 0.970019, 0.977689, 0.984109, 0.989401, 0.993867, 0.997799], [0.907212, 0.92399, 0.942133, 0.960634, 0.969584, 0.977525, 0.984177, 0.989566, 0.993951, 0.997659], [0.911813, 0.927713, 0.944999, 0.962462, 0.970989, 0.978631, 0.985083, 0.990296, 0.994421, 0.997767], [0.919539, 0.934017, 0.949803, 0.96558, 0.973383, 0.980338, 0.98627, 0.991117, 0.994893, 0.997856], [0.931408, 0.943528, 0.956915, 0.97028, 0.977032, 0.982967, 0.988022, 0.992171, 0.995423, 0.997929], [0.949814, 0.958065, 0.967521, 0.977073, 0.982221, 0.9867, 0.990489, 0.993607, 0.996084, 0.997993], [0.976158, 0.978735, 0.982379, 0.986425, 0.989276, 0.99175, 0.993836, 0.995566, 0.996966, 0.998069], [1.012456, 1.007225, 1.002738, 0.999136, 0.998748, 0.998472, 0.998294, 0.998196, 0.998163, 0.998182]], [[0.93134, 0.943336, 0.957752, 0.970332, 0.975718, 0.980755, 0.985482, 0.989979, 0.994324, 0.998581], [0.917646, 0.93518, 0.954565, 0.972691, 0.978139, 0.983021, 0.987369, 0.991314, 0.994983, 0.998492], [0.926682, 0.942304, 0.958533, 0.974286, 0.979902, 0.984807, 0.988958, 0.992484, 0.995567, 0.998375], [0.936568, 0.949366, 0.962176, 0.975214, 0.980739, 0.985589, 0.989651, 0.992997, 0.995818, 0.998296], [0.94332, 0.953825, 0.965126, 0.976572, 0.98179, 0.986429, 0.990321, 0.993474, 0.996036, 0.998196], [0.945316, 0.95545, 0.966428, 0.977455, 0.98248, 0.986993, 0.990812, 0.993902, 0.996344, 0.998322], [0.948929, 0.958442, 0.968763, 0.979048, 0.983719, 0.987892, 0.991458, 0.994378, 0.996655, 0.998439], [0.954756, 0.963163, 0.972355, 0.981509, 0.985659, 0.989312, 0.992429, 0.994991, 0.997002, 0.998553], [0.964178, 0.970688, 0.977908, 0.985127, 0.988459, 0.991359, 0.993812, 0.995832, 0.997437, 0.998674], [0.978025, 0.98168, 0.985862, 0.990153, 0.992297, 0.994148, 0.995703, 0.996985, 0.998016, 0.998824], [0.997902, 0.997354, 0.997035, 0.997051, 0.997484, 0.997882, 0.998234, 0.99854, 0.998802, 0.999025]]]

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
delay_shift_ps = [[[11.3253, 11.8841, 12.5, 13.4062, 14.1921, 15.2238, 17.015, 17.546, 17.8292, 19.0092], [12.0834, 12.7342, 13.3588, 14.1361, 14.7135, 15.3415, 16.9278, 17.6106, 17.9718, 19.3056], [14.4323, 14.8085, 15.3088, 16.0141, 16.1222, 16.4598, 17.7056, 18.6852, 19.1749, 20.845], [18.6872, 18.1227, 17.5773, 17.1865, 17.3789, 17.8678, 18.9983, 20.1474, 20.7153, 22.3754], [24.8569, 24.2425, 22.2786, 20.0163, 19.9385, 20.4024, 21.5129, 22.6746, 23.3385, 24.9432], [32.2057, 31.646, 30.1542, 26.7973, 25.5264, 25.2474, 25.8797, 26.721, 27.4919, 29.1828], [41.6151, 41.3674, 40.3713, 37.5941, 35.6216, 33.9949, 33.2637, 33.0094, 33.8069, 35.8219], [53.3829, 53.5922, 53.6687, 52.486, 50.6607, 47.9739, 45.0965, 43.0595, 43.2243, 45.66], [69.2118, 70.1532, 71.9184, 73.1731, 72.0663, 69.0892, 64.4946, 60.1184, 58.2764, 59.9401], [88.8966, 91.1987, 95.6587, 101.1473, 102.4491, 100.9227, 95.9448, 89.9258, 84.5618, 82.8711], [119.8945, 122.8934, 129.6595, 141.1277, 146.3655, 148.8858, 146.9956, 140.407, 130.9184, 122.959]], [[6.774, 6.3916, 5.6846, 4.4458, 4.7314, 5.0322, 5.5871, 5.6979, 6.3347, 9.7005], [7.1995, 6.9114, 6.2377, 5.0522, 5.3061, 5.5352, 6.1451, 6.4513, 7.0778, 9.7811], [8.547, 8.1357, 7.4312, 6.3256, 6.4282, 6.6139, 7.2045, 7.7567, 8.3663, 10.4965], [10.999, 9.9836, 8.7402, 7.2427, 7.3803, 7.6599, 8.2503, 8.9188, 9.5026, 11.2384], [14.5098, 13.3767, 11.3788, 9.1355, 9.1416, 9.4164, 10.0212, 10.696, 11.2222, 12.5031], [18.3056, 17.0395, 15.1215, 12.2073, 11.5946, 11.4166, 11.6329, 11.9046, 12.0565, 12.4847], [22.9009, 21.6498, 19.8541, 17.0786, 16.0019, 15.0489, 14.4297, 13.9023, 13.5795, 13.2646], [28.215, 27.1269, 25.8302, 23.7932, 22.4944, 20.7628, 18.8711, 17.1632, 15.9609, 14.8301], [34.6718, 34.0643, 33.7599, 33.1087, 31.6234, 29.195, 25.9877, 22.6788, 19.8589, 17.2501], [41.3668, 42.003, 43.6143, 45.6787, 44.4149, 41.5728, 37.1049, 31.9941, 26.6335, 21.3526], [50.0615, 52.737, 57.0657, 63.5881, 62.6657, 59.6926, 54.322, 46.8129, 37.9184, 28.526]], [[3.3009, 2.8461, 2.0984, 0.8216, 0.8673, 0.9369, 1.0508, 1.089, 1.0201, 0.6539], [3.5085, 3.1142, 2.3935, 1.1889, 1.2066, 1.2401, 1.3483, 1.3721, 1.2276, 0.5712], [4.1657, 3.72, 2.9969, 1.8751, 1.8267, 1.8064, 1.8593, 1.8218, 1.524, 0.5254], [5.3615, 4.5964, 3.6313, 2.4034, 2.3486, 2.3085, 2.2978, 2.1826, 1.748, 0.5184], [7.074, 6.2117, 4.8949, 3.4147, 3.2492, 3.1156, 2.9843, 2.7116, 2.0646, 0.5292], [8.9523, 7.9674, 6.6063, 4.7574, 4.3215, 3.9961, 3.6961, 3.2578, 2.4562, 0.7772], [11.2428, 10.2053, 8.8286, 6.9432, 6.2197, 5.5163, 4.8534, 4.0919, 3.0351, 1.1071], [13.9206, 12.9116, 11.7161, 10.0927, 9.1294, 7.9579, 6.6982, 5.3986, 3.8971, 1.5661], [17.2243, 16.4086, 15.6599, 14.6552, 13.4246, 11.7177, 9.6817, 7.5395, 5.2474, 2.2215], [20.7567, 20.5482, 20.7592, 21.1038, 19.7397, 17.4996, 14.5004, 11.1678, 7.5264, 3.2581], [25.5217, 26.3553, 28.0019, 30.681, 29.1741, 26.4106, 22.3576, 17.2657, 11.48, 5.07]], [[0.7475, 0.6119, 0.3936, 0.0226, 0.024, 0.0256, 0.0286, 0.0293, 0.031, 0.0402], [0.7126, 0.581, 0.3707, 0.0333, 0.034, 0.035, 0.0383, 0.0393, 0.038, 0.0319], [0.6923, 0.5502, 0.3483, 0.0531, 0.052, 0.0517, 0.0537, 0.0534, 0.0469, 0.0256], [0.6895, 0.5258, 0.3254, 0.0684, 0.0671, 0.0663, 0.0665, 0.0641, 0.0533, 0.023], [0.5494, 0.4325, 0.2749, 0.0976, 0.0931, 0.0896, 0.0864, 0.0793, 0.062, 0.021], [0.8159, 0.662, 0.4572, 0.2065, 0.1869, 0.1721, 0.1581, 0.1375, 0.1001, 0.0224], [1.213, 1.0088, 0.7378, 0.4012, 0.3567, 0.313, 0.2709, 0.2217, 0.1523, 0.0254], [1.8008, 1.5179, 1.1636, 0.7231, 0.6473, 0.5554, 0.4565, 0.3526, 0.2279, 0.0303], [2.7372, 2.312, 1.83, 1.2451, 1.126, 0.9636, 0.7723, 0.5698, 0.3454, 0.0375], [4.1828, 3.5139, 2.8362, 2.0636, 1.9008, 1.6453, 1.3137, 0.947, 0.5418, 0.0493], [6.8488, 5.5911, 4.4679, 3.3822, 3.1564, 2.777, 2.248, 1.6041, 0.8822, 0.07]], [[0.0329, 0.0268, 0.0169, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001], [0.0295, 0.0235, 0.0144, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0001], [0.0247, 0.0187, 0.0109, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0183, 0.0132, 0.0073, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
transition_shift_ps = [[[0.1446, 0.0792, 0.0784, -0.0422, -0.0563, -0.0438, 0.0005, -0.4102, -0.8068, -0.0476], [0.2423, 0.3114, 0.2942, 0.0044, 0.0121, 0.025, 0.1408, -0.1256, -0.5312, 0.0434], [-2.1216, -1.581, -0.5111, 0.0561, 0.0687, -0.0297, 0.0905, 0.0525, -0.3199, -0.005], [-5.9479, -5.6245, -3.6574, 0.123, 0.1502, -0.0898, 0.0003, 0.1248, -0.2331, 0.0887], [-4.0762, -6.0053, -8.0274, -2.0339, -0.5596, -0.4603, -0.102, 0.2225, -0.1035, 0.2616], [-2.2367, -2.8124, -6.919, -9.5827, -5.1993, -1.8658, -0.5534, 0.168, -0.0027, 0.3431], [-1.8215, -2.1225, -4.6683, -10.1682, -15.4101, -8.1007, -1.7747, -0.0546, -0.1046, 0.1841], [-1.6485, -1.3588, -2.7894, -8.0754, -14.7527, -22.5151, -8.7909, -0.6766, 0.0005, 0.005], [-0.4765, -0.1672, -0.7969, -4.8811, -10.1821, -19.5948, -30.5125, -8.6887, -0.9681, -0.318], [1.8369, 2.4846, 3.2284, 0.8611, -3.3485, -11.4243, -27.9326, -45.4182, -12.3974, -3.4859], [0.5363, 2.902, 5.5077, 4.9788, 2.3715, -4.62, -21.0296, -54.4056, -69.9412, -19.154]], [[0.1437, 0.0878, 0.0908, 0.001, -0.0045, 0.0127, 0.0604, -0.2995, -0.6943, -0.001], [0.3025, 0.288, 0.1884, -0.1571, -0.1701, -0.186, -0.1314, -0.3296, -0.565, -0.0014], [-1.5855, -1.2853, -0.613, -0.4495, -0.5105, -0.6582, -0.6788, -0.7488, -0.7818, -0.0497], [-4.4666, -4.4498, -3.2059, -0.6995, -0.7976, -1.0651, -1.1316, -1.1323, -1.0347, -0.0185], [-2.9673, -4.7825, -6.8038, -2.8443, -1.7994, -1.8344, -1.7686, -1.6913, -1.4116, 0.0], [-1.3963, -2.2977, -6.1089, -9.0131, -4.9292, -2.506, -1.7679, -1.4721, -1.293, -0.3916], [-0.6616, -1.4699, -4.2314, -9.7041, -12.3807, -6.1249, -2.0892, -1.2434, -1.1463, -0.7109], [0.1017, -0.3183, -2.293, -7.8335, -12.0386, -15.4058, -5.4168, -1.0173, -0.8148, -0.9509], [2.0069, 1.5497, 0.2106, -4.406, -8.001, -13.373, -17.6213, -3.9804, -0.5876, -1.0953], [5.2567, 5.2082, 5.2679, 2.3326, -0.8911, -6.3239, -15.6684, -22.3147, -4.3568, -1.8899], [5.0087, 7.1107, 9.5041, 8.8534, 7.0085, 1.7399, -9.1207, -27.1787, -30.6405, -7.215]], [[0.1181, 0.0745, 0.0675, 0.0003, -0.0023, 0.0072, 0.0426, -0.2467, -0.636, -0.001], [0.1975, 0.1678, 0.0755, -0.0949, -0.0783, -0.0571, 0.0182, -0.0915, -0.3254, -0.0014], [-1.7379, -1.1741, -0.4748, -0.2385, -0.2357, -0.2753, -0.2459, -0.2536, -0.3255, -0.0497], [-4.8719, -3.9565, -2.2039, -0.3485, -0.3689, -0.4729, -0.4814, -0.4596, -0.4431, -0.0185], [-3.3396, -4.419, -4.735, -1.3176, -0.8336, -0.8498, -0.8193, -0.7835, -0.6539, 0.0], [-1.6903, -2.2809, -4.4042, -4.4479, -2.3773, -1.1639, -0.7991, -0.6523, -0.5465, -0.0738], [-1.0851, -1.6801, -3.2276, -5.0962, -6.4458, -3.0499, -0.9384, -0.5033, -0.4172, -0.134], [-0.5599, -0.8732, -2.0163, -4.3846, -6.6219, -8.1817, -2.6177, -0.331, -0.1916, -0.1792], [1.0286, 0.4403, -0.4876, -2.8105, -4.7297, -7.4055, -8.988, -1.5884, 0.0451, -0.2065], [3.8423, 3.1427, 2.7354, 0.6139, -1.0637, -3.8104, -8.1164, -9.8656, -1.062, -0.3562], [3.0326, 3.9587, 4.8347, 3.3173, 2.797, 0.2876, -4.8086, -11.8179, -9.9378, -1.36]], [[0.0393, 0.0251, 0.0215, 0.0, -0.0001, 0.0003, 0.001, -0.003, -0.0033, 0.0], [0.1064, 0.082, 0.0444, 0.0012, 0.0002, -0.0011, -0.0016, -0.0057, -0.007, 0.0], [-0.2326, -0.1289, -0.0218, -0.0018, -0.0042, -0.0081, -0.0098, -0.0124, -0.0124, 0.0], [-0.6664, -0.4793, -0.2, -0.0064, -0.0092, -0.0147, -0.0166, -0.0177, -0.0162, 0.0], [-0.3951, -0.4646, -0.3839, -0.0423, -0.0268, -0.0273, -0.0263, -0.0252, -0.021, 0.0], [-0.2673, -0.3033, -0.3875, -0.2151, -0.1567, -0.1192, -0.1013, -0.0858, -0.0609, -0.0011], [-0.3211, -0.3698, -0.4309, -0.3825, -0.3745, -0.2872, -0.2195, -0.1746, -0.115, -0.002], [-0.4235, -0.5002, -0.5951, -0.6595, -0.618, -0.5662, -0.4273, -0.3135, -0.1934, -0.0026], [-0.4943, -0.6955, -0.9098, -1.1507, -1.0327, -0.9138, -0.7761, -0.5475, -0.315, -0.003], [-0.4989, -0.9473, -1.4228, -1.9884, -1.7472, -1.501, -1.2424, -0.9405, -0.5158, -0.0052], [-0.3113, -1.2596, -2.2598, -3.4003, -2.9532, -2.4944, -2.0103, -1.4861, -0.8639, -0.02]], [[0.0021, 0.0013, 0.0011, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0069, 0.005, 0.0026, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [-0.0022, -0.0003, 0.0014, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [-0.0074, -0.005, -0.0012, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]]]
k = [[[1.414129, 1.38053, 1.295037, 1.18631, 1.139313, 1.100671, 1.073015, 1.047324, 1.029699, 1.019306], [1.377356, 1.358002, 1.289641, 1.187673, 1.139668, 1.098938, 1.071318, 1.046958, 1.0297, 1.019502], [1.327103, 1.30944, 1.262932, 1.185354, 1.138911, 1.099373, 1.071315, 1.048524, 1.031136, 1.020808], [1.349614, 1.31168, 1.252256, 1.174593, 1.136196, 1.101217, 1.073372, 1.05101, 1.033083, 1.022106], [1.380518, 1.340312, 1.261606, 1.172237, 1.137049, 1.10524, 1.078233, 1.055144, 1.036304, 1.024258], [1.400832, 1.360987, 1.287065, 1.190335, 1.148797, 1.114407, 1.085992, 1.060995, 1.041028, 1.0277], [1.41707, 1.380657, 1.310093, 1.215954, 1.17006, 1.129919, 1.09695, 1.068411, 1.047384, 1.032741], [1.427758, 1.395135, 1.331948, 1.242417, 1.194446, 1.149149, 1.10966, 1.077875, 1.055274, 1.039428], [1.433501, 1.406496, 1.352382, 1.268718, 1.21994, 1.171876, 1.127717, 1.09181, 1.065871, 1.04782], [1.430214, 1.410887, 1.367964, 1.295058, 1.249788, 1.201343, 1.153821, 1.113793, 1.082084, 1.059217], [1.437429, 1.420354, 1.384535, 1.324492, 1.284118, 1.238574, 1.191022, 1.145691, 1.106434, 1.075993]], [[1.247703, 1.20466, 1.134173, 1.061785, 1.046445, 1.033277, 1.023975, 1.015368, 1.010552, 1.009852], [1.224835, 1.194303, 1.135244, 1.067074, 1.050368, 1.035697, 1.02589, 1.017202, 1.011697, 1.009881], [1.193715, 1.170004, 1.127633, 1.073215, 1.055386, 1.03993, 1.029018, 1.020143, 1.013585, 1.010478], [1.205778, 1.171701, 1.125433, 1.073577, 1.057838, 1.043392, 1.031863, 1.022581, 1.015176, 1.011103], [1.222121, 1.18778, 1.133615, 1.078609, 1.062835, 1.048572, 1.036443, 1.026012, 1.017456, 1.01216], [1.227831, 1.19437, 1.143955, 1.086706, 1.067586, 1.051734, 1.038653, 1.027174, 1.017993, 1.01185], [1.229515, 1.199218, 1.1525, 1.098106, 1.076394, 1.057513, 1.042057, 1.028812, 1.019033, 1.012124], [1.226087, 1.200006, 1.159763, 1.109894, 1.086338, 1.064551, 1.045888, 1.03104, 1.02041, 1.012806], [1.217163, 1.197382, 1.165415, 1.121587, 1.096512, 1.072629, 1.051463, 1.034634, 1.022447, 1.013762], [1.200194, 1.18924, 1.167768, 1.13325, 1.108291, 1.082939, 1.059487, 1.040485, 1.025853, 1.015258], [1.182647, 1.180386, 1.169241, 1.146207, 1.121644, 1.095651, 1.070592, 1.048575, 1.030827, 1.01763]], [[1.120703, 1.091132, 1.049528, 1.011418, 1.008514, 1.006195, 1.004509, 1.002937, 1.001699, 1.000664], [1.109568, 1.087551, 1.051895, 1.015784, 1.011454, 1.007997, 1.00568, 1.003659, 1.002029, 1.000577], [1.094414, 1.077734, 1.051472, 1.021703, 1.015739, 1.010906, 1.007489, 1.004731, 1.002475, 1.000524], [1.100307, 1.07905, 1.052114, 1.024416, 1.018406, 1.013077, 1.008874, 1.005526, 1.002792, 1.000512], [1.108291, 1.087199, 1.057478, 1.029383, 1.022334, 1.016071, 1.010853, 1.006595, 1.003212, 1.000515], [1.11142, 1.090885, 1.062891, 1.033791, 1.025191, 1.018108, 1.012281, 1.007436, 1.003666, 1.000738], [1.112676, 1.093908, 1.067813, 1.039884, 1.029693, 1.021082, 1.014146, 1.00848, 1.004254, 1.001012], [1.111546, 1.095197, 1.072466, 1.046615, 1.035041, 1.024741, 1.016288, 1.009764, 1.004983, 1.001352], [1.107883, 1.095078, 1.07673, 1.053819, 1.040971, 1.029151, 1.019172, 1.011514, 1.005931, 1.001772], [1.100452, 1.092578, 1.079853, 1.061562, 1.048129, 1.034912, 1.023247, 1.014132, 1.007306, 1.002328], [1.093115, 1.090148, 1.083046, 1.070544, 1.056631, 1.04232, 1.029054, 1.017915, 1.009333, 1.003133]], [[1.027334, 1.019593, 1.00929, 1.000314, 1.000236, 1.000169, 1.000123, 1.000079, 1.000052, 1.000041], [1.022254, 1.016334, 1.008037, 1.000442, 1.000323, 1.000226, 1.000161, 1.000105, 1.000063, 1.000032], [1.015691, 1.011497, 1.005982, 1.000615, 1.000448, 1.000312, 1.000216, 1.000139, 1.000076, 1.000026], [1.0129, 1.009043, 1.00467, 1.000695, 1.000526, 1.000376, 1.000257, 1.000162, 1.000085, 1.000023], [1.00841, 1.006071, 1.003228, 1.00084, 1.00064, 1.000462, 1.000314, 1.000193, 1.000096, 1.00002], [1.010155, 1.007551, 1.004352, 1.001467, 1.001089, 1.00078, 1.000525, 1.000314, 1.000149, 1.000021], [1.012157, 1.009283, 1.005667, 1.002305, 1.001703, 1.001196, 1.00079, 1.000459, 1.000213, 1.000023], [1.01443, 1.011191, 1.007197, 1.00334, 1.002484, 1.001727, 1.00111, 1.000638, 1.000291, 1.000026], [1.017144, 1.013397, 1.008967, 1.004572, 1.003436, 1.002397, 1.001529, 1.00087, 1.00039, 1.00003], [1.020243, 1.015832, 1.01091, 1.00602, 1.004634, 1.003282, 1.002106, 1.001198, 1.000526, 1.000035], [1.024988, 1.019124, 1.013251, 1.007777, 1.006127, 1.00445, 1.002921, 1.001664, 1.000717, 1.000043]], [[1.001203, 1.000858, 1.000399, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000921, 1.000661, 1.000312, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.00056, 1.000391, 1.000187, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.000342, 1.000227, 1.000105, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]]]

[factors.class]
relation = "series"
output_edge = "rise"
