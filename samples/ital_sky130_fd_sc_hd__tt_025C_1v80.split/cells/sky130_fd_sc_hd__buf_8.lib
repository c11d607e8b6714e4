cell ("sky130_fd_sc_hd__buf_8") {
area : 15.0144;
driver_waveform_fall : "ital_ramp";
driver_waveform_rise : "ital_ramp";
pg_pin ("VGND") {
pg_type : "primary_ground";
related_bias_pin : "VNB";
voltage_name : "VGND";
}
pg_pin ("VNB") {
pg_type : "pwell";
physical_connection : "device_layer";
voltage_name : "VNB";
}
pg_pin ("VPB") {
pg_type : "nwell";
physical_connection : "device_layer";
voltage_name : "VPB";
}
pg_pin ("VPWR") {
pg_type : "primary_power";
related_bias_pin : "VPB";
voltage_name : "VPWR";
}
pin ("A") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00732578;
rise_capacitance : 0.00734317;
fall_capacitance : 0.00730839;
}
pin ("X") {
direction : output;
function : "(A)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 5;
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_13_10) {
index_1("0.01,0.0281727,0.0793701,0.151489,0.223607,0.426784,0.629961,1.20237,1.77477,2.58108,3.38739,4.19369,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.09552,0.14104,0.232079,1.07722,5");
values("0.0555551,0.0579569,0.0677573,0.0877024,0.106584,0.149346,0.191613,0.275722,1.0538,4.663", "0.0622058,0.0646065,0.0743926,0.0942859,0.113148,0.155925,0.198218,0.282354,1.06043,4.66964", "0.0812821,0.0836505,0.0933026,0.112994,0.131771,0.174552,0.21692,0.301186,1.07952,4.68873", "0.102499,0.105025,0.115043,0.134925,0.153642,0.196331,0.238698,0.323026,1.10162,4.71091", "0.117592,0.120311,0.130793,0.150933,0.169742,0.212493,0.254802,0.33911,1.11784,4.7274", "0.144901,0.148222,0.160291,0.181484,0.200429,0.243054,0.28539,0.369816,1.14848,4.75816", "0.160744,0.164578,0.178297,0.200889,0.220152,0.262733,0.304927,0.389196,1.16796,4.7775", "0.178345,0.183246,0.200728,0.227912,0.248786,0.291898,0.333832,0.417678,1.19618,4.80562", "0.176476,0.182111,0.202426,0.233811,0.256944,0.301495,0.343408,0.426908,1.20487,4.81418", "0.157432,0.163803,0.187183,0.223543,0.249933,0.297722,0.340119,0.423336,1.20044,4.80938", "0.127096,0.133993,0.159757,0.200312,0.229647,0.281389,0.324913,0.408176,1.18455,4.79308", "0.0895027,0.0968018,0.12449,0.16869,0.200681,0.256496,0.301723,0.38545,1.16136,4.76955", "0.0467756,0.0543893,0.0836812,0.131107,0.16552,0.225259,0.272619,0.357274,1.13299,4.74108");
}
cell_fall (ital_delay_10_10) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.426784,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,0.654649,1.07722,5");
values("0.0858102,0.0881048,0.0965604,0.11059,0.12175,0.16371,0.201485,0.37174,0.541451,2.1164", "0.0931789,0.0954663,0.103903,0.117922,0.129084,0.171053,0.20883,0.379087,0.548797,2.12376", "0.116027,0.118307,0.126706,0.140674,0.151825,0.193815,0.231607,0.401884,0.571594,2.14653", "0.181546,0.183949,0.192659,0.206819,0.218061,0.260255,0.298115,0.468466,0.638199,2.21319", "0.254508,0.257442,0.26803,0.284656,0.297146,0.341476,0.37989,0.550159,0.719819,2.29472", "0.313543,0.316874,0.328934,0.347775,0.361607,0.408266,0.447362,0.618277,0.787755,2.36245", "0.4466,0.450689,0.465658,0.489205,0.506303,0.560017,0.601258,0.773166,0.942932,2.51688", "0.556136,0.560717,0.577651,0.604541,0.624101,0.684388,0.728159,0.90149,1.07083,2.64465", "0.814555,0.819993,0.840477,0.873673,0.898048,0.972566,1.02402,1.20421,1.37295,2.94602", "1.03999,1.04596,1.0688,1.10636,1.13418,1.21937,1.27756,1.46754,1.63654,3.20794");
}
rise_transition (ital_delay_13_10) {
index_1("0.01,0.0281727,0.0793701,0.151489,0.223607,0.426784,0.629961,1.20237,1.77477,2.58108,3.38739,4.19369,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.09552,0.14104,0.232079,1.07722,5");
values("0.0155856,0.017847,0.0282277,0.0529135,0.078217,0.137645,0.197293,0.316688,1.42527,6.57066", "0.0155858,0.0178473,0.0282312,0.0529194,0.0782203,0.137645,0.197296,0.316687,1.42525,6.57073", "0.0157689,0.018021,0.0283673,0.0529874,0.0782517,0.13765,0.197297,0.316679,1.42525,6.57085", "0.0179951,0.0201136,0.0299889,0.0538168,0.0786862,0.137723,0.197306,0.316679,1.42528,6.57038", "0.0203024,0.0223235,0.031727,0.0549717,0.0795356,0.138157,0.197536,0.316701,1.42527,6.57064", "0.0263534,0.0283606,0.0370018,0.0583021,0.0816925,0.139315,0.198409,0.317288,1.42526,6.57127", "0.0314627,0.0336407,0.0422723,0.062114,0.0842744,0.140455,0.199033,0.31786,1.42518,6.57055", "0.0428571,0.0455489,0.0554213,0.0738058,0.0931905,0.144939,0.201471,0.318868,1.42572,6.57048", "0.0518868,0.0550244,0.0663082,0.08534,0.103224,0.150987,0.205037,0.320342,1.42621,6.57083", "0.0626069,0.0662148,0.0793157,0.100204,0.117638,0.161271,0.211812,0.323405,1.42708,6.57076", "0.0720297,0.0759556,0.0905997,0.113517,0.131529,0.172709,0.220169,0.32769,1.4277,6.57035", "0.0806791,0.0848108,0.100733,0.125648,0.144592,0.184715,0.2296,0.333133,1.42851,6.57067", "0.088813,0.0930747,0.110042,0.13688,0.156858,0.19694,0.239763,0.33957,1.42961,6.57084");
}
fall_transition (ital_delay_10_10) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.426784,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,0.654649,1.07722,5");
values("0.017408,0.0187507,0.0240008,0.0343817,0.0441286,0.0885805,0.134272,0.354601,0.577587,2.64964", "0.0174083,0.018751,0.0240033,0.0343851,0.044131,0.08858,0.134272,0.354601,0.577585,2.64969", "0.0174126,0.0187593,0.0240339,0.0344374,0.0441773,0.0885939,0.134278,0.354599,0.577592,2.64963", "0.019605,0.0208664,0.0257707,0.0355991,0.0450259,0.0889125,0.13443,0.354611,0.577584,2.64965", "0.0264931,0.0279646,0.0333769,0.0428972,0.0516107,0.0930084,0.136928,0.354833,0.5776,2.64964", "0.0322623,0.0338948,0.0398861,0.0498323,0.0582846,0.0977369,0.140551,0.355967,0.577894,2.64964", "0.0452149,0.0471316,0.0543628,0.066047,0.0750547,0.111496,0.150602,0.359541,0.579981,2.64957", "0.0554384,0.0575102,0.0655572,0.0787168,0.0886231,0.124815,0.161338,0.362837,0.581811,2.64977", "0.0777126,0.0799774,0.0893255,0.105354,0.117352,0.157041,0.190694,0.374702,0.586895,2.65179", "0.0956901,0.0980237,0.108081,0.126029,0.139614,0.183368,0.217556,0.389511,0.594228,2.6534");
}
}
}
}
