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
capacitance : 0.00741244;
rise_capacitance : 0.00743658;
fall_capacitance : 0.00738831;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00639887;
rise_capacitance : 0.00639666;
fall_capacitance : 0.00640108;
}
pin ("CIN") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00483115;
rise_capacitance : 0.00481863;
fall_capacitance : 0.00484367;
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
values("0.137988,0.147154,0.167423,0.212434,0.3204,0.596076,1.30778", "0.14269,0.151814,0.172004,0.21688,0.324709,0.600391,1.31196", "0.152281,0.161406,0.1816,0.226458,0.334183,0.6099,1.32151", "0.17253,0.181648,0.201815,0.246606,0.354251,0.630033,1.34129", "0.213897,0.223396,0.244188,0.289369,0.397005,0.672909,1.38465", "0.277415,0.287924,0.310228,0.357247,0.466435,0.743341,1.45511", "0.321421,0.333309,0.357662,0.40667,0.51643,0.794103,1.50693", "0.349155,0.362141,0.38821,0.439447,0.550157,0.827539,1.54124");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.405653,0.418538,0.444353,0.491189,0.573483,0.726955,1.05244", "0.407352,0.42028,0.446123,0.492954,0.575265,0.728746,1.0542", "0.414011,0.426916,0.452741,0.499563,0.581881,0.735365,1.06083", "0.433446,0.44635,0.472149,0.518935,0.601224,0.754702,1.08018", "0.48708,0.499983,0.525788,0.572542,0.654777,0.808253,1.13372", "0.619978,0.632869,0.658564,0.705295,0.787508,0.941015,1.26656", "0.881173,0.895979,0.925349,0.977607,1.06662,1.22694,1.55585");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0331807,0.0417616,0.0623403,0.116102,0.262289,0.651212,1.66401", "0.0331621,0.0414532,0.0620122,0.11577,0.262293,0.651191,1.66384", "0.0331606,0.0414594,0.0620642,0.115771,0.261873,0.650655,1.66372", "0.033173,0.0414347,0.062082,0.11578,0.261865,0.650963,1.66291", "0.0352231,0.0435911,0.0639151,0.116809,0.262129,0.651052,1.66322", "0.0407936,0.0489606,0.0690322,0.12112,0.265422,0.652351,1.6622", "0.0535581,0.0618692,0.0808414,0.130419,0.26876,0.654485,1.66575");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0588755,0.0661996,0.0812908,0.111028,0.173671,0.316373,0.695182", "0.0588847,0.0661791,0.0812701,0.111046,0.17365,0.316451,0.695433", "0.0588781,0.0661808,0.0812391,0.11104,0.173667,0.316453,0.695481", "0.058884,0.0661697,0.0812673,0.110999,0.173674,0.316458,0.695306", "0.0588675,0.0661625,0.0812337,0.111019,0.173705,0.316468,0.695479", "0.0590258,0.0664172,0.0815001,0.111225,0.173873,0.31652,0.695465", "0.0719842,0.079972,0.0958289,0.126168,0.188231,0.327843,0.699918");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.12794,0.137112,0.157383,0.202374,0.310306,0.586038,1.29782", "0.132626,0.141798,0.162068,0.207061,0.314994,0.590705,1.30243", "0.143202,0.152373,0.172642,0.21763,0.325548,0.601283,1.31303", "0.16767,0.176828,0.19705,0.241937,0.349757,0.625567,1.33737", "0.219837,0.229247,0.249803,0.294795,0.4025,0.67839,1.39041", "0.29145,0.302176,0.324498,0.371147,0.479788,0.756133,1.46825", "0.337261,0.349753,0.374632,0.423434,0.532495,0.809226,1.52176", "0.364276,0.378305,0.405919,0.457362,0.567267,0.843655,1.55674");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.372309,0.385222,0.411058,0.45789,0.540266,0.693707,1.01921", "0.374927,0.387834,0.413687,0.460499,0.542874,0.696305,1.02175", "0.38217,0.395082,0.420904,0.467702,0.550077,0.703505,1.02895", "0.404539,0.417427,0.443218,0.490012,0.572361,0.725787,1.05125", "0.467599,0.480492,0.506279,0.553038,0.635343,0.788763,1.11423", "0.625964,0.638796,0.664534,0.711221,0.79347,0.946923,1.27248", "0.945889,0.96149,0.992339,1.04615,1.13548,1.29428,1.62147");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0334971,0.0417668,0.0623655,0.116111,0.262339,0.651204,1.66351", "0.0334864,0.0417544,0.0623817,0.116108,0.262318,0.651239,1.66315", "0.033475,0.0417575,0.06239,0.116106,0.262324,0.651058,1.66434", "0.0334367,0.0417125,0.0623335,0.116102,0.262299,0.651105,1.66265", "0.0354556,0.0435762,0.0637458,0.116761,0.262398,0.65113,1.66258", "0.043404,0.0510171,0.0699441,0.121025,0.264923,0.652052,1.66357", "0.0597757,0.0680727,0.0860925,0.13183,0.268466,0.653646,1.66543");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0588477,0.0662256,0.0812978,0.111117,0.173777,0.316416,0.695583", "0.0588648,0.0661662,0.0812653,0.1111,0.173753,0.316329,0.695487", "0.0588259,0.0661913,0.0812575,0.11103,0.173744,0.316315,0.695448", "0.0588581,0.066214,0.08127,0.111103,0.173751,0.316305,0.695311", "0.0588349,0.0661625,0.0812377,0.111125,0.173772,0.316389,0.695362", "0.0589097,0.066269,0.0813739,0.111228,0.173942,0.316374,0.695252", "0.0781483,0.0861694,0.101877,0.13058,0.189152,0.325528,0.698181");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.122205,0.131329,0.151705,0.197704,0.305754,0.581155,1.29262", "0.126835,0.13596,0.156304,0.202303,0.310366,0.585774,1.29739", "0.13744,0.146564,0.166857,0.21282,0.320881,0.596329,1.30774", "0.162054,0.171158,0.191305,0.237132,0.345124,0.620709,1.33241", "0.212847,0.222281,0.242913,0.288355,0.396362,0.67205,1.38366", "0.280743,0.291546,0.313987,0.360768,0.470251,0.746621,1.45862", "0.323164,0.335808,0.360963,0.409928,0.520497,0.797351,1.50944", "0.347243,0.361475,0.389428,0.441187,0.553336,0.829907,1.54269");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.341236,0.353904,0.379297,0.425539,0.508041,0.661817,0.98752", "0.344028,0.356679,0.382081,0.428336,0.510847,0.664633,0.990351", "0.352059,0.3647,0.390086,0.436315,0.518836,0.672622,0.998346", "0.376066,0.388719,0.41408,0.460288,0.542784,0.696569,1.02229", "0.441115,0.453748,0.479116,0.52528,0.607718,0.761503,1.08724", "0.60081,0.613416,0.638704,0.684768,0.767159,0.920965,1.24676", "0.911084,0.926723,0.957627,1.01181,1.10252,1.26256,1.59048");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0331736,0.0414597,0.0643607,0.117563,0.26217,0.650756,1.66342", "0.033174,0.041427,0.0643694,0.117568,0.262167,0.650683,1.6641", "0.0331732,0.0414459,0.0643825,0.117582,0.262162,0.650404,1.66307", "0.0331562,0.0414505,0.0644284,0.117588,0.262185,0.650552,1.66345", "0.0355666,0.0437244,0.0639425,0.118916,0.262515,0.650321,1.66313", "0.0438873,0.0514729,0.0703292,0.124734,0.265995,0.651745,1.66364", "0.0607601,0.06912,0.0871907,0.132497,0.271817,0.654109,1.66441");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0572639,0.0645978,0.0796169,0.109874,0.173872,0.316931,0.695649", "0.057262,0.0645412,0.079605,0.109828,0.173871,0.316913,0.695579", "0.0572644,0.0645615,0.0795762,0.10984,0.173866,0.316921,0.695614", "0.0572666,0.0645358,0.0796155,0.109893,0.17388,0.316918,0.695614", "0.0572438,0.0645149,0.0795628,0.109858,0.173899,0.31692,0.695362", "0.0573797,0.0647138,0.0798331,0.110147,0.174073,0.31694,0.695631", "0.0783402,0.0864405,0.102424,0.131973,0.191647,0.327644,0.698768");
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
values("0.139688,0.149118,0.169921,0.21557,0.323203,0.596013,1.30303", "0.143841,0.153271,0.174076,0.219719,0.327388,0.600181,1.30751", "0.151831,0.16126,0.182064,0.227719,0.335335,0.608321,1.31532", "0.167795,0.177217,0.198,0.243593,0.351207,0.624334,1.33214", "0.199423,0.209108,0.230308,0.276243,0.383904,0.657107,1.36455", "0.249624,0.260028,0.282358,0.329594,0.438091,0.711783,1.41918", "0.284529,0.295919,0.319734,0.3685,0.477609,0.751431,1.45987", "0.304359,0.316871,0.342378,0.392883,0.502799,0.776702,1.48422");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.454854,0.467669,0.493152,0.539104,0.620108,0.771731,1.09714", "0.456584,0.469413,0.494913,0.540891,0.621918,0.773556,1.09893", "0.464334,0.477123,0.502613,0.548608,0.629611,0.781257,1.10665", "0.485769,0.498569,0.524021,0.56996,0.65095,0.802593,1.128", "0.536558,0.549374,0.574816,0.620731,0.701733,0.853344,1.17874", "0.649269,0.662031,0.687434,0.733306,0.814246,0.965949,1.29144", "0.869033,0.882972,0.910651,0.959798,1.04509,1.20124,1.52943");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360697,0.0445027,0.0653136,0.118744,0.262922,0.647859,1.65419", "0.0360693,0.0445048,0.0653124,0.118735,0.262936,0.647853,1.65458", "0.0360813,0.0445098,0.0653127,0.118737,0.262952,0.648001,1.65412", "0.0360698,0.044514,0.065317,0.118758,0.262902,0.647973,1.6545", "0.0376256,0.0460546,0.0667224,0.119649,0.263123,0.647968,1.65457", "0.0418357,0.0502228,0.0706445,0.122882,0.26525,0.648556,1.65474", "0.0535868,0.0619165,0.0813116,0.130565,0.268321,0.650046,1.65515");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0671159,0.0738007,0.087584,0.115702,0.176292,0.319441,0.698856", "0.0671153,0.0737997,0.0875908,0.115713,0.17626,0.31939,0.698835", "0.0671208,0.073796,0.0875842,0.115648,0.176273,0.319448,0.698836", "0.0671126,0.0738009,0.0875898,0.115735,0.176299,0.319444,0.698933", "0.0670913,0.0737885,0.0875814,0.115743,0.17626,0.319399,0.698839", "0.0669748,0.0736665,0.0875375,0.115753,0.176396,0.31945,0.69887", "0.0766332,0.0835471,0.0976275,0.126038,0.186238,0.327659,0.702987");
}
}
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.566651,0.576281,0.596945,0.641727,0.748423,1.02107,1.72807", "0.568366,0.577996,0.598659,0.643446,0.750116,1.02267,1.72976", "0.575004,0.584631,0.605297,0.650084,0.756752,1.02943,1.73639", "0.594427,0.604058,0.624722,0.669505,0.776208,1.04882,1.75588", "0.647974,0.657604,0.67827,0.723056,0.829741,1.10236,1.80945", "0.780824,0.789891,0.810565,0.855357,0.962053,1.2346,1.9415", "1.05748,1.06741,1.08842,1.13341,1.23995,1.51265,2.21926");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.364893,0.374661,0.394333,0.430901,0.498265,0.633284,0.946611", "0.369648,0.379403,0.399075,0.435627,0.502992,0.638025,0.951414", "0.379166,0.38894,0.408599,0.445158,0.512521,0.647536,0.960876", "0.398352,0.408117,0.427821,0.464331,0.531663,0.666687,0.980067", "0.43808,0.447844,0.467514,0.50403,0.571385,0.706393,1.01976", "0.505638,0.515373,0.534944,0.571309,0.638646,0.773652,1.08703", "0.591089,0.600845,0.620518,0.656967,0.724136,0.858854,1.17127");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.039991,0.047221,0.0661281,0.117795,0.261367,0.64622,1.65177", "0.0400073,0.0472132,0.06613,0.117789,0.261431,0.646066,1.65195", "0.0399958,0.0472213,0.0661293,0.117782,0.261432,0.646159,1.65198", "0.0399761,0.0471986,0.0661308,0.117792,0.261406,0.64603,1.652", "0.0400112,0.0472221,0.0661544,0.117788,0.261357,0.646019,1.65182", "0.0353536,0.0472642,0.0661873,0.117815,0.261349,0.646062,1.65208", "0.0421224,0.0491862,0.0675709,0.118503,0.261513,0.646242,1.65232");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0459966,0.0515268,0.0634383,0.0888264,0.14618,0.289302,0.679531", "0.045975,0.0515281,0.0634372,0.0888718,0.14615,0.2893,0.679609", "0.0459942,0.0515097,0.0634375,0.0888315,0.146171,0.289303,0.679623", "0.0459987,0.0515372,0.0634119,0.0888718,0.146171,0.289293,0.679525", "0.0460051,0.0515444,0.0634406,0.0888821,0.146188,0.289303,0.679643", "0.0458325,0.0513233,0.0631548,0.0886572,0.146122,0.289264,0.679561", "0.0461726,0.0516921,0.0635259,0.0888472,0.145915,0.288584,0.678191");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.133949,0.143391,0.164217,0.209918,0.317642,0.590721,1.298", "0.138108,0.147547,0.168373,0.214074,0.321765,0.594898,1.3022", "0.147017,0.156455,0.17728,0.222973,0.330658,0.604223,1.31091", "0.167237,0.176665,0.197455,0.243068,0.350742,0.623951,1.33222", "0.209053,0.218725,0.239898,0.285776,0.393409,0.667149,1.37502", "0.271652,0.282134,0.304426,0.351446,0.459874,0.733713,1.44219", "0.31287,0.324549,0.348555,0.397077,0.505766,0.779965,1.48817", "0.336749,0.349695,0.375665,0.426004,0.535263,0.809122,1.51728");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.43676,0.449646,0.475217,0.521326,0.602584,0.754607,1.08061", "0.438782,0.451664,0.477261,0.523364,0.604639,0.756668,1.08268", "0.44719,0.460046,0.485633,0.531768,0.613062,0.765085,1.0911", "0.469895,0.482761,0.508326,0.55443,0.635707,0.787766,1.1138", "0.525865,0.538743,0.564316,0.610448,0.691724,0.843836,1.1699", "0.657795,0.670666,0.696304,0.742482,0.823902,0.976224,1.30257", "0.92464,0.938973,0.967373,1.01755,1.10382,1.26125,1.59064");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0361341,0.0445665,0.0653747,0.118871,0.263083,0.648159,1.65462", "0.0361314,0.0445522,0.0653641,0.118856,0.263144,0.648161,1.6546", "0.0361335,0.0445612,0.0653823,0.118866,0.263135,0.64845,1.65469", "0.0360809,0.0445252,0.0653789,0.11888,0.263088,0.64835,1.65497", "0.0377952,0.0461914,0.0668068,0.119712,0.263381,0.648495,1.655", "0.0431928,0.0512921,0.0711912,0.122952,0.265493,0.649106,1.6547", "0.0572135,0.0652831,0.0836835,0.131229,0.268188,0.650448,1.65631");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0674825,0.0742311,0.0880663,0.116254,0.176908,0.320242,0.699907", "0.0675315,0.0742316,0.0880448,0.116267,0.176912,0.320264,0.699914", "0.067544,0.0742451,0.0880773,0.11625,0.176866,0.320265,0.699925", "0.0675685,0.0742714,0.0881129,0.116307,0.176958,0.32028,0.699937", "0.0676312,0.0743356,0.0881864,0.11637,0.177117,0.320366,0.700095", "0.0679328,0.0746635,0.0885534,0.116803,0.177471,0.320646,0.700286", "0.0801824,0.0871489,0.101277,0.129373,0.189142,0.330039,0.705147");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.530968,0.54059,0.56126,0.606063,0.712772,0.985317,1.69245", "0.533531,0.543158,0.563825,0.608627,0.715347,0.987886,1.69501", "0.540753,0.550379,0.571057,0.615848,0.722534,0.995104,1.70223", "0.563061,0.572685,0.593365,0.638162,0.744854,1.01741,1.72419", "0.625953,0.635582,0.656261,0.701061,0.80775,1.08042,1.7875", "0.783681,0.793316,0.813999,0.858811,0.965479,1.23813,1.9451", "1.12507,1.13503,1.1561,1.20112,1.30767,1.5804,2.28725");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.382495,0.392594,0.412805,0.45009,0.518346,0.654306,0.968425", "0.388348,0.398435,0.418672,0.455973,0.524259,0.660272,0.97446", "0.39806,0.408168,0.428381,0.465707,0.533994,0.670029,0.984274", "0.414443,0.424534,0.444725,0.482026,0.550312,0.68634,1.0006", "0.449071,0.459159,0.479353,0.516636,0.584896,0.720972,1.03523", "0.511143,0.52106,0.540996,0.577806,0.645747,0.78155,1.09572", "0.584353,0.594197,0.613988,0.650676,0.721261,0.862339,1.17845");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0397001,0.0470677,0.0660792,0.11777,0.261415,0.646078,1.652", "0.0397268,0.0470435,0.0660767,0.117767,0.261381,0.64608,1.65201", "0.0397372,0.0470674,0.0660813,0.117793,0.26137,0.646078,1.65201", "0.0397354,0.0470802,0.0660854,0.117796,0.261444,0.646079,1.65235", "0.039748,0.0470893,0.0660891,0.117805,0.26145,0.646226,1.6518", "0.039788,0.0471406,0.0661259,0.117823,0.261384,0.646005,1.65206", "0.0421305,0.0492857,0.0677103,0.11858,0.261687,0.646355,1.65235");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.048365,0.0538446,0.0657056,0.090996,0.148097,0.290909,0.680642", "0.0484057,0.0539101,0.0657499,0.0910482,0.148162,0.29103,0.680792", "0.0484329,0.053909,0.0657812,0.0910517,0.148183,0.291084,0.680944", "0.04844,0.0539306,0.0657849,0.0910602,0.148211,0.291117,0.680934", "0.0484475,0.0539454,0.0658018,0.0910673,0.148209,0.291089,0.68091", "0.0473774,0.052858,0.0646585,0.0900867,0.14751,0.290735,0.680652", "0.0468284,0.0523501,0.0642359,0.0896483,0.156026,0.297957,0.681976");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.131874,0.141309,0.162117,0.20779,0.315464,0.588474,1.29574", "0.136199,0.145628,0.166432,0.212081,0.319756,0.592756,1.30014", "0.145936,0.155366,0.176169,0.221804,0.329474,0.602866,1.30945", "0.16858,0.178005,0.198779,0.244336,0.351913,0.625306,1.33236", "0.216113,0.225714,0.246818,0.292563,0.400028,0.673452,1.38118", "0.28011,0.29042,0.312324,0.35892,0.467346,0.741466,1.44984", "0.319624,0.331371,0.355077,0.40287,0.511108,0.785624,1.49415", "0.3413,0.354387,0.38032,0.429816,0.538298,0.812014,1.52093");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.431108,0.443974,0.469532,0.515558,0.596668,0.748402,1.07398", "0.430375,0.443225,0.468774,0.514854,0.595887,0.7476,1.07306", "0.432608,0.445439,0.470913,0.516917,0.597992,0.749687,1.07509", "0.449353,0.462182,0.487616,0.533594,0.61456,0.766228,1.09161", "0.506729,0.519501,0.544952,0.59086,0.671826,0.823459,1.14888", "0.65587,0.668651,0.694047,0.739889,0.820776,0.972451,1.29798", "0.971068,0.985837,1.01473,1.06478,1.14935,1.30449,1.63159");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360916,0.0445414,0.0653403,0.118791,0.262966,0.647945,1.65427", "0.0360986,0.0445196,0.0653071,0.118749,0.262975,0.647877,1.65443", "0.0360768,0.0445049,0.0652989,0.118745,0.262954,0.648122,1.65419", "0.0360669,0.0444838,0.0653074,0.118764,0.2629,0.647889,1.65434", "0.0376473,0.0461275,0.0667661,0.11962,0.263154,0.647966,1.65456", "0.0440603,0.0517067,0.0711252,0.122895,0.26607,0.64915,1.65452", "0.0600867,0.0678358,0.0851594,0.131188,0.268089,0.651276,1.65666");
}
fall_transition (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0671629,0.0738763,0.0876842,0.115831,0.176428,0.319643,0.69918", "0.0671267,0.073822,0.0876083,0.115671,0.176295,0.319494,0.698948", "0.0671038,0.0738037,0.087601,0.115704,0.176274,0.319446,0.698854", "0.0671013,0.0737902,0.0875944,0.115637,0.176259,0.319436,0.698841", "0.0671015,0.0737891,0.0875844,0.115705,0.176283,0.319456,0.698837", "0.0669703,0.0736706,0.0875095,0.115778,0.176413,0.319522,0.698875", "0.0681818,0.0746791,0.0881761,0.116297,0.176876,0.319778,0.69896", "0.073738,0.080114,0.0931582,0.119816,0.178798,0.320843,0.699482", "0.0841377,0.0909463,0.104291,0.129856,0.186867,0.326666,0.701683");
}
}
timing () {
related_pin : "CIN";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.502633,0.51138,0.530711,0.574098,0.680416,0.953126,1.66024", "0.505395,0.514145,0.533472,0.576859,0.68321,0.955891,1.66301", "0.513392,0.52214,0.541462,0.58487,0.691205,0.963891,1.671", "0.537374,0.546123,0.565445,0.608856,0.715141,0.987878,1.69499", "0.602122,0.610874,0.630193,0.673595,0.779866,1.05262,1.75975", "0.760222,0.768986,0.788331,0.831749,0.938047,1.21074,1.91764", "1.09275,1.10181,1.12146,1.16505,1.27114,1.54404,2.25113");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.378585,0.388667,0.40892,0.446231,0.514545,0.650571,0.964831", "0.383391,0.393505,0.413733,0.451051,0.519349,0.655395,0.969654", "0.393591,0.403682,0.423928,0.461227,0.529518,0.665559,0.979767", "0.414321,0.424409,0.444615,0.481892,0.550156,0.6862,1.00047", "0.458244,0.468321,0.488522,0.525798,0.594049,0.730115,1.04438", "0.52501,0.53497,0.555166,0.592704,0.661381,0.79775,1.11211", "0.594721,0.604417,0.624141,0.660998,0.729228,0.866195,1.18363");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0353668,0.0428555,0.0623731,0.115398,0.260905,0.646388,1.65234", "0.0353546,0.0428586,0.0623683,0.115399,0.260947,0.646434,1.65232", "0.0353614,0.0428606,0.0623679,0.115389,0.260949,0.646382,1.65235", "0.0353608,0.0428307,0.0623681,0.115405,0.26089,0.646422,1.65203", "0.03538,0.0428528,0.0623765,0.115411,0.260932,0.646321,1.65201", "0.0355092,0.0429815,0.0624655,0.115444,0.260896,0.646332,1.65242", "0.0377729,0.0449467,0.0638424,0.116101,0.261081,0.646625,1.65237");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0484274,0.0539428,0.0657847,0.0910875,0.148213,0.291114,0.68091", "0.0484364,0.0539213,0.0657858,0.0910794,0.148213,0.291108,0.680933", "0.0484376,0.0539423,0.0657365,0.0910758,0.148211,0.291147,0.680982", "0.0484416,0.0539364,0.0657861,0.0910819,0.148181,0.291116,0.68094", "0.0484527,0.0539586,0.0657865,0.0910919,0.148208,0.291082,0.680931", "0.0475499,0.0533551,0.0657549,0.0916067,0.148957,0.291579,0.681206", "0.0457335,0.0515091,0.0638851,0.0900202,0.148428,0.293491,0.686893");
}
}
}
}
