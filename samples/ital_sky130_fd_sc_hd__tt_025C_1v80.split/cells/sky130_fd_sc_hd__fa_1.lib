cell ("sky130_fd_sc_hd__fa_1") {
area : 20.0192;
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
capacitance : 0.00741231;
rise_capacitance : 0.00743716;
fall_capacitance : 0.00738747;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00639912;
rise_capacitance : 0.00639682;
fall_capacitance : 0.00640141;
}
pin ("CIN") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00483179;
rise_capacitance : 0.00481887;
fall_capacitance : 0.00484472;
}
pin ("COUT") {
direction : output;
function : "(A&B) | (A&CIN) | (B&CIN)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.156565;
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.137963,0.147122,0.167372,0.212378,0.320376,0.596042,1.30745", "0.142666,0.151778,0.17195,0.216824,0.324682,0.600341,1.31171", "0.152242,0.161354,0.181526,0.226389,0.334145,0.609844,1.32096", "0.172492,0.181597,0.201741,0.246524,0.35421,0.62999,1.34118", "0.213871,0.223361,0.244149,0.289318,0.39698,0.672858,1.38422", "0.277421,0.287912,0.310173,0.357158,0.466386,0.743281,1.4548", "0.321463,0.333331,0.357625,0.40656,0.516361,0.794025,1.50634", "0.349255,0.362227,0.388236,0.439346,0.550096,0.827492,1.54094");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.405623,0.41854,0.444346,0.491166,0.573482,0.726942,1.0523", "0.407347,0.420268,0.446089,0.492928,0.575258,0.728723,1.05408", "0.413994,0.426902,0.452702,0.499534,0.581869,0.73534,1.0607", "0.433434,0.446332,0.472111,0.518908,0.601211,0.754677,1.08004", "0.48704,0.499936,0.525712,0.572487,0.654742,0.808203,1.13358", "0.619893,0.632762,0.658494,0.705201,0.787414,0.94092,1.26635", "0.881303,0.896103,0.925463,0.97771,1.06672,1.22703,1.55585");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.033409,0.0416522,0.0622175,0.116062,0.262275,0.650412,1.66115", "0.0330956,0.0413427,0.0618995,0.115662,0.262259,0.650376,1.66107", "0.0330956,0.0413425,0.0618995,0.115663,0.261853,0.650255,1.66077", "0.0330891,0.0413404,0.0619069,0.115682,0.261861,0.650249,1.66076", "0.0351519,0.0434731,0.0637882,0.116717,0.262065,0.650244,1.66066", "0.0406781,0.0488184,0.068789,0.120969,0.265407,0.651509,1.66068", "0.047754,0.0558464,0.0751031,0.125242,0.266849,0.653365,1.6616", "0.0534217,0.0616529,0.0805468,0.130106,0.268688,0.654175,1.66291");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0587787,0.066085,0.0811435,0.11089,0.173552,0.316074,0.694557", "0.0587762,0.0660817,0.081139,0.110886,0.173546,0.316066,0.69453", "0.0587742,0.0660814,0.0811386,0.110885,0.173548,0.316061,0.694532", "0.058773,0.0660792,0.0811376,0.110887,0.173556,0.316064,0.694532", "0.0587638,0.0660712,0.0811315,0.110898,0.173586,0.316082,0.694532", "0.0589441,0.0662646,0.081351,0.111124,0.173756,0.316132,0.694534", "0.0718918,0.0797847,0.0957047,0.126,0.188092,0.327445,0.699071");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.12792,0.137081,0.157331,0.202326,0.310284,0.585981,1.29743", "0.132608,0.141766,0.162015,0.207009,0.314972,0.590654,1.30207", "0.143184,0.152343,0.172589,0.217569,0.325527,0.601227,1.31263", "0.167653,0.176798,0.197003,0.241876,0.349739,0.625513,1.33699", "0.219819,0.229218,0.249773,0.294746,0.402483,0.678339,1.39003", "0.291467,0.302168,0.324454,0.371061,0.479743,0.75606,1.46787", "0.337293,0.349768,0.374615,0.423357,0.532447,0.809183,1.52141", "0.364317,0.37835,0.405918,0.457291,0.56721,0.843596,1.55654");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.372307,0.385228,0.411043,0.457876,0.540268,0.693702,1.0191", "0.374912,0.387829,0.413644,0.460481,0.542874,0.696292,1.02165", "0.382177,0.39508,0.420875,0.4677,0.550096,0.703512,1.02886", "0.404558,0.417452,0.443229,0.490023,0.572393,0.725806,1.05115", "0.467634,0.480526,0.506298,0.553064,0.635385,0.788792,1.11415", "0.625983,0.638848,0.66457,0.711251,0.793512,0.946955,1.27238", "0.945975,0.961588,0.992387,1.04623,1.13556,1.29435,1.62142");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0334095,0.0416542,0.0622205,0.116071,0.26231,0.65043,1.66116", "0.033406,0.041649,0.0622143,0.11606,0.262289,0.650391,1.66097", "0.0334018,0.0416452,0.0622096,0.116058,0.262283,0.650378,1.66096", "0.0333651,0.0416137,0.0621957,0.116062,0.262281,0.65037,1.66098", "0.0353696,0.0434831,0.0636327,0.116723,0.262375,0.650343,1.66096", "0.0432817,0.0508334,0.0697588,0.120928,0.264827,0.651155,1.66095", "0.052103,0.0597701,0.0777056,0.12586,0.266377,0.65251,1.66166", "0.0596294,0.0678999,0.0858288,0.131596,0.26833,0.653205,1.66254");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0587771,0.0660874,0.0811542,0.110973,0.173677,0.316071,0.694624", "0.0587624,0.0660711,0.0811359,0.110949,0.173644,0.316012,0.694518", "0.058758,0.0660676,0.0811311,0.110944,0.173635,0.316,0.694506", "0.0587546,0.0660632,0.0811281,0.110945,0.173638,0.315998,0.694495", "0.0587442,0.0660543,0.0811242,0.110959,0.173671,0.316008,0.694487", "0.058801,0.0661364,0.0812561,0.111143,0.173836,0.316059,0.694503", "0.0780526,0.0860328,0.101733,0.130404,0.189032,0.325101,0.697197");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.122187,0.131298,0.15165,0.197648,0.305728,0.581121,1.29234", "0.12682,0.13593,0.156253,0.202251,0.310346,0.585744,1.29695", "0.137423,0.146534,0.166811,0.212778,0.320866,0.5963,1.30752", "0.162034,0.171127,0.191268,0.237097,0.345118,0.620684,1.332", "0.21283,0.222247,0.242871,0.288314,0.396346,0.672037,1.38354", "0.280756,0.29154,0.313928,0.360698,0.470221,0.746585,1.45813", "0.3232,0.335832,0.360922,0.409869,0.520463,0.797296,1.5093", "0.347298,0.361529,0.389444,0.441142,0.553335,0.829899,1.54262");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.341211,0.353899,0.379287,0.425528,0.50805,0.661819,0.987422", "0.344001,0.356685,0.382074,0.428323,0.510856,0.664632,0.990236", "0.352036,0.364706,0.390078,0.436317,0.51885,0.672631,0.998235", "0.376086,0.388749,0.414105,0.460315,0.542825,0.696602,1.02221", "0.441115,0.453775,0.47912,0.525294,0.607754,0.761526,1.08715", "0.60084,0.613458,0.638733,0.684816,0.76723,0.921018,1.24669", "0.91117,0.926803,0.957701,1.01191,1.10262,1.26264,1.59043");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0330892,0.0413371,0.0642326,0.117388,0.262151,0.650153,1.66077", "0.0330897,0.0413376,0.0642333,0.117388,0.26215,0.650151,1.66077", "0.0330885,0.0413365,0.0642356,0.117397,0.262153,0.65015,1.66069", "0.0330703,0.0413275,0.0642954,0.117462,0.262178,0.650135,1.66067", "0.0354552,0.0436171,0.0637841,0.118794,0.262495,0.650111,1.66061", "0.0437421,0.0512705,0.0701023,0.124539,0.265936,0.651152,1.66055", "0.0528719,0.0605675,0.0784265,0.131488,0.268497,0.652709,1.66123", "0.0606151,0.068965,0.0868918,0.132316,0.271649,0.653541,1.66207");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0571736,0.0644551,0.0794804,0.10976,0.173749,0.316499,0.694666", "0.0571718,0.0644534,0.0794795,0.10976,0.173747,0.316499,0.694676", "0.0571693,0.0644508,0.0794773,0.109759,0.173746,0.3165,0.694657", "0.0571655,0.064448,0.0794754,0.109763,0.173751,0.316498,0.694667", "0.0571437,0.0644279,0.0794644,0.109781,0.173786,0.316505,0.69467", "0.0573056,0.064614,0.0797016,0.110057,0.173972,0.316522,0.694648", "0.0782171,0.0863174,0.102294,0.131857,0.191508,0.327215,0.697984");
}
}
}
pin ("SUM") {
direction : output;
function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.15565;
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.139661,0.14908,0.169858,0.21549,0.323093,0.595884,1.30251", "0.143816,0.153235,0.174014,0.219647,0.327259,0.600048,1.30667", "0.151802,0.161221,0.182,0.227627,0.335237,0.608052,1.31461", "0.167748,0.177159,0.197915,0.243483,0.351055,0.623916,1.33054", "0.199385,0.209059,0.23023,0.276163,0.383776,0.656729,1.36353", "0.249619,0.260014,0.282308,0.329491,0.437992,0.711505,1.41849", "0.284558,0.295928,0.319691,0.368375,0.477468,0.751137,1.45851", "0.304417,0.316899,0.342362,0.392752,0.502636,0.776112,1.48392");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.454826,0.467663,0.493154,0.539085,0.620028,0.771501,1.0969", "0.456558,0.469402,0.494912,0.540869,0.621832,0.773316,1.09872", "0.464303,0.477129,0.502616,0.548564,0.629531,0.781024,1.10644", "0.485757,0.498571,0.524034,0.569946,0.650884,0.802366,1.12778", "0.536554,0.549368,0.574831,0.62073,0.701637,0.853111,1.17852", "0.649136,0.661906,0.687306,0.733139,0.814013,0.965533,1.29102", "0.86885,0.882804,0.910426,0.959617,1.04478,1.20079,1.52904");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.036012,0.0444295,0.0651989,0.118624,0.262758,0.647544,1.65328", "0.0360115,0.0444288,0.0651995,0.118623,0.262752,0.647529,1.65328", "0.0360104,0.0444275,0.0651975,0.118623,0.262753,0.647544,1.65322", "0.0359988,0.0444231,0.0652058,0.118643,0.262762,0.64752,1.65321", "0.0375481,0.0459604,0.0666272,0.119541,0.262998,0.64757,1.65333", "0.0417335,0.0501182,0.0705165,0.122701,0.265079,0.64829,1.65333", "0.0474592,0.0556991,0.0755179,0.126278,0.266426,0.649174,1.65393", "0.0534554,0.0617522,0.0810916,0.130291,0.268101,0.649592,1.65432");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0669973,0.0736475,0.0873672,0.115418,0.175907,0.318912,0.698472", "0.0669974,0.0736476,0.0873676,0.115419,0.175906,0.31892,0.698473", "0.0669972,0.0736474,0.0873675,0.115419,0.175911,0.318914,0.698467", "0.0669954,0.0736469,0.0873663,0.115419,0.175914,0.318917,0.698467", "0.0669867,0.0736378,0.0873587,0.115418,0.175928,0.318926,0.698472", "0.0668691,0.0735418,0.087323,0.115472,0.176026,0.318991,0.698496", "0.0765019,0.0833972,0.0974391,0.125664,0.185839,0.327124,0.702497");
}
}
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.566612,0.576225,0.596858,0.641595,0.748251,1.02084,1.72715", "0.568325,0.577937,0.598571,0.643307,0.749963,1.02255,1.72888", "0.574961,0.584574,0.605207,0.649942,0.756599,1.02919,1.73551", "0.594382,0.603995,0.624627,0.669362,0.77602,1.04861,1.75492", "0.647901,0.657514,0.678147,0.722882,0.829541,1.10212,1.80845", "0.780731,0.789771,0.810415,0.855154,0.961804,1.23438,1.94072", "1.05757,1.06748,1.08846,1.1334,1.23996,1.51255,2.21896");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.364863,0.374629,0.394309,0.430844,0.498162,0.633107,0.946464", "0.369611,0.379376,0.399054,0.435587,0.502904,0.637851,0.95121", "0.37912,0.388885,0.408562,0.445087,0.512401,0.647346,0.960704", "0.398319,0.408086,0.427759,0.464269,0.531566,0.666506,0.979864", "0.438067,0.447833,0.467502,0.504001,0.571289,0.706229,1.01959", "0.50564,0.515368,0.534948,0.571311,0.63856,0.773496,1.08686", "0.591114,0.600884,0.620538,0.656964,0.724109,0.858728,1.17118");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0398794,0.0470929,0.0659929,0.117622,0.261225,0.645747,1.65108", "0.0398792,0.0470932,0.0659943,0.117623,0.261227,0.645751,1.65107", "0.0398781,0.0470924,0.0659931,0.117623,0.261227,0.645751,1.65108", "0.0398788,0.0470937,0.0659937,0.117623,0.261226,0.645752,1.65109", "0.039887,0.0471006,0.0659993,0.117627,0.26123,0.645752,1.65108", "0.0352385,0.0471656,0.0660463,0.117653,0.261237,0.64576,1.65108", "0.0420155,0.0490116,0.0674088,0.118328,0.261366,0.645842,1.65109");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0459113,0.051428,0.0632834,0.0886522,0.145904,0.288977,0.679152", "0.0459111,0.0514275,0.0632837,0.0886523,0.145904,0.28898,0.679161", "0.0459112,0.0514275,0.0632834,0.0886524,0.145904,0.288978,0.679156", "0.0459122,0.0514292,0.0632847,0.0886542,0.145906,0.288978,0.679151", "0.045919,0.0514355,0.0632918,0.0886629,0.145911,0.288982,0.679154", "0.0457459,0.0512263,0.0630315,0.0884631,0.145863,0.288975,0.679168", "0.0460929,0.0515859,0.0633874,0.0886513,0.145677,0.288247,0.677732");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.133924,0.143353,0.164155,0.209828,0.317515,0.5905,1.29739", "0.138082,0.147511,0.168311,0.213986,0.321679,0.594677,1.30154", "0.146976,0.156406,0.177206,0.22287,0.330558,0.603566,1.31049", "0.167195,0.17661,0.197375,0.24296,0.350594,0.623675,1.33067", "0.209032,0.218694,0.239851,0.285702,0.393323,0.666489,1.37368", "0.271663,0.282119,0.304377,0.351344,0.459735,0.733534,1.44092", "0.312923,0.324586,0.348526,0.396961,0.505633,0.779451,1.48742", "0.336825,0.34976,0.375677,0.425897,0.535152,0.808505,1.51699");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.436758,0.44964,0.475227,0.521319,0.602509,0.754377,1.08039", "0.438762,0.451651,0.477252,0.523363,0.604567,0.75645,1.08247", "0.447183,0.460064,0.485654,0.531764,0.612978,0.764873,1.0909", "0.469893,0.482768,0.508349,0.554445,0.635651,0.787557,1.1136", "0.525806,0.538689,0.564286,0.610396,0.69161,0.843552,1.16964", "0.657622,0.670521,0.696144,0.74231,0.823631,0.975771,1.30209", "0.924659,0.939019,0.967378,1.01757,1.10377,1.26098,1.59041");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360578,0.0444832,0.0652744,0.118745,0.262962,0.647853,1.65366", "0.0360554,0.0444803,0.0652697,0.118741,0.26296,0.647868,1.65365", "0.0360516,0.0444774,0.0652673,0.118741,0.262961,0.647881,1.65378", "0.0360223,0.0444569,0.0652637,0.118756,0.262974,0.647885,1.65374", "0.0377056,0.0461141,0.0667115,0.119617,0.263191,0.647931,1.65381", "0.0431017,0.0511547,0.071027,0.12278,0.265352,0.648827,1.65382", "0.0503044,0.0581067,0.076953,0.126549,0.266407,0.649796,1.65467", "0.0570818,0.0650836,0.0834125,0.130917,0.267928,0.650048,1.65534");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0674059,0.0740788,0.087833,0.115937,0.176527,0.319709,0.699535", "0.0674118,0.0740848,0.0878387,0.11594,0.176535,0.319719,0.69954", "0.0674233,0.0740952,0.0878513,0.115953,0.176549,0.31973,0.699562", "0.0674479,0.0741212,0.087878,0.115985,0.176582,0.319762,0.699578", "0.0675131,0.0741894,0.0879499,0.116069,0.176682,0.319853,0.699663", "0.0678162,0.0745146,0.0883224,0.116495,0.177115,0.320213,0.699903", "0.0800565,0.087002,0.10103,0.128955,0.188629,0.329533,0.704605");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.530928,0.540537,0.561178,0.605931,0.712602,0.985189,1.6915", "0.533496,0.543105,0.563744,0.608497,0.715168,0.987756,1.69408", "0.54073,0.550338,0.570979,0.615731,0.722402,0.99499,1.7013", "0.563053,0.572663,0.593303,0.638056,0.744727,1.01731,1.72364", "0.625966,0.635578,0.65622,0.700974,0.807645,1.08023,1.78654", "0.783707,0.793326,0.813976,0.858736,0.965403,1.23798,1.94431", "1.12512,1.13507,1.1561,1.20107,1.30765,1.58027,2.28667");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.382456,0.39254,0.412766,0.450035,0.518227,0.65411,0.968213", "0.388316,0.398403,0.418638,0.455926,0.52415,0.660081,0.974253", "0.398027,0.408114,0.428344,0.465632,0.533873,0.669837,0.984069", "0.414408,0.424485,0.444693,0.48195,0.55018,0.686148,1.0004", "0.449072,0.459147,0.47935,0.516599,0.584832,0.720807,1.03505", "0.511164,0.521081,0.540989,0.577825,0.645692,0.781411,1.09555", "0.584385,0.594232,0.61403,0.650691,0.721264,0.862204,1.17828");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0396059,0.0469357,0.0659448,0.117632,0.261247,0.645763,1.6511", "0.0396022,0.0469332,0.0659418,0.11763,0.261244,0.645764,1.65107", "0.0396025,0.0469327,0.065943,0.11763,0.261245,0.645763,1.65118", "0.039604,0.0469351,0.0659441,0.117632,0.261246,0.645765,1.65108", "0.0396125,0.0469439,0.0659518,0.117637,0.26125,0.645765,1.65118", "0.0396596,0.0469887,0.0659877,0.117657,0.261257,0.645766,1.65108", "0.0420207,0.0491106,0.0675488,0.118427,0.26149,0.645883,1.65119");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0482738,0.0537617,0.0655436,0.0907674,0.147827,0.290608,0.680265", "0.0483134,0.0538035,0.0655893,0.0908196,0.147888,0.290696,0.680398", "0.0483385,0.0538299,0.0656181,0.0908528,0.147933,0.290763,0.680508", "0.0483451,0.0538365,0.0656254,0.0908632,0.147942,0.290775,0.680532", "0.0483585,0.0538494,0.0656367,0.0908709,0.147943,0.290774,0.680537", "0.0472856,0.0527543,0.0645375,0.0898965,0.147246,0.290364,0.680373", "0.0467486,0.0522552,0.0640897,0.089425,0.15583,0.297568,0.681748");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.131847,0.14127,0.162055,0.2077,0.315341,0.588233,1.29495", "0.136172,0.145592,0.166372,0.21201,0.319648,0.592501,1.29914", "0.145913,0.155332,0.17611,0.221736,0.329369,0.602229,1.30883", "0.168567,0.17798,0.198729,0.244261,0.351798,0.624732,1.3314", "0.216116,0.225703,0.2468,0.292509,0.39999,0.673023,1.37999", "0.280164,0.290445,0.312323,0.358871,0.467303,0.741258,1.44839", "0.31971,0.331429,0.355092,0.402794,0.511026,0.785235,1.49317", "0.341353,0.354454,0.380356,0.429787,0.538237,0.811701,1.52058");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.431073,0.443951,0.469513,0.515527,0.596557,0.748146,1.07374", "0.430321,0.443189,0.468743,0.51476,0.595781,0.747324,1.07281", "0.432581,0.445411,0.47091,0.516886,0.597891,0.749421,1.07486", "0.449376,0.46219,0.487652,0.533567,0.614513,0.76602,1.09145", "0.506723,0.519534,0.544992,0.590885,0.671784,0.823261,1.1487", "0.655839,0.668628,0.694035,0.739848,0.820676,0.972182,1.2977", "0.971103,0.985846,1.01476,1.06482,1.14929,1.30434,1.63142");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360294,0.0444491,0.0652248,0.118665,0.26283,0.647681,1.65342", "0.0360195,0.0444369,0.0652086,0.118637,0.262778,0.647597,1.65331", "0.0360153,0.0444332,0.0652028,0.11863,0.262758,0.647555,1.65325", "0.0359926,0.0444145,0.0652003,0.118647,0.262765,0.647532,1.65322", "0.0375677,0.0460472,0.0666589,0.119507,0.262973,0.647564,1.65332", "0.0439341,0.0515546,0.0709579,0.122727,0.265874,0.648923,1.65331", "0.0524707,0.0597607,0.0775802,0.126342,0.266607,0.650547,1.65447", "0.0599868,0.067651,0.0848907,0.130895,0.267853,0.650912,1.65564");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0670708,0.0737258,0.0874535,0.115516,0.176038,0.319106,0.698809", "0.0670162,0.0736689,0.0873906,0.115445,0.175945,0.31897,0.698584", "0.0670002,0.0736505,0.0873717,0.115424,0.175917,0.318919,0.698498", "0.0669945,0.0736452,0.0873649,0.115419,0.175915,0.318913,0.698467", "0.0669846,0.0736353,0.0873573,0.115423,0.175939,0.318926,0.698474", "0.0668555,0.0735277,0.0873092,0.115476,0.176049,0.318992,0.698485", "0.0840474,0.0908167,0.104018,0.129447,0.186424,0.326164,0.701313");
}
}
timing () {
related_pin : "CIN";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.502581,0.511316,0.530609,0.574002,0.680247,0.952909,1.65933", "0.505346,0.514081,0.533375,0.576767,0.68301,0.955673,1.66209", "0.51335,0.522084,0.541377,0.584771,0.691014,0.963676,1.67009", "0.537357,0.546093,0.565387,0.60878,0.715022,0.987683,1.6941", "0.602114,0.610852,0.630147,0.673541,0.779783,1.05244,1.75887", "0.760255,0.769007,0.788318,0.831716,0.937946,1.2106,1.91707", "1.09282,1.10185,1.12147,1.16501,1.27115,1.54393,2.25048");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.378527,0.388621,0.408868,0.446166,0.514401,0.650363,0.964606", "0.38336,0.393452,0.413696,0.450995,0.519233,0.655198,0.969441", "0.39358,0.403668,0.423899,0.461184,0.529421,0.665387,0.979632", "0.41434,0.424417,0.444623,0.481876,0.550099,0.686065,1.00031", "0.458263,0.468338,0.488538,0.52578,0.594005,0.729978,1.04423", "0.525033,0.535006,0.555201,0.592736,0.661354,0.797633,1.112", "0.594769,0.604483,0.624206,0.661029,0.729209,0.866112,1.18355");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0352601,0.0427432,0.0622511,0.115282,0.260737,0.645952,1.65129", "0.0352618,0.0427446,0.0622516,0.115283,0.260738,0.645958,1.65128", "0.0352641,0.0427462,0.0622539,0.115283,0.260742,0.64596,1.65128", "0.035267,0.0427497,0.0622558,0.115284,0.260742,0.645955,1.65128", "0.0352863,0.0427654,0.0622676,0.115291,0.26074,0.645952,1.65128", "0.0354136,0.042875,0.0623451,0.11533,0.260754,0.645958,1.65129", "0.0376433,0.0448097,0.0637042,0.115967,0.260994,0.646185,1.65148");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0483423,0.0538339,0.0656225,0.090859,0.147941,0.290776,0.680541", "0.0483423,0.0538337,0.0656221,0.0908588,0.147941,0.290775,0.680531", "0.0483422,0.0538341,0.0656223,0.0908593,0.147941,0.290775,0.680534", "0.0483458,0.0538376,0.0656265,0.090864,0.147944,0.290777,0.680534", "0.0483588,0.0538495,0.0656387,0.0908747,0.147947,0.290778,0.680527", "0.0474704,0.0532749,0.0656436,0.0914636,0.14867,0.291266,0.680713", "0.0456618,0.0514139,0.0637534,0.0898579,0.148149,0.293119,0.686411");
}
}
}
}
