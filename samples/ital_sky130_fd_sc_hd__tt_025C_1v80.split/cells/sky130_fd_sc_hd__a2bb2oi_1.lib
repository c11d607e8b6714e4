cell ("sky130_fd_sc_hd__a2bb2oi_1") {
area : 8.7584;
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
pin ("A1_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00239784;
rise_capacitance : 0.00239035;
fall_capacitance : 0.00240533;
}
pin ("A2_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00257005;
rise_capacitance : 0.00257006;
fall_capacitance : 0.00257004;
}
pin ("B1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00238349;
rise_capacitance : 0.0023845;
fall_capacitance : 0.00238247;
}
pin ("B2") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00262283;
rise_capacitance : 0.00260976;
fall_capacitance : 0.00263591;
}
pin ("Y") {
direction : output;
function : "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.0695901;
timing () {
related_pin : "A1_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.103021,0.113524,0.136941,0.188902,0.304674,0.565266,1.1562", "0.10772,0.118209,0.141608,0.193575,0.309394,0.57003,1.16098", "0.118328,0.128753,0.152068,0.204018,0.320024,0.580966,1.17213", "0.138436,0.148784,0.171986,0.223857,0.340002,0.601357,1.19295", "0.165497,0.17578,0.198887,0.250677,0.366679,0.628226,1.22027", "0.194698,0.204831,0.227675,0.2791,0.394967,0.656573,1.24884", "0.206707,0.216757,0.239395,0.290506,0.406025,0.667455,1.25984", "0.207556,0.21763,0.240161,0.291006,0.406229,0.667409,1.25989");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.128679,0.133423,0.142701,0.15983,0.191099,0.251345,0.378532", "0.133372,0.138112,0.147387,0.164519,0.195796,0.256049,0.383238", "0.145587,0.150313,0.159569,0.176685,0.207957,0.26821,0.3954", "0.172767,0.17748,0.186721,0.203836,0.235126,0.295397,0.4226", "0.230903,0.235802,0.245359,0.262859,0.294511,0.355007,0.482284", "0.33451,0.340101,0.350942,0.370611,0.405183,0.468436,0.597249", "0.509269,0.516273,0.529755,0.553786,0.594226,0.663219,0.795012");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0707238,0.0842991,0.114956,0.184211,0.34113,0.697586,1.50838", "0.0707224,0.0842981,0.114956,0.184211,0.34113,0.697585,1.50837", "0.0707083,0.0842882,0.114952,0.18421,0.34113,0.697588,1.50838", "0.0706746,0.0842437,0.114927,0.18421,0.341131,0.697585,1.50838", "0.0709891,0.0845969,0.115372,0.184548,0.341265,0.697598,1.50838", "0.0718831,0.0852485,0.115719,0.184954,0.341881,0.697999,1.50839", "0.0740333,0.0869005,0.116666,0.185378,0.342148,0.698421,1.50873", "0.0771519,0.0894461,0.118238,0.186014,0.342473,0.69868,1.50904");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0352184,0.0376823,0.0435281,0.0568608,0.0863963,0.153754,0.31331", "0.0352221,0.0376869,0.0435332,0.0568639,0.0863973,0.153754,0.313313", "0.0352298,0.0376964,0.0435432,0.0568713,0.0863997,0.153755,0.313313", "0.0352844,0.0377558,0.0436028,0.0569155,0.0864202,0.15376,0.313314", "0.0376059,0.0399186,0.0454596,0.0582838,0.087212,0.154104,0.313398", "0.0458226,0.0480742,0.0535374,0.0662206,0.094563,0.15972,0.315958", "0.0631987,0.0654567,0.0709788,0.0835942,0.110819,0.172166,0.322648");
}
}
timing () {
related_pin : "A2_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0998508,0.110405,0.13387,0.185767,0.301249,0.561443,1.15208", "0.104407,0.114941,0.138399,0.190367,0.306003,0.566295,1.15694", "0.114164,0.124629,0.148017,0.200062,0.316086,0.576853,1.16778", "0.13123,0.141591,0.164833,0.216782,0.333002,0.594325,1.1858", "0.152799,0.163089,0.186227,0.238138,0.354191,0.615745,1.20775", "0.17368,0.183783,0.206582,0.257986,0.373907,0.635615,1.22781", "0.178839,0.188873,0.211437,0.262438,0.377907,0.639381,1.23179", "0.174121,0.184267,0.206783,0.257478,0.372575,0.633724,1.22624");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.118211,0.122969,0.132265,0.149413,0.1807,0.24096,0.368155", "0.12114,0.125891,0.135181,0.152332,0.183627,0.243895,0.371094", "0.131735,0.136462,0.145721,0.162847,0.194135,0.254404,0.381605", "0.160166,0.164865,0.174087,0.191201,0.222518,0.282823,0.410047", "0.194047,0.198735,0.20796,0.225124,0.256538,0.316922,0.444188", "0.225248,0.230152,0.239744,0.257319,0.289084,0.349675,0.476994", "0.33488,0.340886,0.352268,0.372135,0.406336,0.469476,0.599093", "0.513184,0.520876,0.535481,0.560702,0.601182,0.668318,0.798784");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0705943,0.0841616,0.114809,0.18406,0.34099,0.697472,1.50831", "0.0705911,0.0841592,0.114808,0.18406,0.340991,0.697472,1.50832", "0.0705677,0.0841442,0.114803,0.18406,0.340992,0.697469,1.50832", "0.0706333,0.0841802,0.114761,0.184052,0.34099,0.697467,1.50834", "0.0709598,0.0845634,0.115407,0.184553,0.341196,0.697462,1.50832", "0.072233,0.0854685,0.115781,0.184946,0.341948,0.69799,1.50825", "0.075383,0.0879265,0.117193,0.185486,0.342166,0.698484,1.5087", "0.0797938,0.0916675,0.119632,0.186469,0.342554,0.698725,1.50905");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0352197,0.0376854,0.0435329,0.0568666,0.0864006,0.153756,0.313313", "0.0352212,0.0376882,0.0435361,0.0568686,0.086401,0.153756,0.313313", "0.0352388,0.0377076,0.0435568,0.056884,0.0864071,0.153757,0.313313", "0.0353378,0.0378172,0.04367,0.0569702,0.0864471,0.153767,0.313313", "0.0358802,0.038313,0.0440837,0.0572628,0.0866064,0.153828,0.313327", "0.0388761,0.0410504,0.0463866,0.0589835,0.087613,0.154272,0.313437", "0.0519216,0.0536678,0.0580141,0.0688456,0.0956045,0.160951,0.317274", "0.0729764,0.0749175,0.0796052,0.0900997,0.113304,0.171372,0.322633");
}
}
timing () {
related_pin : "B1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0950055,0.105011,0.127512,0.17814,0.292545,0.552158,1.14259", "0.100057,0.110147,0.132804,0.183651,0.29827,0.558033,1.14853", "0.113044,0.123143,0.145863,0.196893,0.311802,0.571839,1.16251", "0.141991,0.152038,0.174672,0.225655,0.340701,0.601044,1.19204", "0.200474,0.211937,0.236528,0.287904,0.402921,0.66342,1.25474", "0.301743,0.317745,0.350925,0.416596,0.543375,0.804744,1.39653", "0.465588,0.491056,0.542924,0.641073,0.815207,1.1233,1.72215");
}
cell_fall (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0500797,0.0695901");
values("0.0343693,0.0384318,0.0472385,0.0662262,0.10776,0.200455,0.305295,0.409934", "0.0386218,0.0426823,0.051491,0.0704894,0.112035,0.204739,0.309581,0.414221", "0.047813,0.0517992,0.0605481,0.0795713,0.121173,0.213916,0.318774,0.42342", "0.0649021,0.0697485,0.0798049,0.100094,0.141947,0.234873,0.3398,0.44448", "0.0886884,0.0957375,0.109995,0.137063,0.186884,0.282761,0.38803,0.49287", "0.103367,0.112567,0.131146,0.166041,0.227406,0.335624,0.443069,0.548256", "0.111247,0.1223,0.144621,0.186443,0.259076,0.381326,0.496696,0.603171", "0.115664,0.130324,0.159956,0.215397,0.310894,0.465913,0.602357,0.722058", "0.109338,0.127022,0.162798,0.229769,0.344887,0.529933,0.688527,0.822938");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.070741,0.084247,0.114833,0.184061,0.340991,0.697466,1.50833", "0.0707497,0.0842515,0.114834,0.184062,0.34099,0.697467,1.50831", "0.0707657,0.0842607,0.114836,0.184062,0.34099,0.697472,1.50832", "0.0712589,0.0845594,0.114931,0.184067,0.34099,0.697469,1.50834", "0.0844014,0.0962212,0.123608,0.188132,0.34108,0.697464,1.50831", "0.122372,0.135986,0.165092,0.226325,0.362685,0.700358,1.50829", "0.204502,0.221998,0.258095,0.329356,0.469687,0.768004,1.52036");
}
fall_transition (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0500797,0.0695901");
values("0.0273525,0.0322402,0.0425641,0.0660077,0.119564,0.242014,0.381604,0.521231", "0.0271861,0.0318209,0.0424889,0.0659788,0.119558,0.242014,0.381605,0.521229", "0.0278135,0.0322268,0.0423434,0.0658631,0.119548,0.242015,0.381604,0.521231", "0.0351077,0.0392456,0.0484199,0.0695152,0.120473,0.242015,0.381603,0.521229", "0.0537375,0.0583362,0.0689345,0.0903125,0.135751,0.246998,0.382346,0.521235", "0.0725133,0.078488,0.0907871,0.114993,0.162671,0.265156,0.39194,0.525276", "0.0894301,0.0964192,0.110643,0.137948,0.189201,0.291761,0.409896,0.537087", "0.124169,0.133203,0.15139,0.185441,0.246008,0.356515,0.471115,0.585253", "0.155159,0.165965,0.187622,0.227751,0.297402,0.418293,0.537151,0.650702");
}
}
timing () {
related_pin : "B2";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0772622,0.0877814,0.110947,0.162155,0.276904,0.536686,1.12719", "0.0812168,0.0917934,0.115245,0.167043,0.282419,0.542645,1.13342", "0.0933327,0.103693,0.12696,0.178953,0.295022,0.555989,1.14726", "0.12181,0.131979,0.154809,0.206305,0.322417,0.584115,1.17612", "0.174921,0.18769,0.214308,0.267655,0.383215,0.644915,1.23773", "0.262683,0.281744,0.319562,0.390542,0.522053,0.784792,1.3779", "0.400761,0.431806,0.492486,0.601613,0.785845,1.10085,1.70207");
}
cell_fall (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.00966352,0.0134283,0.0219988,0.0305692,0.0500797,0.0695901");
values("0.0310284,0.0351097,0.0439369,0.0629457,0.08387,0.104492,0.150978,0.197193,0.302036,0.406676", "0.0352378,0.0393165,0.0481505,0.0671843,0.0881266,0.108759,0.155259,0.20148,0.30633,0.410974", "0.0458941,0.0497694,0.0584493,0.0774619,0.0984363,0.119092,0.165622,0.211859,0.316725,0.421376", "0.0567466,0.0614455,0.0708668,0.0896314,0.110569,0.13123,0.177777,0.224024,0.328902,0.433558", "0.0648522,0.0703667,0.0814198,0.102099,0.122858,0.143485,0.190021,0.236266,0.341145,0.445802", "0.0781824,0.0852436,0.0994283,0.125918,0.150668,0.172106,0.218465,0.264663,0.369495,0.474131", "0.087259,0.0955991,0.112387,0.143762,0.173006,0.198246,0.247177,0.293252,0.397978,0.502566", "0.0997381,0.110492,0.132199,0.172867,0.210742,0.243326,0.305864,0.358626,0.464053,0.568432", "0.105572,0.118311,0.144077,0.19244,0.237508,0.276243,0.350414,0.412726,0.530481,0.634691", "0.105997,0.12244,0.155803,0.218647,0.277325,0.327771,0.42419,0.504896,0.656393,0.782043", "0.0963637,0.115813,0.155351,0.230026,0.299896,0.360025,0.474955,0.571035,0.750949,0.899541");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0548825,0.0682634,0.0986639,0.167641,0.324246,0.680402,1.49107", "0.0549262,0.0682855,0.0986684,0.167641,0.324243,0.680391,1.49107", "0.0549974,0.0683267,0.0986805,0.16764,0.324245,0.680399,1.49108", "0.0565759,0.0692129,0.0989529,0.167657,0.324245,0.680403,1.49102", "0.0728089,0.0850691,0.110934,0.173512,0.324471,0.680394,1.49106", "0.111128,0.125055,0.154508,0.215754,0.34929,0.684039,1.49102", "0.193005,0.210956,0.247834,0.319751,0.459864,0.755393,1.50417");
}
fall_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.00966352,0.0134283,0.0219988,0.0305692,0.0500797,0.0695901");
values("0.0275552,0.0321051,0.0426632,0.0660482,0.0927682,0.11957,0.180745,0.242015,0.381566,0.521202", "0.0271601,0.0318313,0.0422769,0.065995,0.092748,0.119562,0.180744,0.242015,0.381565,0.521201", "0.0283991,0.0325552,0.0423168,0.0657438,0.0926805,0.11954,0.180741,0.242014,0.381604,0.521231", "0.0345067,0.0381347,0.0465357,0.0673925,0.0929328,0.119445,0.180734,0.242014,0.381604,0.521231", "0.0399948,0.0444207,0.0533287,0.0723082,0.0958296,0.120768,0.180703,0.242011,0.381603,0.521231", "0.0521187,0.0574359,0.0681203,0.0885935,0.109017,0.130856,0.18503,0.242986,0.381604,0.52123", "0.0627898,0.0689642,0.0812358,0.104293,0.126507,0.146564,0.195826,0.249742,0.382113,0.52123", "0.0843162,0.0922831,0.107895,0.136456,0.163146,0.186596,0.233507,0.279915,0.397872,0.526488", "0.103064,0.112617,0.131224,0.164788,0.195597,0.222276,0.274777,0.320906,0.427524,0.546269", "0.140313,0.153005,0.177576,0.221298,0.260625,0.294035,0.358227,0.413224,0.521528,0.62366", "0.172674,0.188042,0.217729,0.270253,0.317094,0.356526,0.4313,0.494386,0.616227,0.722215");
}
}
}
}
