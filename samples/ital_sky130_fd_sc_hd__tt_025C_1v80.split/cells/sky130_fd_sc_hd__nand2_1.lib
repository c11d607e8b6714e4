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
capacitance : 0.00248372;
rise_capacitance : 0.00248374;
fall_capacitance : 0.0024837;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00241035;
rise_capacitance : 0.00242639;
fall_capacitance : 0.00239431;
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
cell_rise (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.028793,0.0354669,0.0521743,0.0945692,0.149712,0.204688,0.349257,0.493754,1.25455", "0.0337959,0.0404364,0.05732,0.100117,0.155485,0.210571,0.355267,0.499831,1.2607", "0.0471388,0.0535134,0.0701736,0.113155,0.168806,0.224067,0.368992,0.513659,1.27468", "0.0612593,0.0690773,0.0858475,0.128634,0.184366,0.239729,0.384842,0.529589,1.29079", "0.073092,0.0824421,0.101913,0.144424,0.200113,0.25551,0.400733,0.545559,1.3069", "0.0959803,0.10839,0.133979,0.18148,0.236899,0.292242,0.437529,0.582454,1.34404", "0.115302,0.13032,0.161213,0.21779,0.27412,0.329323,0.474524,0.619465,1.3812", "0.152834,0.172753,0.2139,0.288806,0.358895,0.415585,0.560376,0.705207,1.46698", "0.185103,0.208908,0.258469,0.348996,0.433227,0.49998,0.646747,0.791366,1.55297", "0.249948,0.28056,0.345304,0.46545,0.57741,0.665516,0.844815,0.990941,1.7515", "0.307904,0.343695,0.42014,0.564141,0.699396,0.8058,1.02118,1.18933,1.95069");
}
cell_fall (ital_delay_13_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0223648,0.0270045,0.0329642,0.0388418,0.0541595,0.0693869,0.109358,0.149272,0.254314,0.359329,0.912338", "0.0262903,0.0310095,0.0370637,0.043015,0.0584559,0.0737516,0.113808,0.153761,0.258843,0.363877,0.91691", "0.0351293,0.0407949,0.0471312,0.0531058,0.0686432,0.0840194,0.124202,0.164219,0.269378,0.374445,0.927556", "0.0416564,0.048984,0.057249,0.0644868,0.0806919,0.0960667,0.136294,0.17635,0.281563,0.386667,0.939793", "0.0462101,0.0549217,0.0647369,0.0733176,0.0923454,0.108295,0.148485,0.188546,0.293783,0.398894,0.952045", "0.0527615,0.0641173,0.0768873,0.0880302,0.112651,0.13313,0.176915,0.216886,0.32207,0.427174,0.980366", "0.0562021,0.0697566,0.0849881,0.0982669,0.12756,0.151861,0.203483,0.245509,0.350515,0.455566,1.00868", "0.0580844,0.0757539,0.0956306,0.112961,0.151144,0.182745,0.249548,0.303381,0.41662,0.521371,1.07415", "0.05535,0.0763469,0.100003,0.120658,0.166192,0.203865,0.283356,0.347204,0.479918,0.587694,1.13979", "0.0489677,0.0732075,0.100571,0.124492,0.17732,0.221059,0.313286,0.387249,0.540388,0.662487,1.21564", "0.0403434,0.0674112,0.0980059,0.124791,0.184029,0.233138,0.336728,0.41973,0.591231,0.727463,1.29178", "0.0301531,0.0597491,0.0932381,0.122588,0.187594,0.241558,0.355474,0.446719,0.635037,0.784326,1.36813", "0.018793,0.0506875,0.0868175,0.11851,0.188794,0.247213,0.370647,0.469568,0.673486,0.83488,1.44472");
}
rise_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0239389,0.0325069,0.0550671,0.114465,0.192661,0.270864,0.476786,0.682693,1.7673", "0.0239388,0.0325068,0.0550671,0.114465,0.192659,0.270864,0.476808,0.682695,1.76728", "0.0262699,0.0335659,0.0550669,0.114465,0.192659,0.270865,0.476805,0.682736,1.76721", "0.0332429,0.0390466,0.0574695,0.114465,0.19266,0.270863,0.476785,0.6827,1.76729", "0.0404183,0.046591,0.0625415,0.115229,0.192661,0.270863,0.476781,0.682736,1.76728", "0.0543009,0.0621663,0.0790687,0.123519,0.194211,0.270864,0.476788,0.682694,1.76732", "0.0665066,0.0758148,0.0954217,0.136918,0.201305,0.273188,0.476804,0.682696,1.7672", "0.0903294,0.102816,0.128273,0.176155,0.230089,0.292572,0.479688,0.6827,1.76722", "0.110352,0.125682,0.156676,0.213003,0.268408,0.323287,0.494627,0.686268,1.76722", "0.14898,0.169557,0.211726,0.286562,0.356324,0.413422,0.557553,0.725929,1.76716", "0.182215,0.206711,0.257916,0.34959,0.433095,0.499616,0.642792,0.792016,1.77009");
}
fall_transition (ital_delay_13_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0172314,0.0230882,0.0307912,0.0384892,0.0587501,0.0790044,0.132329,0.185649,0.326047,0.46645,1.20595", "0.0172184,0.0230742,0.0307877,0.0384884,0.0587502,0.0790048,0.132328,0.185648,0.326045,0.466448,1.20595", "0.0224786,0.0267914,0.0330878,0.0398408,0.0588767,0.079003,0.132328,0.185648,0.326045,0.466452,1.206", "0.0287063,0.0341122,0.0402528,0.0458808,0.0624531,0.0806248,0.132327,0.185649,0.326046,0.466459,1.20596", "0.0343828,0.0403813,0.0473869,0.053769,0.0687542,0.0852379,0.133546,0.185646,0.326047,0.466452,1.20595", "0.0461697,0.0535122,0.0618971,0.0693881,0.0866901,0.101746,0.143514,0.190499,0.326046,0.46645,1.20598", "0.0565591,0.0651666,0.0748641,0.0834215,0.102866,0.119776,0.159197,0.201815,0.328737,0.46645,1.20596", "0.0772449,0.0884171,0.100857,0.111678,0.135738,0.156128,0.201426,0.240576,0.350974,0.475915,1.20596", "0.095252,0.108579,0.123398,0.13623,0.164485,0.188093,0.239531,0.283116,0.386188,0.50018,1.20596", "0.114052,0.129512,0.146721,0.161616,0.194256,0.221302,0.279386,0.327761,0.435099,0.539281,1.20794", "0.131482,0.148803,0.168124,0.184858,0.22149,0.251719,0.31607,0.36901,0.484708,0.585981,1.22017", "0.14794,0.16693,0.188151,0.206553,0.246853,0.280038,0.350296,0.407621,0.531337,0.636551,1.24088", "0.16366,0.184179,0.207135,0.227066,0.270749,0.306711,0.382579,0.444061,0.575573,0.68618,1.26828");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0377696,0.0441124,0.060428,0.102593,0.157689,0.21266,0.35724,0.501735,1.26249", "0.0430816,0.0494957,0.0659546,0.108309,0.163506,0.218526,0.36316,0.50768,1.26848", "0.0564316,0.062819,0.0793071,0.121824,0.177162,0.232265,0.377006,0.521575,1.28245", "0.0724787,0.0788025,0.095178,0.137662,0.193055,0.248209,0.393033,0.537646,1.29859", "0.0868392,0.0943917,0.111302,0.153672,0.209052,0.264224,0.409096,0.553741,1.31475", "0.11476,0.124667,0.14653,0.190963,0.246204,0.301343,0.446233,0.590914,1.35204", "0.138385,0.150324,0.176602,0.228267,0.283616,0.338668,0.483494,0.628173,1.38934", "0.1841,0.199951,0.234856,0.302996,0.369548,0.425201,0.569721,0.714293,1.47539", "0.22296,0.242019,0.284132,0.366381,0.446234,0.510715,0.656308,0.80069,1.56156", "0.299582,0.324413,0.37983,0.489069,0.595059,0.680035,0.855327,1.00062,1.76054", "0.366686,0.395959,0.461795,0.593011,0.721024,0.823587,1.034,1.19976,1.95997");
}
cell_fall (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0263068,0.0308658,0.0367617,0.0426007,0.0578657,0.073068,0.11301,0.152913,0.257941,0.362965,0.915954", "0.0303438,0.0349856,0.0409646,0.0468631,0.0622223,0.0774756,0.117481,0.157413,0.262472,0.367503,0.920548", "0.0384101,0.0435783,0.0497642,0.0557347,0.0712292,0.0865697,0.126697,0.166686,0.271812,0.376875,0.929981", "0.0505828,0.0576385,0.0658409,0.0732782,0.0909075,0.106969,0.147377,0.187514,0.292818,0.397958,0.951152", "0.0588451,0.0680753,0.0786091,0.0879348,0.109124,0.127639,0.170933,0.211287,0.316857,0.422108,0.975538", "0.0637989,0.0749672,0.0876357,0.098769,0.12365,0.144789,0.192421,0.234844,0.340763,0.446166,0.99977", "0.0684142,0.0834415,0.100384,0.115177,0.147847,0.175013,0.233395,0.28252,0.395425,0.501283,1.05561", "0.0676345,0.0859743,0.106592,0.124545,0.164018,0.196622,0.265641,0.321981,0.446156,0.555959,1.11124", "0.0628961,0.0845958,0.108952,0.130127,0.176577,0.214806,0.295158,0.359814,0.49766,0.615593,1.17513", "0.0555373,0.0802283,0.107925,0.131994,0.184732,0.228064,0.318822,0.391359,0.543223,0.669572,1.23878", "0.0360171,0.0658564,0.0993557,0.128479,0.192294,0.244687,0.354106,0.441046,0.620169,0.764266,1.36535");
}
rise_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0316435,0.0402542,0.062891,0.122419,0.200721,0.278988,0.484995,0.690947,1.7754", "0.0316435,0.0402543,0.0628909,0.122419,0.200722,0.278987,0.484992,0.690947,1.7754", "0.0322049,0.0403578,0.0628907,0.122419,0.200722,0.278988,0.484992,0.690946,1.7754", "0.0366449,0.0437635,0.0640122,0.122418,0.200722,0.278988,0.484993,0.690946,1.77541", "0.0432404,0.0494679,0.067774,0.122728,0.200721,0.278988,0.484994,0.690949,1.7754", "0.057463,0.0650378,0.0816782,0.129454,0.201728,0.278987,0.484993,0.690946,1.77543", "0.0700368,0.078875,0.098071,0.141396,0.207871,0.280731,0.484995,0.690953,1.77543", "0.0950712,0.106681,0.131196,0.178689,0.2346,0.29855,0.487407,0.690945,1.77541", "0.116347,0.130516,0.160097,0.215597,0.27117,0.327814,0.501441,0.694044,1.77541", "0.156969,0.176285,0.216451,0.289597,0.358892,0.415967,0.562418,0.732276,1.77537", "0.19086,0.214422,0.263727,0.353171,0.435887,0.502205,0.645952,0.796986,1.77802");
}
fall_transition (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.017237,0.0230901,0.0307915,0.0384895,0.0587502,0.0790046,0.132328,0.185648,0.326044,0.46646,1.20595", "0.0172665,0.0230991,0.0307937,0.03849,0.0587501,0.0790048,0.132328,0.185647,0.326049,0.466456,1.206", "0.0197201,0.0248404,0.031911,0.0391778,0.0588242,0.0790067,0.132328,0.185648,0.326044,0.466458,1.20602", "0.0286668,0.033956,0.0406601,0.0472238,0.0643057,0.0825409,0.133217,0.185672,0.326045,0.466458,1.20597", "0.0385332,0.0444735,0.051702,0.0585473,0.0757722,0.0925073,0.138932,0.188764,0.326075,0.466453,1.20604", "0.0476297,0.0542877,0.0622303,0.0695891,0.0875229,0.104542,0.148429,0.195364,0.328153,0.46649,1.20597", "0.0665867,0.0747505,0.0843194,0.092995,0.113343,0.131719,0.176575,0.219925,0.34136,0.472882,1.20597", "0.08379,0.093214,0.104229,0.114145,0.137025,0.157186,0.204544,0.24867,0.363225,0.48738,1.20591", "0.102253,0.112895,0.125367,0.136575,0.162226,0.184489,0.235388,0.281249,0.395561,0.511644,1.20853", "0.119663,0.131349,0.145107,0.157481,0.185716,0.210018,0.264649,0.31271,0.429124,0.54202,1.21652", "0.152095,0.165577,0.181576,0.196019,0.228951,0.257079,0.319076,0.372115,0.49493,0.609508,1.24552");
}
}
}
}
