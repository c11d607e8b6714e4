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
capacitance : 0.00239783;
rise_capacitance : 0.0023903;
fall_capacitance : 0.00240536;
}
pin ("A2_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00256982;
rise_capacitance : 0.00257002;
fall_capacitance : 0.00256963;
}
pin ("B1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00238313;
rise_capacitance : 0.00238384;
fall_capacitance : 0.00238242;
}
pin ("B2") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00262288;
rise_capacitance : 0.0026098;
fall_capacitance : 0.00263597;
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
values("0.10302,0.113524,0.136941,0.188902,0.304673,0.565262,1.15621", "0.10772,0.118209,0.141608,0.193574,0.309393,0.570028,1.16098", "0.118329,0.128754,0.152068,0.204018,0.320024,0.580961,1.17214", "0.138437,0.148785,0.171987,0.223858,0.340003,0.601356,1.19297", "0.165499,0.175781,0.198888,0.250679,0.36668,0.628225,1.22027", "0.194697,0.204829,0.227675,0.279099,0.394967,0.656572,1.24884", "0.206707,0.216756,0.239393,0.290504,0.406023,0.667454,1.25985", "0.207557,0.217631,0.24016,0.291005,0.40623,0.667408,1.25991");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.128678,0.133422,0.1427,0.159829,0.191097,0.251343,0.378532", "0.133372,0.138111,0.147387,0.164519,0.195794,0.256048,0.38324", "0.145588,0.150313,0.159569,0.176686,0.207956,0.268209,0.395402", "0.172767,0.17748,0.186721,0.203835,0.235124,0.295396,0.422601", "0.230904,0.235803,0.24536,0.26286,0.294509,0.355006,0.482285", "0.334515,0.340106,0.350946,0.370615,0.405184,0.468434,0.597253", "0.509266,0.516271,0.529753,0.553784,0.594223,0.663209,0.795002");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0707227,0.0842976,0.114954,0.184208,0.341127,0.697583,1.50839", "0.0707214,0.0842966,0.114953,0.184208,0.341127,0.697586,1.50838", "0.0707073,0.084287,0.114949,0.184207,0.341126,0.697585,1.50838", "0.070674,0.0842427,0.114925,0.184206,0.341128,0.697584,1.50838", "0.0709887,0.0845963,0.11537,0.184545,0.341262,0.697596,1.50839", "0.0718824,0.0852481,0.115718,0.184951,0.341879,0.698001,1.5084", "0.0740299,0.0868975,0.116664,0.185375,0.342144,0.69842,1.50874", "0.0771464,0.0894403,0.118234,0.186011,0.34247,0.698679,1.50903");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.035217,0.0376809,0.0435267,0.0568579,0.0863933,0.15375,0.3133", "0.0352205,0.0376853,0.0435314,0.0568615,0.0863938,0.15375,0.313297", "0.0352283,0.0376943,0.043541,0.0568689,0.0863969,0.153751,0.313298", "0.0352827,0.037754,0.0436013,0.0569134,0.0864168,0.153755,0.313297", "0.0376048,0.0399163,0.0454566,0.0582809,0.0872076,0.1541,0.313385", "0.04582,0.0480714,0.0535337,0.0662165,0.0945564,0.159714,0.315944", "0.063197,0.0654554,0.0709773,0.0835913,0.110812,0.172152,0.322631");
}
}
timing () {
related_pin : "A2_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0998504,0.110405,0.133869,0.185766,0.301246,0.561429,1.15204", "0.104407,0.114941,0.138399,0.190366,0.306001,0.566282,1.1569", "0.114165,0.124629,0.148017,0.200061,0.316083,0.576842,1.16774", "0.13123,0.141591,0.164833,0.216782,0.333,0.594318,1.18574", "0.1528,0.163089,0.186228,0.238138,0.354192,0.615741,1.20771", "0.173679,0.183781,0.206581,0.257984,0.373907,0.635614,1.22781", "0.178836,0.188871,0.211433,0.262435,0.377903,0.63938,1.23179", "0.174118,0.184264,0.206779,0.257475,0.372573,0.633712,1.22625");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.118209,0.122966,0.132263,0.149411,0.180697,0.240957,0.368155", "0.121139,0.12589,0.13518,0.152331,0.183625,0.243893,0.371094", "0.131736,0.136463,0.145721,0.162847,0.194134,0.254404,0.381607", "0.160165,0.164864,0.174086,0.191201,0.222516,0.28282,0.410047", "0.194046,0.198734,0.207958,0.225121,0.256535,0.316919,0.444188", "0.225249,0.230151,0.239743,0.257318,0.289082,0.349675,0.476996", "0.334876,0.340882,0.352264,0.372133,0.406332,0.469472,0.599091", "0.513176,0.520869,0.535475,0.560695,0.601175,0.668309,0.798777");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0705934,0.0841602,0.114806,0.184057,0.340985,0.697465,1.50829", "0.07059,0.0841579,0.114805,0.184057,0.340985,0.69746,1.50828", "0.0705669,0.0841429,0.1148,0.184056,0.340985,0.697461,1.50828", "0.0706328,0.0841789,0.11476,0.184049,0.340985,0.697462,1.50828", "0.0709596,0.0845625,0.115405,0.184549,0.341192,0.697457,1.50828", "0.0722316,0.0854676,0.115779,0.184943,0.341943,0.697993,1.50825", "0.0753788,0.0879215,0.11719,0.185484,0.342163,0.698488,1.5087", "0.0797889,0.0916619,0.119627,0.186466,0.342551,0.698714,1.50906");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0352183,0.0376836,0.0435316,0.0568643,0.0863978,0.153752,0.313298", "0.0352208,0.0376865,0.0435343,0.0568658,0.0863977,0.153752,0.313297", "0.0352373,0.0377056,0.0435554,0.0568817,0.0864042,0.153753,0.313297", "0.0353362,0.0378155,0.043668,0.0569677,0.0864443,0.153763,0.313297", "0.0358789,0.0383113,0.0440815,0.0572596,0.0866026,0.153824,0.313312", "0.0388742,0.0410474,0.0463831,0.0589803,0.0876086,0.154266,0.313422", "0.05192,0.0536657,0.0580121,0.0688419,0.0955977,0.160945,0.317258", "0.0729764,0.0749156,0.0796045,0.0900976,0.113299,0.17136,0.322616");
}
}
timing () {
related_pin : "B1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0950056,0.105011,0.127512,0.178139,0.292544,0.55215,1.14254", "0.100058,0.110148,0.132804,0.183651,0.298269,0.558025,1.1485", "0.113047,0.123146,0.145865,0.196895,0.311802,0.571829,1.16248", "0.141996,0.152041,0.174676,0.225659,0.340703,0.601039,1.19198", "0.20048,0.211941,0.23653,0.287902,0.40292,0.663413,1.2547", "0.301754,0.317756,0.350931,0.416596,0.543363,0.80472,1.39649", "0.465588,0.491059,0.542926,0.641079,0.815209,1.12324,1.72206");
}
cell_fall (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0500797,0.0695901");
values("0.03437,0.0384324,0.0472388,0.066226,0.10776,0.200455,0.305296,0.409934", "0.0386221,0.0426826,0.0514909,0.070489,0.112035,0.204738,0.309581,0.414221", "0.0478129,0.0517988,0.0605475,0.0795703,0.121172,0.213914,0.318771,0.423417", "0.0649029,0.0697488,0.079804,0.100091,0.141942,0.23487,0.339797,0.444476", "0.0886912,0.0957401,0.109997,0.137064,0.186882,0.28275,0.388021,0.49286", "0.103371,0.112571,0.131149,0.166043,0.227406,0.335617,0.443055,0.548239", "0.111252,0.122303,0.144625,0.186445,0.259078,0.381324,0.49669,0.603169", "0.115668,0.130329,0.159959,0.215399,0.310896,0.465911,0.602361,0.722061", "0.109339,0.127021,0.1628,0.229772,0.344889,0.529933,0.688535,0.82295");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0707411,0.0842464,0.114831,0.184058,0.340985,0.69746,1.50828", "0.0707496,0.0842511,0.114832,0.184058,0.340985,0.697462,1.50829", "0.0707657,0.0842602,0.114835,0.184058,0.340985,0.697463,1.50828", "0.0712584,0.0845591,0.114929,0.184064,0.340985,0.697461,1.50828", "0.0843956,0.0962156,0.123602,0.188125,0.341077,0.69746,1.50828", "0.122361,0.135973,0.165078,0.226315,0.362677,0.700358,1.50827", "0.204492,0.221995,0.258096,0.329358,0.469682,0.767979,1.52033");
}
fall_transition (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0500797,0.0695901");
values("0.0273502,0.0322371,0.0425607,0.0660041,0.119559,0.242009,0.381595,0.521189", "0.0271841,0.0318186,0.0424855,0.0659754,0.119553,0.242009,0.381595,0.521218", "0.0278111,0.0322243,0.0423404,0.0658601,0.119543,0.242009,0.381595,0.521217", "0.0351042,0.0392416,0.0484144,0.0695096,0.120467,0.242011,0.381595,0.52122", "0.0537337,0.0583315,0.0689292,0.090305,0.135743,0.246988,0.382337,0.521221", "0.0725083,0.0784824,0.0907806,0.114985,0.162661,0.265145,0.391924,0.525258", "0.0894247,0.0964129,0.110636,0.137939,0.189189,0.291749,0.409889,0.537077", "0.124163,0.133197,0.151384,0.185433,0.245998,0.356499,0.471098,0.585245", "0.155159,0.165963,0.187619,0.227741,0.297392,0.418319,0.537123,0.65069");
}
}
timing () {
related_pin : "B2";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.077261,0.0877791,0.110944,0.162152,0.276902,0.536649,1.12707", "0.081215,0.0917918,0.115243,0.16704,0.282421,0.54261,1.13328", "0.0933327,0.103693,0.126959,0.178952,0.295021,0.555957,1.14712", "0.121812,0.131981,0.154811,0.206304,0.322419,0.584072,1.17604", "0.174922,0.187691,0.214304,0.26765,0.383211,0.644881,1.23762", "0.262692,0.281752,0.319565,0.39053,0.522018,0.784741,1.37779", "0.400761,0.431806,0.492488,0.601615,0.785785,1.10074,1.70192");
}
cell_fall (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.00966352,0.0134283,0.0219988,0.0305692,0.0500797,0.0695901");
values("0.0310289,0.03511,0.0439371,0.0629459,0.0838699,0.104492,0.150978,0.197193,0.302036,0.406676", "0.0352388,0.0393174,0.0481511,0.0671849,0.088127,0.10876,0.155259,0.201481,0.306331,0.410975", "0.0458952,0.0497705,0.0584506,0.0774634,0.0984376,0.119094,0.165624,0.21186,0.316727,0.421377", "0.0567483,0.0614473,0.0708681,0.0896329,0.110571,0.131232,0.177779,0.224026,0.328904,0.43356", "0.0648543,0.0703687,0.0814214,0.102101,0.12286,0.143487,0.190024,0.236269,0.341148,0.445804", "0.0781847,0.0852455,0.0994309,0.12592,0.15067,0.172109,0.218468,0.264666,0.369501,0.474139", "0.0872621,0.0956022,0.11239,0.143765,0.173007,0.198248,0.24718,0.293255,0.397984,0.502573", "0.0997397,0.110493,0.132201,0.172867,0.210742,0.243324,0.30586,0.358622,0.464051,0.568431", "0.105571,0.118311,0.144075,0.192437,0.237503,0.276244,0.350414,0.412726,0.530481,0.63469", "0.105994,0.12244,0.155801,0.218649,0.27733,0.327775,0.4242,0.504902,0.656415,0.782069", "0.0963568,0.115819,0.155353,0.230037,0.299924,0.360053,0.474979,0.571071,0.750971,0.899564");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0548809,0.0682603,0.0986584,0.167629,0.324231,0.680357,1.49084", "0.0549244,0.0682824,0.0986631,0.16763,0.324233,0.680351,1.49084", "0.0549963,0.0683245,0.0986742,0.16763,0.32423,0.680357,1.49084", "0.0565745,0.0692105,0.0989482,0.167646,0.324231,0.680346,1.49085", "0.0727999,0.0850637,0.110921,0.173497,0.324459,0.680351,1.49085", "0.111116,0.125041,0.154489,0.215721,0.34925,0.683996,1.49086", "0.193,0.210951,0.247824,0.319746,0.459826,0.755325,1.50397");
}
fall_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.00966352,0.0134283,0.0219988,0.0305692,0.0500797,0.0695901");
values("0.027553,0.0321023,0.0426598,0.0660448,0.0927644,0.119566,0.18074,0.242009,0.381557,0.521189", "0.0271583,0.0318292,0.042274,0.0659917,0.0927439,0.119557,0.180738,0.241952,0.381557,0.521192", "0.0283966,0.0325523,0.0423136,0.0657407,0.0926765,0.119536,0.180736,0.242009,0.381595,0.521217", "0.0345032,0.0381314,0.0465318,0.0673882,0.0929286,0.119441,0.180729,0.242008,0.381595,0.521217", "0.0399904,0.0444159,0.053324,0.0723029,0.0958242,0.120762,0.180698,0.242006,0.381595,0.521217", "0.0521136,0.0574308,0.0681138,0.0885866,0.109011,0.130849,0.185023,0.242978,0.381595,0.521217", "0.0627835,0.0689583,0.0812291,0.104284,0.126499,0.146557,0.195818,0.249734,0.382104,0.52122", "0.0843107,0.0922777,0.107889,0.136449,0.163137,0.186587,0.233501,0.27991,0.397863,0.526476", "0.103059,0.112613,0.131219,0.164783,0.195592,0.222265,0.274764,0.320895,0.427519,0.546259", "0.14031,0.152997,0.177571,0.22129,0.260613,0.294022,0.358204,0.413199,0.521487,0.623635", "0.172675,0.188036,0.21772,0.270234,0.317062,0.356489,0.431267,0.494331,0.616179,0.722159");
}
}
}
}
