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
capacitance : 0.00481749;
rise_capacitance : 0.00481751;
fall_capacitance : 0.00481746;
}
pin ("A1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.0047325;
rise_capacitance : 0.00473258;
fall_capacitance : 0.00473243;
}
pin ("S") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00672719;
rise_capacitance : 0.00673842;
fall_capacitance : 0.00671597;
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
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0846486,0.0905131,0.104696,0.138751,0.22063,0.419053,0.903211", "0.0878998,0.0938258,0.10816,0.142554,0.224954,0.423881,0.908372", "0.097909,0.103822,0.118155,0.152704,0.23561,0.435297,0.920414", "0.125552,0.131344,0.145438,0.179617,0.262387,0.462599,0.948598", "0.188919,0.19598,0.212146,0.246999,0.328675,0.528152,1.01452", "0.293486,0.304181,0.328674,0.381144,0.484031,0.684868,1.16953", "0.386014,0.399704,0.431102,0.498592,0.630946,0.868341,1.35107", "0.465665,0.48163,0.518337,0.597707,0.754125,1.0342,1.53429");
}
cell_fall (ital_delay_10_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0317782,0.0339875,0.0392565,0.0516981,0.0811332,0.116571,0.151782,0.237696,0.323422", "0.0363064,0.0385238,0.0438202,0.0563205,0.085847,0.121337,0.156577,0.242522,0.328263", "0.0470346,0.0491697,0.0543653,0.0668358,0.0964395,0.132005,0.167286,0.25329,0.339057", "0.0660624,0.0691433,0.0761323,0.0909439,0.120917,0.156468,0.191777,0.277836,0.363639", "0.0791972,0.0831836,0.0922136,0.111341,0.148404,0.184934,0.220159,0.306175,0.391968", "0.0880146,0.0927427,0.103477,0.126215,0.170169,0.212653,0.248791,0.334652,0.420384", "0.0998829,0.10601,0.119952,0.149517,0.206661,0.261599,0.307692,0.400801,0.486269", "0.105133,0.112414,0.129008,0.164216,0.232318,0.29768,0.352378,0.462117,0.552656", "0.104386,0.113819,0.135331,0.181155,0.269912,0.355135,0.426295,0.568351,0.684537", "0.0935756,0.10474,0.130349,0.184811,0.290584,0.392232,0.477086,0.646204,0.784073");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0797266,0.0873576,0.106021,0.151522,0.262709,0.534328,1.19919", "0.0797042,0.0873576,0.106001,0.151511,0.262675,0.534408,1.19915", "0.0796904,0.087317,0.106008,0.151551,0.262722,0.534399,1.19896", "0.081402,0.088449,0.106256,0.151417,0.262712,0.53438,1.1991", "0.107519,0.113099,0.127043,0.164219,0.265153,0.534309,1.19911", "0.160586,0.169251,0.18916,0.231159,0.316016,0.547702,1.19897", "0.249653,0.263046,0.292871,0.354874,0.471826,0.684996,1.23629");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0268614,0.0294877,0.0358724,0.0514934,0.0896945,0.18329,0.412241", "0.0267335,0.0293779,0.0358186,0.0514724,0.0896807,0.183196,0.412185", "0.0279828,0.0303473,0.036269,0.0513391,0.0896277,0.18324,0.412352", "0.0397424,0.0422549,0.0479613,0.0602102,0.0929372,0.183185,0.412186", "0.0628808,0.066345,0.0742768,0.0908555,0.123943,0.197708,0.412263", "0.104555,0.109983,0.122028,0.146593,0.192885,0.276713,0.45247", "0.143577,0.150743,0.166568,0.198548,0.257817,0.36097,0.543336", "0.177939,0.186518,0.205481,0.244004,0.314462,0.434506,0.640913");
}
}
timing () {
related_pin : "A1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0829804,0.0888594,0.103054,0.137129,0.219006,0.417416,0.901564", "0.0863136,0.0922527,0.106603,0.141022,0.223437,0.422359,0.906863", "0.096424,0.102339,0.116678,0.151235,0.234162,0.433861,0.918992", "0.124193,0.129959,0.144036,0.178202,0.260966,0.461199,0.947187", "0.187207,0.19433,0.210651,0.245669,0.327277,0.526746,1.01312", "0.290568,0.301406,0.326145,0.379021,0.482454,0.683477,1.16813", "0.382107,0.395967,0.427661,0.495716,0.628785,0.8669,1.34964", "0.461029,0.477165,0.514226,0.594208,0.751484,1.03242,1.53293");
}
cell_fall (ital_delay_10_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0326645,0.034894,0.0402015,0.0527023,0.0821915,0.117645,0.15286,0.238777,0.324506", "0.0371158,0.0393545,0.044693,0.0572558,0.0868433,0.122351,0.157595,0.243545,0.32929", "0.0476978,0.0498595,0.0551139,0.0676725,0.0973565,0.132937,0.168225,0.254237,0.340011", "0.0670205,0.0700734,0.0770163,0.0917548,0.12174,0.157336,0.192656,0.278718,0.364525", "0.0804368,0.0843766,0.0933352,0.11234,0.149257,0.185762,0.221013,0.307039,0.392827", "0.0894834,0.0941615,0.1048,0.127382,0.171141,0.213515,0.249631,0.335514,0.421242", "0.101784,0.107847,0.121668,0.151021,0.207886,0.262646,0.308643,0.401656,0.487127", "0.107402,0.114611,0.131055,0.165991,0.233747,0.298901,0.353478,0.463056,0.553519", "0.107299,0.116647,0.137977,0.183454,0.271758,0.356685,0.427674,0.569494,0.685557", "0.0970312,0.108128,0.13344,0.187534,0.292758,0.394052,0.478693,0.647529,0.78523");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0779353,0.0855873,0.104227,0.149752,0.260866,0.532502,1.19691", "0.0779165,0.0855732,0.104234,0.149765,0.260875,0.532476,1.19695", "0.0778302,0.0854969,0.104192,0.149752,0.260871,0.53247,1.19692", "0.0796263,0.0866704,0.104415,0.149582,0.260865,0.532543,1.19695", "0.106292,0.111904,0.125857,0.162657,0.263224,0.532534,1.19685", "0.159232,0.168039,0.187896,0.229953,0.314821,0.546009,1.19707", "0.247929,0.261231,0.291287,0.353371,0.470434,0.683637,1.23434");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0276298,0.03024,0.036605,0.0521567,0.0902456,0.183659,0.41251", "0.0275147,0.0301404,0.0365563,0.0521196,0.0902368,0.183635,0.412585", "0.0285377,0.0309205,0.0368782,0.0519567,0.0902138,0.183637,0.412614", "0.0401232,0.0426506,0.0483785,0.0606172,0.0933939,0.183623,0.412631", "0.0633272,0.0667806,0.0746615,0.0912113,0.124173,0.197994,0.4127", "0.105359,0.110697,0.122584,0.147082,0.193215,0.276826,0.452672", "0.14447,0.151593,0.167173,0.199134,0.258278,0.361148,0.543177", "0.179143,0.187608,0.206388,0.244654,0.31487,0.435075,0.64099");
}
}
timing () {
related_pin : "S";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0953294,0.100951,0.11465,0.148009,0.229225,0.427176,0.911119", "0.100413,0.106084,0.119878,0.153414,0.234849,0.432984,0.917025", "0.113075,0.118749,0.132586,0.166242,0.247937,0.446382,0.930654", "0.14087,0.146502,0.16026,0.193816,0.275545,0.474266,0.958876", "0.198866,0.205272,0.220449,0.255182,0.336822,0.535613,1.02057", "0.300836,0.309737,0.330345,0.376032,0.472736,0.67621,1.16165", "0.470122,0.484029,0.515887,0.584709,0.722217,0.980733,1.48691");
}
cell_fall (ital_delay_9_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0359654,0.0381141,0.0432822,0.0556153,0.0849747,0.120368,0.155554,0.327149", "0.0404376,0.0425894,0.0477664,0.0601145,0.0894909,0.124893,0.160084,0.331686", "0.0497438,0.0518771,0.0570305,0.0693912,0.0988295,0.134269,0.169477,0.341111", "0.0669033,0.069529,0.0756394,0.0893803,0.119554,0.155133,0.190423,0.362198", "0.0906469,0.0945441,0.103451,0.122586,0.161063,0.201229,0.238025,0.410502", "0.105188,0.110328,0.122055,0.147022,0.195865,0.244156,0.286474,0.465742", "0.11288,0.119101,0.133271,0.163324,0.221689,0.278364,0.32666,0.520028", "0.116701,0.125044,0.144039,0.184081,0.261364,0.335578,0.397574,0.62897", "0.109634,0.119779,0.142845,0.191366,0.284801,0.374228,0.448512,0.718665");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0788489,0.0864885,0.105153,0.150868,0.262465,0.534447,1.19891", "0.0788528,0.0864836,0.105178,0.150886,0.262516,0.534422,1.19888", "0.0788455,0.086488,0.10514,0.150885,0.262567,0.534488,1.19891", "0.0793542,0.0867577,0.105242,0.150848,0.262519,0.534401,1.19896", "0.093556,0.100136,0.116495,0.157891,0.264079,0.534464,1.19889", "0.134591,0.142055,0.159781,0.200812,0.295594,0.544217,1.19885", "0.219538,0.229108,0.251433,0.301046,0.40631,0.634652,1.22712");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0270959,0.0297454,0.0361838,0.051921,0.0902191,0.183669,0.412625", "0.0270332,0.029687,0.0361624,0.0518889,0.0901954,0.183657,0.412634", "0.0276687,0.0301966,0.0364394,0.0518658,0.0901747,0.183655,0.412627", "0.0349716,0.0373555,0.0431152,0.0568401,0.0922967,0.183666,0.412546", "0.0537686,0.0566094,0.0631998,0.0781437,0.11147,0.19271,0.41304", "0.0906683,0.094672,0.103841,0.123567,0.163288,0.24459,0.43792", "0.159168,0.165266,0.178999,0.208188,0.264011,0.366145,0.563464");
}
}
timing () {
related_pin : "S";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.128966,0.134708,0.148651,0.182324,0.263746,0.461772,0.945642", "0.133612,0.139357,0.153305,0.187,0.268456,0.466504,0.950433", "0.144342,0.150091,0.16405,0.197797,0.279376,0.477555,0.961538", "0.166134,0.171873,0.185834,0.219619,0.301353,0.499783,0.983957", "0.196093,0.201837,0.215797,0.24964,0.331427,0.530043,1.01448", "0.229408,0.235161,0.249123,0.282888,0.364686,0.563515,1.0481", "0.248249,0.254194,0.26845,0.302414,0.384124,0.582788,1.06761");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.111863,0.114265,0.119939,0.133058,0.16323,0.234206,0.405881", "0.116865,0.119273,0.124944,0.138066,0.168238,0.239213,0.410891", "0.129788,0.132194,0.137875,0.151004,0.181186,0.252167,0.423845", "0.161558,0.163966,0.169658,0.182813,0.213034,0.284053,0.455755", "0.230255,0.232737,0.238586,0.252004,0.282491,0.353672,0.525439", "0.34633,0.349121,0.355562,0.369956,0.401712,0.473874,0.646036", "0.535464,0.538997,0.547012,0.564127,0.599143,0.673739,0.846585");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0780683,0.0856454,0.104278,0.149757,0.260872,0.532475,1.19677", "0.0780752,0.0856522,0.104291,0.149779,0.260899,0.532448,1.19706", "0.0780586,0.0856522,0.104288,0.149745,0.260883,0.532477,1.1969", "0.0780942,0.0857072,0.104305,0.14978,0.260833,0.532549,1.19701", "0.0785167,0.0861319,0.104679,0.150031,0.261,0.53254,1.19712", "0.0796847,0.0871087,0.105414,0.150432,0.261267,0.532718,1.19702", "0.0845404,0.0916096,0.109129,0.152676,0.26193,0.532995,1.19724");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0306955,0.0332267,0.0394124,0.0545068,0.091618,0.183875,0.412216", "0.0306907,0.0332293,0.0394087,0.0545057,0.0916133,0.183908,0.412277", "0.0306927,0.0332215,0.0394101,0.054499,0.0916087,0.183904,0.412298", "0.0307241,0.0332549,0.0394359,0.0545201,0.0916142,0.183899,0.41232", "0.0321862,0.034662,0.040702,0.0555073,0.092161,0.184052,0.412345", "0.0379149,0.0402671,0.046001,0.0600398,0.0954296,0.185669,0.412792", "0.0501037,0.0525111,0.0582542,0.0716894,0.10446,0.190133,0.414005");
}
}
}
}
