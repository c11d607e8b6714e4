cell ("sky130_fd_sc_hd__nor4b_4") {
area : 23.7728;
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
capacitance : 0.009336;
rise_capacitance : 0.00927383;
fall_capacitance : 0.00939817;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00943025;
rise_capacitance : 0.00938139;
fall_capacitance : 0.00947911;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00938847;
rise_capacitance : 0.00935589;
fall_capacitance : 0.00942106;
}
pin ("D_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00257254;
rise_capacitance : 0.00257254;
fall_capacitance : 0.00257253;
}
pin ("Y") {
direction : output;
function : "(!A&!B&!C&D_N)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.113535;
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.195576,0.201671,0.2166,0.252958,0.341202,0.556256,1.08427", "0.198186,0.204266,0.219198,0.2557,0.344516,0.560575,1.08952", "0.209413,0.215405,0.230147,0.266327,0.354935,0.571527,1.10164", "0.23621,0.242138,0.256725,0.292556,0.38052,0.596539,1.12714", "0.291304,0.297239,0.311804,0.347482,0.435004,0.65019,1.18002", "0.389519,0.396336,0.412881,0.452413,0.545124,0.760514,1.28942", "0.551685,0.560471,0.581511,0.630488,0.740726,0.983655,1.52379");
}
cell_fall (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.0797506,0.113535");
values("0.0174273,0.018211,0.0201223,0.0247175,0.0355376,0.0605835,0.0899913,0.118599", "0.0230638,0.0237937,0.0255979,0.030023,0.0406426,0.0655025,0.094823,0.123392", "0.0353673,0.0362411,0.0382933,0.042858,0.0528025,0.0770945,0.106212,0.134701", "0.045699,0.0467938,0.0493702,0.0551211,0.0669422,0.0907526,0.119543,0.147913", "0.0538281,0.0551028,0.0581065,0.0648268,0.0786833,0.104693,0.133036,0.161244", "0.0678895,0.0695009,0.0733052,0.0818481,0.09955,0.132896,0.164591,0.192334", "0.0780468,0.0799352,0.0843993,0.0944488,0.115346,0.154816,0.192335,0.223503", "0.0932597,0.0956717,0.101385,0.114295,0.141289,0.192506,0.241218,0.281617", "0.101753,0.104599,0.111348,0.126637,0.15872,0.219809,0.277949,0.326123", "0.107568,0.111235,0.119952,0.139762,0.181557,0.261596,0.33792,0.401098", "0.102289,0.106641,0.116991,0.140559,0.190458,0.286378,0.378017,0.453857");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132888,0.140717,0.160023,0.207535,0.324141,0.610261,1.31451", "0.132993,0.140807,0.160086,0.20756,0.324144,0.610261,1.3145", "0.133093,0.140896,0.160152,0.20759,0.324148,0.610263,1.3145", "0.133199,0.140991,0.160223,0.207625,0.324154,0.610261,1.3145", "0.134995,0.142625,0.161503,0.208293,0.32427,0.610262,1.3145", "0.156443,0.163982,0.182512,0.226756,0.336285,0.61353,1.31449", "0.208152,0.216,0.23529,0.282306,0.395197,0.662132,1.33087");
}
fall_transition (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.0797506,0.113535");
values("0.0174553,0.0184713,0.0209281,0.0267502,0.0402281,0.0711633,0.107718,0.14366", "0.0179409,0.0188173,0.0209935,0.0264018,0.0397981,0.0708259,0.107458,0.143458", "0.0239168,0.0244803,0.0259662,0.0299961,0.0409542,0.0701209,0.10699,0.143132", "0.0316016,0.0323231,0.0340222,0.0378345,0.0465711,0.0720781,0.106665,0.14275", "0.0381277,0.0389645,0.0409314,0.0453276,0.0544927,0.0768161,0.108742,0.142897", "0.0509423,0.0520068,0.0545035,0.0600568,0.0715252,0.0935414,0.120189,0.150253", "0.0619356,0.0631974,0.0661535,0.0727111,0.0861789,0.111806,0.137103,0.163637", "0.0836466,0.0853027,0.0891764,0.0977364,0.115172,0.147886,0.17936,0.205963", "0.10256,0.104558,0.109229,0.119526,0.140394,0.179186,0.216156,0.24715", "0.140639,0.143322,0.149579,0.163336,0.191009,0.241739,0.289408,0.32897", "0.17429,0.177566,0.185211,0.201993,0.235583,0.296589,0.353371,0.400201");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.181685,0.187787,0.202731,0.239116,0.327397,0.542486,1.07052", "0.18333,0.189416,0.204361,0.240892,0.329754,0.545867,1.07486", "0.193344,0.19934,0.214091,0.250292,0.338941,0.555593,1.08577", "0.219412,0.225344,0.23994,0.275789,0.363781,0.579852,1.11052", "0.274785,0.280819,0.295543,0.331357,0.418925,0.634146,1.16403", "0.372015,0.379438,0.397337,0.439516,0.536189,0.752868,1.28195", "0.534904,0.545604,0.570954,0.628405,0.75133,1.00687,1.5513");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0184644,0.0192697,0.0212189,0.0258389,0.036492,0.0488406,0.0607282,0.0891725,0.117029", "0.0240207,0.0247724,0.0266162,0.0310729,0.041551,0.0538182,0.0656702,0.0940843,0.121933", "0.0362578,0.0371112,0.0391156,0.0435759,0.0533952,0.0653774,0.0771217,0.105456,0.133287", "0.0462913,0.0473627,0.0498843,0.0555166,0.0671184,0.0789967,0.0905129,0.118676,0.146467", "0.0539304,0.0551842,0.0581391,0.0647539,0.0784151,0.0922609,0.104143,0.132009,0.159725", "0.0665867,0.0681916,0.0719814,0.0804911,0.0981296,0.116028,0.131386,0.163043,0.19055", "0.075237,0.0771372,0.0816292,0.0917373,0.112737,0.134064,0.152353,0.189991,0.221252", "0.0870929,0.0895576,0.0953933,0.108569,0.136053,0.164014,0.18798,0.237182,0.277898", "0.0925057,0.0954414,0.102399,0.11814,0.151069,0.184628,0.213391,0.272378,0.321087", "0.0920221,0.0958577,0.104963,0.125612,0.168969,0.213286,0.251306,0.329201,0.393373", "0.0811384,0.0857309,0.0966391,0.121406,0.173515,0.226867,0.272671,0.366524,0.443758");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132871,0.140702,0.160013,0.20753,0.32414,0.610263,1.3145", "0.132973,0.14079,0.160074,0.207554,0.324143,0.610261,1.31451", "0.13307,0.140876,0.160137,0.207583,0.324147,0.610261,1.3145", "0.133253,0.141039,0.160259,0.207642,0.324156,0.610262,1.3145", "0.138479,0.145834,0.164061,0.209684,0.324531,0.610264,1.31451", "0.169697,0.17724,0.195726,0.239281,0.344634,0.616356,1.31449", "0.246358,0.254372,0.273819,0.320165,0.428579,0.68258,1.3358");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.017868,0.0188278,0.0211375,0.0265696,0.039093,0.0538368,0.0683027,0.103747,0.139167", "0.0178453,0.0187012,0.0208127,0.0260074,0.0386667,0.0535275,0.0680687,0.10362,0.139094", "0.0228199,0.0233841,0.0248581,0.0288005,0.0393759,0.0531937,0.0675137,0.103374,0.138969", "0.0298283,0.0305358,0.0322063,0.0359752,0.0445584,0.0565246,0.0693689,0.103228,0.138798", "0.0357684,0.0365944,0.0385417,0.0429184,0.0521146,0.0625098,0.0740522,0.105396,0.139112", "0.0475155,0.0485806,0.0510841,0.05668,0.0683096,0.080285,0.0907319,0.11707,0.146801", "0.0577508,0.0590238,0.0620114,0.0686645,0.082396,0.0964172,0.108576,0.134209,0.160501", "0.0783448,0.0800316,0.0839825,0.0927337,0.110603,0.128625,0.144101,0.176182,0.203184", "0.096519,0.0985672,0.103359,0.113935,0.135373,0.156811,0.175108,0.212762,0.244199", "0.133416,0.136192,0.142669,0.156895,0.185424,0.213577,0.237367,0.285826,0.325861", "0.166217,0.16963,0.177587,0.195015,0.229715,0.263656,0.292148,0.349772,0.39708");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.148249,0.154357,0.169318,0.20574,0.294073,0.509208,1.03728", "0.149478,0.155567,0.170523,0.207088,0.296011,0.512193,1.04123", "0.158591,0.164583,0.179334,0.215553,0.304251,0.520978,1.05122", "0.183722,0.189643,0.204224,0.240068,0.328083,0.544205,1.07494", "0.239841,0.246143,0.261249,0.297383,0.385118,0.60046,1.13044", "0.34,0.348446,0.368482,0.414292,0.515258,0.733989,1.26354", "0.504116,0.51699,0.547323,0.615182,0.755381,1.02703,1.57453");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0189471,0.019672,0.021422,0.0255702,0.0352697,0.0467923,0.0581021,0.0856705,0.113027", "0.0240765,0.0247763,0.0264828,0.0305824,0.0402614,0.051789,0.063105,0.0906837,0.118046", "0.0351606,0.0360053,0.0379896,0.0424079,0.0518867,0.0633454,0.0746522,0.102235,0.129602", "0.0438547,0.0449428,0.0475014,0.0532056,0.0649241,0.0767877,0.0880034,0.11554,0.142897", "0.0502427,0.0515373,0.0545837,0.0613808,0.0753395,0.0894153,0.101467,0.128877,0.156203", "0.0602916,0.0619863,0.0659788,0.074899,0.093218,0.111634,0.127341,0.159542,0.187012", "0.0666164,0.0686487,0.0734401,0.0841571,0.106178,0.128284,0.147095,0.18553,0.217269", "0.0737901,0.07647,0.082796,0.0969718,0.126147,0.155412,0.180251,0.230776,0.272272", "0.0751234,0.0783468,0.0859576,0.103034,0.138228,0.173542,0.203488,0.264262,0.31402", "0.066503,0.0707767,0.0808695,0.103529,0.15029,0.197243,0.237046,0.317652,0.383412", "0.0485078,0.0536693,0.0658605,0.0932429,0.149761,0.206514,0.25462,0.351976,0.431264");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132695,0.140547,0.159899,0.207477,0.324132,0.610263,1.31451", "0.132727,0.140572,0.159913,0.207479,0.324132,0.610264,1.31452", "0.13268,0.140529,0.159879,0.20746,0.324128,0.610264,1.3145", "0.132753,0.140588,0.159912,0.207466,0.324127,0.610265,1.3145", "0.142721,0.149946,0.167881,0.212565,0.3249,0.610266,1.3145", "0.18467,0.192302,0.210793,0.254266,0.353195,0.618471,1.31449", "0.277899,0.286734,0.307909,0.356942,0.465909,0.706504,1.33857");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0155395,0.0163594,0.0183596,0.0231993,0.0348994,0.0492313,0.0635631,0.0990465,0.134613", "0.0154978,0.0162642,0.0181668,0.0229403,0.034786,0.0491776,0.0635333,0.0990367,0.13461", "0.0204247,0.020974,0.0223325,0.0260002,0.0360232,0.0493784,0.0633942,0.0989952,0.134595", "0.02672,0.0274561,0.029196,0.0331259,0.0416582,0.053224,0.0657712,0.0991751,0.134554", "0.0322433,0.0331064,0.0351423,0.0397204,0.049313,0.05964,0.0708928,0.101746,0.135166", "0.0434002,0.0445162,0.0471398,0.0529983,0.065125,0.0775213,0.0882761,0.114207,0.143562", "0.0532754,0.0546119,0.0577464,0.0647115,0.0790045,0.093487,0.105966,0.131986,0.157866", "0.0733696,0.0751489,0.0793057,0.0884689,0.107012,0.125542,0.141359,0.17395,0.201246", "0.0912421,0.0934106,0.0984655,0.109546,0.131753,0.153726,0.17236,0.21051,0.24223", "0.127739,0.130691,0.137553,0.152484,0.181966,0.210692,0.234802,0.283683,0.323945", "0.16033,0.163976,0.172433,0.190739,0.226554,0.261096,0.289883,0.347842,0.395313");
}
}
timing () {
related_pin : "D_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.12938,0.135115,0.149547,0.185911,0.275589,0.493202,1.02355", "0.134187,0.139919,0.154343,0.190684,0.280327,0.49797,1.02838", "0.145279,0.150985,0.165345,0.201529,0.290896,0.508405,1.03908", "0.169555,0.175157,0.189295,0.225106,0.314017,0.53131,1.06253", "0.210417,0.21582,0.229539,0.26466,0.352786,0.569494,1.10079", "0.263224,0.268358,0.281384,0.315258,0.402344,0.618014,1.14858", "0.315243,0.320372,0.333011,0.365073,0.449556,0.663415,1.19268");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.127799,0.129313,0.13282,0.140436,0.155693,0.185118,0.244867", "0.133115,0.13463,0.138141,0.145765,0.161033,0.19047,0.250226", "0.14617,0.147684,0.151191,0.158812,0.174081,0.203525,0.263288", "0.177833,0.179342,0.182839,0.190442,0.205698,0.235147,0.294923", "0.251953,0.25346,0.256958,0.264577,0.279904,0.309484,0.369374", "0.389438,0.391321,0.395674,0.405047,0.42329,0.456242,0.51863", "0.612283,0.614733,0.620403,0.63265,0.656486,0.698072,0.76857");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.122251,0.130868,0.151945,0.20284,0.32321,0.610249,1.3145", "0.122249,0.130865,0.15194,0.202833,0.323207,0.610253,1.3145", "0.122183,0.130795,0.151863,0.202753,0.323173,0.610248,1.3145", "0.121478,0.130092,0.151184,0.202207,0.323004,0.610246,1.3145", "0.120795,0.129275,0.150133,0.201011,0.322434,0.610222,1.3145", "0.121724,0.129867,0.150048,0.200005,0.321804,0.610497,1.31444", "0.13012,0.137446,0.155745,0.202143,0.320663,0.611125,1.31508");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.0323038,0.0331655,0.0352293,0.0400686,0.0513079,0.0778136,0.143625", "0.032303,0.0331647,0.0352281,0.0400669,0.0513059,0.0778121,0.143625", "0.0323064,0.0331682,0.0352321,0.0400712,0.0513093,0.0778128,0.143624", "0.0323358,0.0331996,0.0352673,0.0401105,0.0513424,0.0778269,0.143626", "0.0335658,0.0343851,0.0363524,0.0410184,0.0519854,0.0781745,0.143752", "0.0472086,0.0480747,0.0501117,0.0546938,0.0647141,0.0882272,0.149607", "0.0704958,0.0715706,0.074098,0.0797152,0.0912194,0.114146,0.168829");
}
}
}
}
