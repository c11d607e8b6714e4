cell ("sky130_fd_sc_hd__mux2i_2") {
area : 13.7632;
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
pin ("A0") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00481795;
rise_capacitance : 0.00481746;
fall_capacitance : 0.00481844;
}
pin ("A1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00473247;
rise_capacitance : 0.00473276;
fall_capacitance : 0.00473218;
}
pin ("S") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00672729;
rise_capacitance : 0.00673828;
fall_capacitance : 0.00671631;
}
pin ("Y") {
direction : output;
function : "(!A0&!S) | (!A1&S)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.108042;
timing () {
related_pin : "A0";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0846462,0.0905136,0.104693,0.138747,0.22062,0.319983,0.419026,0.903159", "0.0879036,0.093831,0.108162,0.142555,0.224947,0.324631,0.423856,0.908325", "0.0979282,0.103836,0.118168,0.15271,0.235615,0.335762,0.435287,0.920373", "0.125571,0.131353,0.145436,0.179621,0.262389,0.36278,0.462593,0.948557", "0.188945,0.195993,0.21215,0.246986,0.328653,0.42849,0.528138,1.01448", "0.293505,0.304202,0.328682,0.381141,0.484031,0.586135,0.684836,1.16949", "0.386016,0.399687,0.431074,0.498584,0.630948,0.759587,0.868336,1.351", "0.465669,0.481601,0.518305,0.597687,0.754137,0.906181,1.03423,1.53422");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0317875,0.033995,0.0392638,0.0517035,0.0811379,0.116575,0.151786,0.237697,0.323422", "0.0363184,0.038535,0.0438299,0.0563311,0.0858566,0.121345,0.156584,0.242528,0.328267", "0.0470418,0.0491775,0.054375,0.0668486,0.0964568,0.13202,0.167303,0.253304,0.339071", "0.057987,0.0605956,0.0665175,0.0791513,0.10865,0.144242,0.179553,0.265596,0.351386", "0.0660916,0.0691693,0.0761545,0.0909657,0.120935,0.156491,0.191809,0.277873,0.363675", "0.0792392,0.0832159,0.0922452,0.11137,0.148434,0.184963,0.220192,0.306224,0.392025", "0.0880554,0.0927784,0.103509,0.126243,0.170199,0.212689,0.248829,0.334694,0.420454", "0.0999137,0.106043,0.119983,0.149559,0.206702,0.261641,0.307739,0.400853,0.486336", "0.105181,0.112464,0.129045,0.164267,0.232361,0.29774,0.352441,0.462196,0.55273", "0.104426,0.113867,0.135392,0.181215,0.269992,0.35522,0.42638,0.568448,0.684629", "0.0936491,0.104849,0.130405,0.184899,0.290683,0.392343,0.477198,0.646326,0.784183");
}
rise_transition (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0796857,0.0873104,0.105948,0.151454,0.262569,0.39841,0.534142,1.19862", "0.0796811,0.0873075,0.105946,0.151454,0.262569,0.398411,0.534142,1.19862", "0.0796443,0.0872824,0.105936,0.151453,0.262569,0.398411,0.534142,1.19862", "0.0812711,0.088377,0.106137,0.151368,0.262567,0.39841,0.534142,1.19862", "0.107353,0.112906,0.126962,0.164029,0.264816,0.398388,0.534138,1.19862", "0.160312,0.169058,0.18884,0.230847,0.315741,0.426404,0.547181,1.19862", "0.209047,0.220231,0.245325,0.297577,0.398329,0.499662,0.60445,1.20358", "0.249473,0.262762,0.29257,0.354357,0.471163,0.584767,0.683996,1.23544");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0268393,0.0294554,0.0358442,0.0514492,0.0896315,0.136383,0.18312,0.297568,0.411986", "0.0267107,0.0293556,0.035787,0.0514295,0.0896263,0.13638,0.183118,0.297568,0.411986", "0.0279509,0.030311,0.0362246,0.0512689,0.0895692,0.13636,0.183109,0.297565,0.411985", "0.0340562,0.036059,0.041072,0.0542983,0.0898534,0.136298,0.183083,0.297559,0.411983", "0.0396757,0.0421804,0.0479203,0.0601575,0.0928048,0.13676,0.183023,0.297549,0.411981", "0.0517893,0.0548098,0.0616536,0.0762902,0.106209,0.144901,0.186942,0.297474,0.411965", "0.0627731,0.0662742,0.0741512,0.0907586,0.123756,0.159072,0.197431,0.300918,0.411986", "0.0850169,0.0895243,0.0995749,0.12036,0.160241,0.199876,0.23475,0.324662,0.424804", "0.104457,0.109851,0.121835,0.146394,0.192605,0.237464,0.276271,0.361164,0.452013", "0.143408,0.150517,0.166269,0.198327,0.25751,0.313337,0.360437,0.45799,0.542682", "0.177753,0.186294,0.205196,0.243564,0.313973,0.379597,0.434235,0.545348,0.639847");
}
}
timing () {
related_pin : "A1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0829831,0.0888594,0.103054,0.137123,0.218996,0.318351,0.417387,0.901503", "0.0863227,0.0922581,0.106606,0.141021,0.22343,0.323114,0.422338,0.906791", "0.0964436,0.102352,0.116689,0.151244,0.234167,0.334322,0.433851,0.918933", "0.124205,0.12997,0.144033,0.178203,0.26097,0.361367,0.461187,0.947162", "0.187226,0.194348,0.210652,0.245653,0.32725,0.427077,0.526727,1.01309", "0.290593,0.30141,0.326136,0.379015,0.482443,0.584728,0.683414,1.16807", "0.382117,0.395943,0.427641,0.495693,0.628777,0.757861,0.866868,1.34957", "0.461023,0.477127,0.514179,0.59418,0.751481,0.90406,1.03242,1.53277");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0326729,0.0349001,0.0402079,0.0527069,0.0821967,0.117649,0.152863,0.238777,0.324505", "0.0371256,0.0393642,0.0447018,0.0572656,0.0868511,0.122358,0.157601,0.243549,0.329292", "0.0477052,0.0498677,0.0551236,0.0676852,0.0973701,0.132955,0.168244,0.25425,0.340021", "0.0587975,0.061391,0.0672842,0.0799045,0.109513,0.145136,0.180453,0.266501,0.352294", "0.067038,0.0700933,0.0770337,0.091775,0.121759,0.157363,0.192689,0.278755,0.364561", "0.0804611,0.0844022,0.09336,0.112367,0.149289,0.185794,0.221049,0.307088,0.392889", "0.0895132,0.0941909,0.104829,0.12741,0.171173,0.213553,0.249665,0.335554,0.421312", "0.101819,0.107885,0.121699,0.15106,0.207921,0.262692,0.308691,0.401703,0.487194", "0.10745,0.114658,0.131086,0.166045,0.233792,0.298956,0.353526,0.463122,0.553586", "0.107354,0.1167,0.138028,0.18351,0.271827,0.356763,0.427739,0.569566,0.685638", "0.0971022,0.108193,0.133522,0.187614,0.29285,0.394164,0.478799,0.64764,0.785342");
}
rise_transition (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0779134,0.0855429,0.104185,0.149687,0.260778,0.396596,0.53231,1.19674", "0.0778927,0.0855273,0.104177,0.149686,0.260777,0.396595,0.53231,1.19673", "0.0777944,0.0854521,0.104137,0.149677,0.260777,0.396595,0.53231,1.19674", "0.0795411,0.0866167,0.104316,0.149511,0.260771,0.396595,0.532309,1.19673", "0.106066,0.11179,0.125682,0.162538,0.26307,0.396549,0.532306,1.19673", "0.158928,0.167717,0.187579,0.229687,0.314491,0.424879,0.545501,1.19672", "0.207379,0.21863,0.243856,0.296288,0.397193,0.498495,0.603065,1.20175", "0.247531,0.260896,0.290877,0.352909,0.469954,0.583604,0.682794,1.23374");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.027613,0.0302165,0.0365758,0.0521141,0.0901726,0.136837,0.183529,0.297935,0.412343", "0.0274918,0.0301252,0.0365277,0.0521017,0.0901719,0.136837,0.183529,0.297935,0.412343", "0.0285022,0.0308847,0.0368355,0.0519153,0.0901475,0.136835,0.183528,0.297935,0.412342", "0.0344296,0.0364203,0.0414944,0.0548073,0.0904046,0.136814,0.183526,0.297935,0.412342", "0.040083,0.0425826,0.0483163,0.0605465,0.0932853,0.137254,0.183506,0.297934,0.412342", "0.0522039,0.055209,0.0620269,0.076633,0.106551,0.145301,0.187363,0.29791,0.412342", "0.0632316,0.0667092,0.0745442,0.0910979,0.124057,0.159394,0.197791,0.301315,0.412395", "0.085599,0.0900702,0.100052,0.120742,0.160539,0.200143,0.235005,0.324981,0.42516", "0.105154,0.110502,0.122401,0.146836,0.192926,0.237739,0.276532,0.361418,0.452316", "0.144309,0.151361,0.167007,0.198905,0.257912,0.313658,0.360726,0.458245,0.542892", "0.178798,0.187273,0.206053,0.244248,0.314458,0.379969,0.434557,0.545618,0.640068");
}
}
timing () {
related_pin : "S";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0953422,0.100962,0.114661,0.14802,0.22923,0.427174,0.911053", "0.100431,0.106096,0.119894,0.153429,0.23486,0.432987,0.916976", "0.113098,0.118772,0.132606,0.166262,0.247951,0.446385,0.930599", "0.140889,0.146522,0.160277,0.193839,0.275564,0.474273,0.958834", "0.198904,0.205308,0.220477,0.255198,0.336844,0.535621,1.02052", "0.300919,0.309817,0.330413,0.376078,0.472763,0.676217,1.16163", "0.470229,0.48412,0.515978,0.584801,0.722285,0.98073,1.48664");
}
cell_fall (ital_delay_9_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0359685,0.0381163,0.0432845,0.0556174,0.0849746,0.120367,0.155552,0.241432,0.327144", "0.0404409,0.0425922,0.0477684,0.0601161,0.0894912,0.124893,0.160081,0.245966,0.33168", "0.0497468,0.0518805,0.0570343,0.0693955,0.098833,0.134271,0.169478,0.255385,0.341109", "0.066917,0.0695412,0.0756503,0.0893888,0.119559,0.155139,0.190427,0.27643,0.362199", "0.0906796,0.0945709,0.10348,0.122611,0.161074,0.201232,0.238018,0.324493,0.410474", "0.10523,0.110366,0.122096,0.147056,0.195887,0.24417,0.286474,0.37907,0.465617", "0.112926,0.119144,0.133321,0.163369,0.221718,0.278391,0.326675,0.428647,0.519934", "0.116766,0.125112,0.1441,0.184142,0.261423,0.335623,0.397611,0.522806,0.628941", "0.109707,0.119859,0.142922,0.191439,0.284881,0.374287,0.448563,0.5966,0.718678");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.078796,0.0864287,0.105108,0.150833,0.26241,0.53422,1.1987", "0.0787983,0.0864312,0.105111,0.150841,0.262416,0.534219,1.1987", "0.0787968,0.086429,0.105108,0.150838,0.262417,0.534219,1.19871", "0.0793062,0.0867222,0.10518,0.150756,0.262367,0.534213,1.19871", "0.0934973,0.100054,0.116414,0.157828,0.26399,0.534185,1.1987", "0.13444,0.141905,0.159645,0.200652,0.295466,0.543918,1.19867", "0.219298,0.228883,0.25123,0.30081,0.40603,0.634356,1.22617");
}
fall_transition (ital_delay_9_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0270772,0.0297198,0.036167,0.0518771,0.0901588,0.136863,0.183544,0.297941,0.412347", "0.0270208,0.029672,0.0361339,0.0518611,0.0901556,0.136863,0.183544,0.297941,0.412347", "0.0276432,0.030178,0.0364172,0.0518334,0.0901262,0.136862,0.183545,0.297941,0.412347", "0.034931,0.0373222,0.0430762,0.0567883,0.0922205,0.137402,0.183556,0.29794,0.412347", "0.0537074,0.0565414,0.0631497,0.0780763,0.111389,0.150836,0.192573,0.300643,0.412716", "0.0730759,0.0765231,0.0844421,0.101752,0.137861,0.177757,0.216278,0.314997,0.420979", "0.0905766,0.0945859,0.10374,0.123469,0.163168,0.205117,0.244423,0.338048,0.437526", "0.126661,0.131783,0.143419,0.168197,0.21625,0.26443,0.307376,0.403767,0.496499", "0.159053,0.165118,0.178871,0.208054,0.263836,0.318439,0.365892,0.468263,0.563181");
}
}
timing () {
related_pin : "S";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.128961,0.134707,0.148645,0.182317,0.263732,0.461733,0.945559", "0.133609,0.139357,0.153303,0.186995,0.268438,0.466468,0.950349", "0.144336,0.150082,0.164037,0.197782,0.279352,0.477513,0.961469", "0.166143,0.171884,0.185838,0.219621,0.301343,0.499747,0.983894", "0.196109,0.201852,0.215814,0.249656,0.331441,0.530034,1.01442", "0.229416,0.235171,0.249133,0.282902,0.364696,0.563511,1.04809", "0.248254,0.254188,0.268426,0.302388,0.384087,0.58274,1.06756");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.111868,0.114269,0.119938,0.133047,0.163204,0.234177,0.40585", "0.116876,0.119279,0.12495,0.138061,0.168219,0.239192,0.410865", "0.129804,0.132209,0.137884,0.151003,0.18117,0.252148,0.423824", "0.161566,0.163975,0.169662,0.182806,0.213013,0.284028,0.455725", "0.230281,0.232764,0.238607,0.25201,0.282485,0.353661,0.525426", "0.346395,0.349181,0.35562,0.369993,0.401711,0.473833,0.645997", "0.535532,0.539065,0.547082,0.56419,0.599171,0.67369,0.846495");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0780201,0.0856263,0.104229,0.14969,0.260751,0.532241,1.19658", "0.0780271,0.0856344,0.10424,0.149708,0.260785,0.532314,1.19673", "0.0780276,0.085634,0.104239,0.149705,0.260784,0.532315,1.19674", "0.0780649,0.0856634,0.104254,0.149707,0.260782,0.532313,1.19674", "0.0785048,0.0860973,0.10463,0.14996,0.260909,0.532309,1.19674", "0.0796394,0.0870811,0.105363,0.150373,0.261154,0.53256,1.19678", "0.0844366,0.0915252,0.109016,0.152592,0.261822,0.532766,1.19706");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.03065,0.0331857,0.0393664,0.0544421,0.0915322,0.183736,0.41203", "0.0306444,0.0331801,0.039361,0.0544373,0.0915289,0.183735,0.412033", "0.0306476,0.0331829,0.039363,0.0544377,0.0915278,0.183733,0.412032", "0.0306814,0.0332148,0.0393902,0.0544556,0.0915348,0.183733,0.412031", "0.032147,0.0346192,0.0406524,0.0554341,0.0920807,0.183881,0.412041", "0.0378384,0.0401914,0.0459203,0.0599769,0.0952971,0.185568,0.412487", "0.0499947,0.0524203,0.0581488,0.0715622,0.104276,0.189899,0.413729");
}
}
}
}
