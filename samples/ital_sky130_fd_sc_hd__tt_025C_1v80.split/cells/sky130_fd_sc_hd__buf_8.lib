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
capacitance : 0.00732783;
rise_capacitance : 0.00734261;
fall_capacitance : 0.00731306;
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
values("0.0555616,0.0579644,0.0677713,0.0877146,0.10661,0.149472,0.191734,0.275841,1.05428,4.67028", "0.0622098,0.0646121,0.0744068,0.0943038,0.113177,0.156047,0.198339,0.282456,1.06074,4.67771", "0.0812857,0.0836564,0.0933108,0.113001,0.131786,0.17462,0.217068,0.301272,1.07992,4.69713", "0.102499,0.105029,0.115056,0.13494,0.153655,0.196415,0.238737,0.323224,1.10228,4.71903", "0.117586,0.120308,0.130807,0.150956,0.169772,0.212524,0.254905,0.339354,1.11888,4.7356", "0.144885,0.148211,0.160291,0.181508,0.200457,0.243102,0.285516,0.369858,1.14953,4.76689", "0.160717,0.164556,0.178294,0.200908,0.22018,0.262774,0.304968,0.389376,1.16832,4.78604", "0.178323,0.183223,0.200699,0.227913,0.248807,0.291935,0.333871,0.417721,1.19664,4.81455", "0.176446,0.18209,0.202364,0.233794,0.256952,0.301541,0.343454,0.427004,1.20498,4.81987", "0.157369,0.163773,0.187153,0.223508,0.249927,0.29778,0.340187,0.423419,1.20082,4.81745", "0.127072,0.13398,0.15974,0.200277,0.229622,0.281425,0.324998,0.408258,1.18497,4.79486", "0.0894933,0.096795,0.124477,0.168652,0.200692,0.256531,0.301816,0.385544,1.16257,4.77467", "0.0467655,0.0543905,0.0836756,0.131117,0.165505,0.225298,0.272695,0.357385,1.13374,4.74223");
}
cell_fall (ital_delay_10_7) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.426784,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.05,0.232079,1.07722,5");
values("0.0858092,0.0881015,0.0965598,0.121767,0.201499,0.54164,2.11729", "0.0931663,0.0954505,0.103887,0.129088,0.208831,0.548906,2.12532", "0.116013,0.118292,0.12669,0.151823,0.231603,0.571672,2.14763", "0.181521,0.183925,0.192636,0.218055,0.298116,0.638331,2.21488", "0.254467,0.257402,0.26798,0.29712,0.379887,0.719821,2.29547", "0.313497,0.316816,0.328872,0.361553,0.447359,0.787892,2.3641", "0.446559,0.450648,0.465618,0.506229,0.601266,0.942921,2.51762", "0.556109,0.560689,0.577618,0.624064,0.728176,1.0709,2.64645", "0.814542,0.81998,0.840458,0.898027,1.02404,1.37298,2.94587", "1.03999,1.04596,1.0688,1.13414,1.27748,1.63662,3.20849");
}
rise_transition (ital_delay_9_9) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,1.07722,5");
values("0.015606,0.0178742,0.0282578,0.0529532,0.0782885,0.197512,0.317042,1.42644,6.57674", "0.0156059,0.0178701,0.0282593,0.0529651,0.0782917,0.197513,0.317029,1.42599,6.57733", "0.0157933,0.0180529,0.028404,0.053031,0.0783,0.197504,0.317008,1.42619,6.57777", "0.0203454,0.0223745,0.0317886,0.0550232,0.0795998,0.197707,0.317033,1.42633,6.58135", "0.0315274,0.0337236,0.0423954,0.0622298,0.0843873,0.199209,0.318115,1.42612,6.57781", "0.0429307,0.0456281,0.0555553,0.0739951,0.093366,0.201646,0.319086,1.42671,6.57907", "0.051963,0.0551173,0.0664042,0.0855847,0.10344,0.205254,0.320645,1.42696,6.58424", "0.072084,0.0760111,0.0907598,0.113775,0.13187,0.220499,0.327976,1.42881,6.57931", "0.088895,0.093144,0.110199,0.137201,0.157165,0.240291,0.339972,1.43093,6.57675");
}
fall_transition (ital_delay_9_10) {
index_1("0.01,0.0281727,0.0793701,0.223607,0.629961,1.20237,1.77477,3.38739,5");
index_2("5e-4,0.00232079,0.0107722,0.0303861,0.05,0.14104,0.232079,0.654649,1.07722,5");
values("0.017428,0.0187728,0.0240386,0.0344451,0.0442111,0.088683,0.134398,0.354928,0.578084,2.65149", "0.017428,0.0187729,0.0240439,0.0344504,0.0442114,0.0886532,0.134401,0.354945,0.578028,2.65151", "0.017433,0.0187859,0.0240688,0.0345023,0.0442564,0.0886689,0.134406,0.354849,0.578156,2.65149", "0.0196266,0.0208957,0.0258096,0.035666,0.0451211,0.0890252,0.134556,0.354893,0.578087,2.65212", "0.0323046,0.0339261,0.0399556,0.0499537,0.0584438,0.0978853,0.140708,0.356291,0.57838,2.65186", "0.045258,0.0471744,0.0544309,0.0662006,0.0752014,0.111749,0.15084,0.359879,0.580494,2.65188", "0.0554776,0.0575509,0.0656315,0.078822,0.0888194,0.125068,0.161658,0.363222,0.582317,2.65236", "0.0777627,0.0800153,0.0894425,0.105538,0.117536,0.15744,0.191075,0.375149,0.587471,2.65351", "0.0957258,0.0980874,0.108191,0.126221,0.13991,0.183865,0.218209,0.390042,0.594845,2.65516");
}
}
}
}
