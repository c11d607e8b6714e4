cell ("sky130_fd_sc_hd__xnor3_1") {
area : 22.5216;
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
capacitance : 0.00257449;
rise_capacitance : 0.00257515;
fall_capacitance : 0.00257383;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00594993;
rise_capacitance : 0.00595558;
fall_capacitance : 0.00594428;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.0035181;
rise_capacitance : 0.0035197;
fall_capacitance : 0.0035165;
}
pin ("X") {
direction : output;
function : "(!A&!B&!C) | (A&B&!C) | (A&!B&C) | (!A&B&C)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.154734;
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.308018,0.318063,0.340057,0.387284,0.495467,0.766596,1.46858", "0.313374,0.323418,0.345412,0.392643,0.500823,0.77195,1.47392", "0.326462,0.336507,0.358501,0.405727,0.51393,0.785041,1.48731", "0.357923,0.367969,0.389963,0.437194,0.545373,0.816502,1.51928", "0.431767,0.441815,0.46381,0.511045,0.619214,0.890362,1.59311", "0.577083,0.587183,0.609263,0.656597,0.764817,1.03604,1.73902", "0.820046,0.83035,0.852795,0.900607,1.00924,1.28044,1.98257");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.327592,0.340401,0.364514,0.406101,0.479886,0.623453,0.941298", "0.332311,0.345121,0.369293,0.410884,0.484669,0.628234,0.946057", "0.343465,0.356293,0.380418,0.422006,0.495802,0.639359,0.957195", "0.369013,0.381781,0.405949,0.447509,0.521313,0.664877,0.982705", "0.415686,0.428452,0.452543,0.494144,0.567978,0.711533,1.02938", "0.481429,0.494201,0.518386,0.55995,0.633806,0.777446,1.09533", "0.554938,0.567853,0.592055,0.633686,0.707633,0.851367,1.16931");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367854,0.0457915,0.0673998,0.120748,0.2623,0.643157,1.64358", "0.0367868,0.045793,0.0674001,0.120767,0.2623,0.643156,1.64355", "0.0367855,0.0457823,0.0674,0.120745,0.262205,0.643266,1.64422", "0.0367891,0.0458009,0.067402,0.120772,0.262301,0.643266,1.64463", "0.0368016,0.0457829,0.067381,0.120786,0.262377,0.643302,1.64378", "0.0370603,0.0460852,0.0676464,0.121025,0.262483,0.643456,1.64421", "0.0380329,0.0470998,0.0687674,0.122123,0.263221,0.643654,1.64339");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0625653,0.06693,0.0762098,0.0993128,0.157439,0.300871,0.681423", "0.0625238,0.0668942,0.0762115,0.0993139,0.157436,0.300871,0.681328", "0.0625528,0.0669218,0.0762116,0.0992771,0.157439,0.300873,0.681303", "0.0625763,0.0669033,0.0762237,0.0992435,0.15743,0.30087,0.681464", "0.0625849,0.0669314,0.0763195,0.0992502,0.157449,0.300813,0.681423", "0.0627617,0.067036,0.0764067,0.0994388,0.157541,0.300868,0.681289", "0.0632279,0.0676228,0.076896,0.0998076,0.15776,0.300954,0.681389");
}
}
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.172869,0.182544,0.203959,0.250836,0.35964,0.631151,1.33289", "0.177647,0.187322,0.208738,0.255611,0.364413,0.635958,1.3382", "0.188476,0.198151,0.219567,0.266439,0.375237,0.646787,1.34918", "0.212761,0.222438,0.24385,0.290713,0.399491,0.671068,1.37373", "0.260994,0.270725,0.292198,0.339072,0.447823,0.719424,1.42256", "0.337562,0.348277,0.371444,0.420367,0.530387,0.802108,1.50517", "0.431957,0.445318,0.473004,0.527501,0.641395,0.913908,1.61666");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.295109,0.308248,0.332366,0.373099,0.444839,0.585388,0.900978", "0.30054,0.313671,0.337789,0.378528,0.450264,0.590815,0.906404", "0.313776,0.32691,0.351028,0.39176,0.463503,0.604056,0.919645", "0.345313,0.358437,0.382551,0.423253,0.494998,0.635572,0.951179", "0.418647,0.431816,0.455979,0.496696,0.568507,0.709166,1.02484", "0.576949,0.591075,0.61633,0.657856,0.730151,0.87121,1.18703", "0.852424,0.871778,0.904131,0.952426,1.03063,1.17686,1.49512");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.034877,0.0438291,0.065555,0.120025,0.26274,0.643445,1.64384", "0.0348769,0.0438217,0.0655534,0.119999,0.262784,0.6435,1.64341", "0.0348769,0.0438365,0.0655751,0.120048,0.262805,0.643121,1.6439", "0.0349102,0.0438638,0.0656441,0.120077,0.262875,0.643046,1.64331", "0.0354362,0.0443301,0.0660025,0.120332,0.262944,0.643303,1.64395", "0.0400607,0.0492012,0.0709744,0.124519,0.265118,0.64389,1.64355", "0.0522892,0.0621611,0.084275,0.135946,0.271366,0.645184,1.64391");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0694894,0.0716697,0.0777989,0.0976201,0.15329,0.295773,0.677992", "0.0694915,0.0716691,0.0777992,0.0976092,0.153289,0.295734,0.678002", "0.0694961,0.0716698,0.0778049,0.0976209,0.153291,0.295731,0.677969", "0.0694837,0.0716693,0.0778213,0.0976523,0.153325,0.295776,0.677879", "0.0700982,0.0722587,0.0782849,0.0979708,0.153477,0.295838,0.678122", "0.073352,0.0749658,0.0801356,0.0990212,0.154027,0.29598,0.678068", "0.0806196,0.0810989,0.0841461,0.100987,0.154959,0.296389,0.678198", "0.120347,0.119516,0.115436,0.120584,0.167799,0.304976,0.681507");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.210421,0.22044,0.242377,0.289512,0.397545,0.668686,1.37104", "0.215454,0.22547,0.247401,0.29452,0.402559,0.673709,1.37611", "0.228792,0.238804,0.260724,0.307836,0.415867,0.686832,1.38941", "0.26138,0.271384,0.293292,0.340392,0.448414,0.719563,1.42257", "0.330623,0.340628,0.362542,0.409645,0.517654,0.788654,1.4908", "0.445042,0.455056,0.476963,0.523979,0.631869,0.902861,1.60517", "0.631781,0.641913,0.664017,0.711319,0.819362,1.08994,1.79174");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.224776,0.237205,0.260689,0.301603,0.374768,0.517858,0.835471", "0.2302,0.242627,0.26609,0.30699,0.380193,0.52329,0.840901", "0.241009,0.253414,0.276871,0.317715,0.390905,0.533994,0.851611", "0.262713,0.27509,0.298437,0.33921,0.41235,0.555407,0.87303", "0.315496,0.327636,0.350742,0.391306,0.464404,0.607471,0.925127", "0.366062,0.37805,0.40089,0.441165,0.513726,0.656143,0.973629", "0.388052,0.400112,0.423131,0.463591,0.536523,0.679345,0.996081");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367115,0.0457126,0.0672469,0.1207,0.262249,0.643461,1.64484", "0.0367027,0.0456688,0.0672443,0.120636,0.262238,0.643513,1.64444", "0.0366726,0.0456448,0.0672127,0.120614,0.26222,0.643146,1.64444", "0.0366414,0.0456165,0.0671715,0.120584,0.262205,0.643219,1.64442", "0.0366664,0.0456353,0.0671937,0.120617,0.262093,0.643108,1.64422", "0.0367573,0.0457024,0.0672498,0.120413,0.262064,0.643267,1.64403", "0.0374158,0.0463775,0.0679074,0.121178,0.262243,0.642366,1.64265");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0609895,0.0651523,0.0743221,0.0977823,0.156467,0.300041,0.681108", "0.0609994,0.0651306,0.0742915,0.0977678,0.15647,0.300196,0.681134", "0.0608291,0.0649735,0.0742298,0.0977084,0.156457,0.300182,0.681133", "0.0602716,0.0643823,0.0738176,0.0975531,0.156366,0.300078,0.681119", "0.0586482,0.063144,0.0730053,0.0971593,0.156169,0.300077,0.681083", "0.0578366,0.062357,0.0722585,0.0963669,0.155014,0.299043,0.680802", "0.0584326,0.0629116,0.0728245,0.0969799,0.155842,0.299211,0.678578");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.139934,0.14961,0.170877,0.217011,0.3243,0.595105,1.29717", "0.145143,0.154823,0.176095,0.222234,0.329514,0.60041,1.30243", "0.155341,0.165031,0.18632,0.232483,0.339763,0.610648,1.31271", "0.175495,0.185192,0.206477,0.252588,0.359829,0.630731,1.33366", "0.218797,0.228721,0.250311,0.296546,0.403637,0.674657,1.37729", "0.282491,0.293479,0.316558,0.364326,0.472412,0.743822,1.447", "0.322428,0.334957,0.3603,0.410143,0.518908,0.790692,1.49433", "0.343865,0.357854,0.385686,0.438051,0.547925,0.819418,1.52223");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.268309,0.281074,0.305125,0.346607,0.42036,0.563907,0.881761", "0.272962,0.285685,0.309755,0.351241,0.425004,0.568553,0.886385", "0.284969,0.297697,0.321739,0.363271,0.437041,0.580599,0.898437", "0.314913,0.327672,0.351752,0.393211,0.467024,0.610561,0.928428", "0.384269,0.39697,0.420908,0.462292,0.536072,0.679701,0.997608", "0.532583,0.546195,0.571229,0.61353,0.68788,0.831901,1.14999", "0.785222,0.803679,0.83691,0.888861,0.972868,1.12542,1.44815");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0352026,0.043927,0.0649825,0.118051,0.260394,0.642602,1.6437", "0.0352419,0.0439575,0.0650212,0.118114,0.260548,0.642475,1.64372", "0.0352899,0.0440118,0.0651121,0.118192,0.260575,0.642719,1.64372", "0.0352459,0.0439774,0.0651293,0.118282,0.260636,0.642738,1.64374", "0.0366992,0.0453984,0.0662781,0.1188,0.260702,0.642406,1.64314", "0.0429663,0.0512639,0.0713181,0.122494,0.262636,0.643482,1.64374", "0.0577259,0.066523,0.085638,0.132481,0.266496,0.644762,1.64375");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0619508,0.0663819,0.0757848,0.0990967,0.157334,0.300828,0.681262", "0.0619228,0.0663811,0.0759437,0.099009,0.15733,0.30076,0.681433", "0.0619622,0.0663621,0.0759268,0.0990774,0.157348,0.300823,0.681257", "0.0619123,0.0663625,0.0759289,0.0991337,0.157353,0.300825,0.681444", "0.0617603,0.0662434,0.0758052,0.0991889,0.15742,0.300843,0.681177", "0.0622373,0.0666789,0.0762587,0.0994704,0.157564,0.300825,0.681445", "0.0685088,0.0723887,0.0806829,0.102054,0.158862,0.30142,0.681557", "0.0967266,0.102247,0.110195,0.127236,0.178979,0.316101,0.687924");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.149644,0.159371,0.180899,0.227587,0.335355,0.606437,1.30889", "0.154527,0.164256,0.185782,0.232479,0.340237,0.611433,1.31376", "0.167624,0.177353,0.198878,0.24558,0.353347,0.624386,1.32683", "0.199668,0.209396,0.230929,0.277654,0.385421,0.656511,1.35929", "0.267441,0.277144,0.298659,0.345384,0.453127,0.724268,1.42659", "0.378977,0.388569,0.40994,0.456556,0.563957,0.834912,1.53786", "0.557285,0.566813,0.588151,0.635046,0.743213,1.01398,1.71526");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.150551,0.162074,0.18435,0.224065,0.296331,0.438872,0.75629", "0.155619,0.167151,0.189428,0.229148,0.301416,0.443992,0.761408", "0.166308,0.177813,0.200048,0.239707,0.311995,0.454531,0.771959", "0.187609,0.198688,0.220323,0.259478,0.331458,0.473868,0.791273", "0.234614,0.243872,0.263053,0.299949,0.370381,0.511908,0.829053", "0.272707,0.281891,0.300718,0.336957,0.406373,0.546134,0.862103", "0.293097,0.302182,0.320938,0.35716,0.426821,0.567526,0.882968");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0350456,0.0441438,0.0659614,0.119706,0.261772,0.643545,1.64436", "0.0350518,0.0441398,0.0659342,0.119724,0.261787,0.643463,1.64439", "0.0350481,0.0441472,0.0659264,0.119672,0.261757,0.643063,1.64439", "0.0350458,0.0441399,0.0659063,0.119719,0.261711,0.643214,1.64403", "0.0348414,0.0439637,0.0658271,0.119602,0.261756,0.643322,1.64352", "0.0346235,0.0437335,0.0655984,0.119444,0.261383,0.643249,1.64473", "0.0352328,0.0442033,0.0661451,0.120458,0.262223,0.642144,1.64226");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0521966,0.0573741,0.0685772,0.0943966,0.154768,0.299281,0.680945", "0.0522084,0.0573642,0.0685825,0.0944359,0.15479,0.299439,0.68094", "0.0517615,0.0570519,0.0683409,0.0942892,0.154712,0.299431,0.680948", "0.0485204,0.0542118,0.066281,0.0929939,0.153972,0.298962,0.680805", "0.0428116,0.0490033,0.0621429,0.0902397,0.152313,0.298133,0.680266", "0.0394672,0.0454938,0.0588246,0.0877454,0.15073,0.297416,0.680307", "0.0386601,0.044598,0.0577126,0.086215,0.148587,0.294387,0.67874", "0.0380772,0.0440847,0.057358,0.0861919,0.149256,0.295509,0.67634");
}
}
timing () {
related_pin : "C";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0796697,0.0890438,0.109949,0.155661,0.262361,0.53285,1.23427", "0.083888,0.0932499,0.114128,0.159847,0.266557,0.53687,1.23881", "0.0940416,0.103315,0.124009,0.169597,0.276424,0.546944,1.2481", "0.116121,0.125211,0.145659,0.191062,0.298006,0.568896,1.27146", "0.147741,0.15684,0.177329,0.223297,0.331056,0.602066,1.30445", "0.168988,0.178522,0.199259,0.245039,0.353215,0.62507,1.32766", "0.181588,0.191881,0.21333,0.259308,0.367103,0.639938,1.34312", "0.193127,0.205179,0.22916,0.276501,0.384122,0.656359,1.36023", "0.191434,0.20486,0.231414,0.281039,0.389004,0.660843,1.36481");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.133094,0.142353,0.161463,0.198079,0.268072,0.40938,0.726493", "0.13637,0.145567,0.164589,0.201145,0.271043,0.412311,0.72943", "0.146453,0.155535,0.17433,0.210676,0.28044,0.421602,0.738685", "0.174112,0.182948,0.201331,0.237222,0.306737,0.447736,0.764747", "0.243534,0.252032,0.26966,0.304529,0.37322,0.513787,0.830706", "0.36605,0.37668,0.397835,0.435589,0.505289,0.647145,0.964594", "0.560667,0.57416,0.601215,0.648802,0.72662,0.870759,1.19244");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0322377,0.0410543,0.0625056,0.116418,0.260016,0.642867,1.64363", "0.0321759,0.0409944,0.0624742,0.116462,0.260067,0.642871,1.64399", "0.0319825,0.0408461,0.0623413,0.116444,0.259831,0.642871,1.64371", "0.0320792,0.0408683,0.0623707,0.116474,0.259955,0.642906,1.64389", "0.0339939,0.0424718,0.063924,0.11843,0.261063,0.642678,1.64294", "0.0423374,0.049638,0.0684634,0.120256,0.263383,0.644499,1.64401", "0.057764,0.0661677,0.0839439,0.129357,0.265346,0.646457,1.6462");
}
fall_transition (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367671,0.0429855,0.0566157,0.0860058,0.149825,0.297169,0.680362", "0.0364997,0.0427245,0.0563481,0.0857874,0.149666,0.296984,0.680269", "0.0359743,0.042179,0.055832,0.0853561,0.149358,0.296945,0.680105", "0.0349075,0.0411129,0.0548905,0.0845551,0.148758,0.296546,0.680171", "0.0337748,0.0399788,0.053753,0.0835495,0.147971,0.296004,0.679949", "0.0350319,0.040676,0.0535897,0.0828364,0.147279,0.295742,0.679706", "0.0475282,0.0536751,0.0658589,0.0908671,0.151349,0.298369,0.680733", "0.0573077,0.0646233,0.0785895,0.103444,0.158159,0.303088,0.685399", "0.0643749,0.072606,0.0883772,0.115053,0.167037,0.306101,0.688806");
}
}
}
}
