cell ("sky130_fd_sc_hd__nand2_1") {
area : 3.7536;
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
capacitance : 0.0024834;
rise_capacitance : 0.00248354;
fall_capacitance : 0.00248327;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.0024103;
rise_capacitance : 0.00242623;
fall_capacitance : 0.00239438;
}
pin ("Y") {
direction : output;
function : "(!A) | (!B)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.166636;
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_10_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0288087,0.0354969,0.0522247,0.0946622,0.149811,0.204824,0.349528,0.493901,1.2553", "0.0338135,0.0404418,0.0573579,0.100183,0.155583,0.210651,0.355368,0.500128,1.26136", "0.0471425,0.053528,0.0701979,0.113215,0.168969,0.224103,0.369413,0.514255,1.27561", "0.0730899,0.0824434,0.101947,0.144527,0.200249,0.255629,0.400986,0.545929,1.30822", "0.0959843,0.108376,0.133976,0.181527,0.236977,0.292492,0.437815,0.582795,1.34528", "0.115271,0.130315,0.161193,0.217815,0.274204,0.329424,0.474754,0.619874,1.38248", "0.152817,0.172714,0.213928,0.288871,0.358984,0.415718,0.560622,0.70551,1.46794", "0.185064,0.208876,0.258498,0.348921,0.433256,0.500016,0.647088,0.791842,1.55433", "0.249914,0.280598,0.345279,0.465305,0.577276,0.665439,0.844941,0.991133,1.75239", "0.307943,0.343691,0.42012,0.564063,0.69928,0.805649,1.02121,1.18963,1.9511");
}
cell_fall (ital_delay_13_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0223663,0.0270056,0.0329646,0.0388426,0.0541653,0.0693944,0.109371,0.149292,0.254332,0.359371,0.912473", "0.0262881,0.0310079,0.0370606,0.0430111,0.0584545,0.0737527,0.113816,0.153773,0.258856,0.363901,0.91701", "0.0351207,0.0407934,0.0471324,0.0531025,0.0686336,0.0840095,0.124196,0.164218,0.269388,0.374464,0.92763", "0.0416311,0.0489745,0.0572463,0.0644821,0.0806871,0.0960591,0.136279,0.17634,0.281552,0.386661,0.939866", "0.0461764,0.0548907,0.0647026,0.0732889,0.0923384,0.108292,0.148465,0.188525,0.293762,0.398886,0.952121", "0.0527266,0.0640706,0.0768335,0.0879867,0.11264,0.133107,0.176896,0.216856,0.322033,0.427144,0.980413", "0.0561492,0.0696892,0.0849679,0.0982455,0.127487,0.151804,0.203455,0.245486,0.350446,0.455523,1.00867", "0.0580479,0.0757466,0.0955281,0.112923,0.151002,0.182705,0.249399,0.30332,0.41658,0.521286,1.07404", "0.0552854,0.0762872,0.09999,0.12055,0.166007,0.203672,0.283307,0.347025,0.479884,0.587655,1.13966", "0.0489269,0.0731466,0.100449,0.124462,0.177102,0.221023,0.313162,0.387034,0.540336,0.662378,1.21553", "0.0402699,0.0673452,0.0979568,0.124658,0.183856,0.232917,0.336401,0.419551,0.590914,0.727275,1.2916", "0.0301013,0.0596546,0.0931036,0.122432,0.187359,0.241362,0.355208,0.446353,0.634637,0.784197,1.36802", "0.01872,0.0505833,0.0867203,0.118373,0.188581,0.2469,0.370566,0.469049,0.67336,0.834601,1.44459");
}
rise_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0239741,0.0325356,0.0551288,0.114628,0.193066,0.271393,0.477678,0.683766,1.77013", "0.0239717,0.03254,0.0551578,0.114683,0.192952,0.271286,0.477362,0.683795,1.76997", "0.0263081,0.0336247,0.0551608,0.114657,0.193043,0.271311,0.477707,0.684006,1.77048", "0.0333389,0.0391126,0.057577,0.114691,0.192969,0.271254,0.477492,0.683959,1.77086", "0.0405318,0.046679,0.0626601,0.115517,0.193032,0.271253,0.477472,0.683427,1.76958", "0.0544529,0.0622887,0.0792164,0.123785,0.194618,0.271412,0.477268,0.683415,1.77103", "0.0666278,0.0760501,0.0956511,0.137227,0.20178,0.273718,0.477406,0.683718,1.76943", "0.0905133,0.102996,0.128626,0.176712,0.230737,0.293445,0.480618,0.683509,1.77032", "0.110531,0.125968,0.157102,0.21363,0.269212,0.323994,0.495692,0.687695,1.76979", "0.14927,0.169917,0.212076,0.287283,0.357509,0.414219,0.55934,0.727585,1.77012", "0.182548,0.207164,0.258473,0.350417,0.433855,0.500573,0.644859,0.794639,1.77348");
}
fall_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.114961,0.166636");
values("0.0172473,0.023101,0.0385207,0.0790562,0.132445,0.185821,0.326255,0.466794,0.83683,1.20649", "0.0172439,0.0230873,0.0385218,0.07906,0.132448,0.185813,0.326253,0.466673,0.836649,1.20686", "0.022509,0.0268308,0.039897,0.0790625,0.132449,0.185786,0.326311,0.466828,0.836754,1.20636", "0.0287708,0.0341723,0.0459431,0.0807319,0.132417,0.18581,0.326258,0.466707,0.836686,1.20688", "0.0344648,0.0404692,0.0538689,0.0853297,0.13371,0.185775,0.326187,0.466841,0.836779,1.20637", "0.0462579,0.053628,0.0694862,0.1019,0.143689,0.190737,0.326345,0.466848,0.836693,1.20671", "0.056685,0.0653207,0.0835432,0.120005,0.159443,0.202044,0.329113,0.46684,0.836806,1.20688", "0.0774105,0.0886087,0.1119,0.156427,0.201717,0.240908,0.351388,0.476507,0.836848,1.20685", "0.0954235,0.10882,0.136551,0.188417,0.239996,0.28354,0.386758,0.500739,0.840499,1.20683", "0.131787,0.149061,0.185219,0.252299,0.31654,0.369674,0.485504,0.586781,0.885116,1.22156", "0.164062,0.184612,0.22765,0.307428,0.383437,0.444808,0.57624,0.686906,0.960007,1.26927");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0377615,0.0441055,0.060424,0.102595,0.212683,0.357287,0.501824,1.26275", "0.043068,0.049488,0.0659486,0.108308,0.218545,0.363207,0.507741,1.26872", "0.0564195,0.0628131,0.0793036,0.121824,0.232279,0.377048,0.521642,1.28268", "0.0868225,0.0943841,0.111309,0.153681,0.26424,0.409134,0.55381,1.315", "0.138355,0.150307,0.176591,0.228276,0.338686,0.483524,0.628206,1.38944", "0.184053,0.199925,0.234839,0.302989,0.425236,0.569765,0.714351,1.47563", "0.222932,0.242004,0.284123,0.366365,0.51072,0.656367,0.800742,1.56178", "0.299555,0.32442,0.379821,0.489053,0.68,0.855331,1.00066,1.7608", "0.366678,0.395978,0.4618,0.592979,0.823526,1.03395,1.19973,1.96029");
}
cell_fall (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0263065,0.030867,0.0367618,0.0426031,0.0578715,0.0730736,0.11302,0.152933,0.257971,0.36298,0.916115", "0.0303465,0.0349898,0.0409688,0.0468685,0.0622292,0.0774854,0.117492,0.157437,0.262504,0.367527,0.920637", "0.0384175,0.0435912,0.0497796,0.0557505,0.0712474,0.0865886,0.126726,0.166717,0.271849,0.376911,0.930071", "0.0505657,0.0576328,0.0658474,0.0733057,0.0909623,0.107028,0.147438,0.187581,0.292897,0.398038,0.951269", "0.0588177,0.0680522,0.0785935,0.0879303,0.109156,0.127708,0.171038,0.211395,0.316971,0.422233,0.975681", "0.0637633,0.0749337,0.087606,0.0987464,0.123652,0.144825,0.192539,0.234995,0.340909,0.446318,0.999988", "0.0683628,0.0833911,0.100334,0.11513,0.147808,0.174989,0.233455,0.282643,0.39566,0.501513,1.05587", "0.0675737,0.0859126,0.10653,0.124484,0.163957,0.196572,0.265622,0.322056,0.446394,0.556251,1.11162", "0.0628259,0.0845202,0.108873,0.130052,0.176497,0.214725,0.295095,0.35978,0.497792,0.615923,1.17559", "0.055458,0.0801411,0.10784,0.131902,0.184633,0.227966,0.318733,0.391281,0.543325,0.669793,1.23926", "0.0359198,0.0657456,0.099242,0.128351,0.192165,0.244547,0.353955,0.440896,0.620047,0.764423,1.36587");
}
rise_transition (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0316765,0.0402861,0.0629391,0.122491,0.279162,0.485247,0.691328,1.7762", "0.0316774,0.0402811,0.0629415,0.122474,0.279151,0.485233,0.691246,1.77624", "0.0322478,0.0404177,0.0629402,0.122502,0.279125,0.485273,0.69125,1.7761", "0.036724,0.0438405,0.0640897,0.122505,0.279095,0.485276,0.691266,1.77619", "0.0433286,0.0495157,0.0678912,0.122881,0.279115,0.485252,0.691325,1.77644", "0.0576091,0.0652052,0.0818344,0.129676,0.279157,0.48523,0.691198,1.77622", "0.0701469,0.0790373,0.0982444,0.141649,0.281069,0.485271,0.691272,1.77602", "0.0952969,0.106889,0.131382,0.179045,0.298921,0.487958,0.69132,1.77648", "0.116602,0.130792,0.160434,0.216051,0.328378,0.501867,0.694715,1.77615", "0.157243,0.176487,0.216815,0.290158,0.416681,0.563252,0.733477,1.77644", "0.191192,0.214812,0.264196,0.353648,0.50305,0.646544,0.798351,1.77956");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0240345,0.0632852,0.166636");
values("0.0172466,0.0231052,0.0385188,0.079075,0.185811,0.466757,1.20677", "0.0172726,0.0231052,0.0385205,0.079058,0.185811,0.466682,1.20631", "0.0197605,0.0248791,0.0392149,0.0790795,0.18577,0.466794,1.2067", "0.028723,0.0340105,0.0473362,0.0826762,0.185754,0.466845,1.20687", "0.0477097,0.0543725,0.0696676,0.104747,0.195698,0.466861,1.20673", "0.0838953,0.0933659,0.114273,0.157587,0.249322,0.488128,1.20682", "0.119814,0.131548,0.157619,0.210419,0.313503,0.542902,1.21718", "0.152273,0.165809,0.196258,0.257533,0.372472,0.610565,1.24697");
}
}
}
}
