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
capacitance : 0.00732694;
rise_capacitance : 0.00734317;
fall_capacitance : 0.00731072;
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
values("0.0555546,0.0579562,0.0677561,0.0877015,0.106583,0.149345,0.191613,0.275721,1.05365,4.6625", "0.0622055,0.064606,0.0743915,0.094285,0.113147,0.155925,0.19822,0.282354,1.06032,4.66916", "0.0812818,0.0836501,0.0933019,0.112993,0.13177,0.174552,0.216919,0.301185,1.07943,4.6883", "0.102499,0.105025,0.115042,0.134924,0.153641,0.19633,0.238698,0.323025,1.10153,4.7105", "0.117592,0.120311,0.130791,0.150931,0.16974,0.212492,0.254801,0.339106,1.11772,4.7267", "0.144901,0.148222,0.160289,0.181481,0.200427,0.243052,0.285389,0.369814,1.14839,4.75753", "0.160743,0.164577,0.178294,0.200883,0.220148,0.26273,0.304925,0.389191,1.16789,4.7771", "0.178345,0.183245,0.200725,0.227908,0.248779,0.291893,0.333827,0.417674,1.19619,4.80524", "0.176473,0.182108,0.202421,0.233807,0.256938,0.301487,0.343402,0.426904,1.20488,4.81384", "0.157427,0.163796,0.187177,0.223537,0.249925,0.297712,0.340111,0.423332,1.20036,4.80918", "0.127097,0.133994,0.159756,0.200312,0.229643,0.281382,0.324902,0.40817,1.18448,4.79302", "0.0895084,0.0968063,0.124495,0.168694,0.200681,0.256486,0.301713,0.385441,1.16128,4.76958", "0.0467796,0.0543968,0.0836881,0.131111,0.165525,0.225249,0.272609,0.357266,1.13294,4.74103");
}
cell_fall (ital_delay_10_10) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.426784,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,0.654649,1.07722,5");
values("0.0858102,0.0881047,0.0965601,0.110589,0.121748,0.163709,0.201484,0.371739,0.541441,2.1162", "0.09318,0.0954675,0.103904,0.117922,0.129083,0.171053,0.208831,0.379087,0.548788,2.12355", "0.116028,0.118308,0.126707,0.140674,0.151824,0.193816,0.231608,0.401884,0.571587,2.14639", "0.181546,0.183949,0.192659,0.206818,0.218059,0.260253,0.298115,0.468467,0.638196,2.21301", "0.254509,0.257443,0.268031,0.284656,0.297145,0.341473,0.379888,0.55016,0.719812,2.29452", "0.313542,0.316873,0.328934,0.347775,0.361606,0.408263,0.447358,0.618279,0.787756,2.36229", "0.446596,0.450684,0.465654,0.489201,0.506298,0.56001,0.601249,0.773161,0.942927,2.51674", "0.556133,0.560715,0.577649,0.604539,0.624099,0.684383,0.728152,0.901485,1.07083,2.64459", "0.814555,0.819996,0.840479,0.873673,0.898049,0.972564,1.02401,1.20421,1.37294,2.946", "1.04,1.04597,1.0688,1.10636,1.13418,1.21937,1.27755,1.46753,1.63654,3.20784");
}
rise_transition (ital_delay_13_10) {
index_1("0.01,0.0281727,0.0793701,0.151489,0.223607,0.426784,0.629961,1.20237,1.77477,2.58108,3.38739,4.19369,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.09552,0.14104,0.232079,1.07722,5");
values("0.015584,0.0178451,0.028226,0.0529111,0.0782133,0.137637,0.197285,0.316662,1.42499,6.5691", "0.0155842,0.0178455,0.0282295,0.0529169,0.0782164,0.137637,0.197286,0.316662,1.42505,6.56943", "0.0157673,0.0180191,0.0283655,0.0529848,0.0782476,0.137642,0.197286,0.316667,1.42501,6.56929", "0.0179926,0.0201106,0.0299857,0.0538145,0.0786829,0.137717,0.197298,0.316667,1.42501,6.56911", "0.0202992,0.0223202,0.0317219,0.0549686,0.0795326,0.138152,0.197529,0.316679,1.425,6.56903", "0.0263504,0.0283571,0.0369958,0.0582959,0.0816875,0.139311,0.198404,0.317285,1.42504,6.56905", "0.0314594,0.0336372,0.0422651,0.0621051,0.0842667,0.14045,0.199026,0.317839,1.42498,6.56933", "0.0428535,0.0455455,0.0554144,0.073793,0.0931773,0.14493,0.201464,0.318853,1.42561,6.56924", "0.0518835,0.0550203,0.0663015,0.0853253,0.103209,0.150974,0.205027,0.320336,1.42616,6.56947", "0.0626035,0.0662116,0.0793087,0.100192,0.117619,0.161257,0.211799,0.3234,1.4269,6.56932", "0.072026,0.0759511,0.0905912,0.1135,0.131507,0.172689,0.220155,0.327681,1.42745,6.56941", "0.0806745,0.0848058,0.100723,0.125631,0.14457,0.184689,0.229584,0.333122,1.42826,6.56972", "0.0888086,0.093069,0.110033,0.136864,0.156836,0.196904,0.239744,0.339554,1.42935,6.56989");
}
fall_transition (ital_delay_10_10) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.426784,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,0.654649,1.07722,5");
values("0.0174068,0.0187491,0.023998,0.0343766,0.0441229,0.0885721,0.134265,0.354581,0.57754,2.64917", "0.017407,0.0187495,0.0240008,0.0343806,0.0441251,0.0885717,0.134264,0.354584,0.577538,2.64917", "0.0174114,0.0187577,0.0240315,0.0344328,0.0441713,0.0885857,0.134269,0.354581,0.577534,2.6492", "0.0196036,0.020865,0.0257671,0.0355932,0.0450192,0.088906,0.134421,0.354593,0.577546,2.64919", "0.0264914,0.0279624,0.0333726,0.0428903,0.0516021,0.0929981,0.136919,0.354811,0.577555,2.64917", "0.0322606,0.0338926,0.0398824,0.0498254,0.0582757,0.0977238,0.140539,0.355952,0.577856,2.6492", "0.0452135,0.0471294,0.054359,0.0660409,0.0750465,0.111482,0.150587,0.359525,0.579954,2.64914", "0.0554368,0.0575079,0.0655525,0.07871,0.0886141,0.1248,0.161318,0.362819,0.581787,2.6494", "0.0777113,0.0799749,0.0893196,0.105344,0.117341,0.157029,0.190679,0.374685,0.586881,2.65146", "0.0956883,0.0980195,0.108075,0.126021,0.139603,0.183352,0.217533,0.38949,0.594209,2.65301");
}
}
}
}
