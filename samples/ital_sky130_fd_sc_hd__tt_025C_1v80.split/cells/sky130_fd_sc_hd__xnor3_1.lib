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
capacitance : 0.00257446;
rise_capacitance : 0.00257498;
fall_capacitance : 0.00257394;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00595069;
rise_capacitance : 0.0059564;
fall_capacitance : 0.00594497;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00351862;
rise_capacitance : 0.0035207;
fall_capacitance : 0.00351653;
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
values("0.307954,0.317987,0.339951,0.387155,0.495337,0.766435,1.46816", "0.313319,0.323352,0.345317,0.39252,0.500703,0.7718,1.47352", "0.326424,0.336457,0.358421,0.405625,0.513808,0.784905,1.48663", "0.357886,0.367919,0.389885,0.437089,0.545271,0.816369,1.51809", "0.431746,0.441781,0.463748,0.510954,0.619134,0.890234,1.59197", "0.577081,0.587169,0.609224,0.656526,0.764748,1.03586,1.73762", "0.820036,0.830331,0.852747,0.900526,1.00915,1.28039,1.98221");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.327661,0.34048,0.364591,0.406155,0.479892,0.62333,0.941175", "0.332444,0.345264,0.369373,0.410938,0.484676,0.628114,0.945959", "0.343569,0.356388,0.380497,0.422064,0.495802,0.639239,0.957084", "0.36908,0.381898,0.406008,0.447573,0.521314,0.664753,0.982597", "0.41573,0.428546,0.452649,0.494205,0.567955,0.711407,1.02926", "0.481497,0.494324,0.518436,0.56,0.633807,0.777321,1.0952", "0.555069,0.567936,0.592102,0.633729,0.707618,0.851232,1.16916");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367038,0.0456847,0.0672126,0.120522,0.261868,0.642322,1.64125", "0.0367036,0.0456843,0.0672129,0.120521,0.261867,0.642324,1.64129", "0.036704,0.0456845,0.0672139,0.120522,0.261864,0.64232,1.64125", "0.0367057,0.0456857,0.0672145,0.120523,0.261866,0.64232,1.64129", "0.0367133,0.0456944,0.0672225,0.12053,0.26187,0.642322,1.64125", "0.0369798,0.0459711,0.0675022,0.120774,0.262005,0.64236,1.64122", "0.0379462,0.0470059,0.0686148,0.121858,0.26275,0.642515,1.64119");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0624268,0.0667469,0.0760193,0.0990362,0.157147,0.300378,0.680586", "0.0624265,0.0667472,0.0760214,0.0990368,0.157146,0.300377,0.680577", "0.0624266,0.0667478,0.0760213,0.0990377,0.157146,0.300372,0.680586", "0.0624282,0.0667476,0.0760202,0.0990369,0.157145,0.300377,0.680593", "0.0624389,0.0667615,0.0760422,0.0990622,0.157161,0.300379,0.680581", "0.0626138,0.0669337,0.0762074,0.0992139,0.157272,0.300433,0.6806", "0.063141,0.0674372,0.0766592,0.0995578,0.157469,0.300531,0.680618");
}
}
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.172832,0.182497,0.203907,0.250787,0.359591,0.631077,1.33263", "0.177617,0.187282,0.208692,0.255572,0.364377,0.635865,1.33744", "0.188446,0.198111,0.219521,0.266398,0.375201,0.646698,1.34827", "0.212732,0.2224,0.243809,0.290672,0.399455,0.670978,1.37262", "0.260972,0.270699,0.292166,0.339038,0.447784,0.719344,1.42111", "0.337569,0.348286,0.371444,0.420364,0.530381,0.802069,1.50393", "0.431988,0.445356,0.473035,0.527519,0.641392,0.913908,1.61601");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.295163,0.308297,0.332415,0.373097,0.444746,0.585236,0.900846", "0.300594,0.313728,0.337847,0.37853,0.450181,0.59067,0.90628", "0.313848,0.326981,0.351098,0.39178,0.463434,0.603926,0.919536", "0.345386,0.358514,0.382616,0.423279,0.494939,0.635449,0.95107", "0.418739,0.43191,0.456048,0.496729,0.56845,0.70905,1.02472", "0.500846,0.514272,0.53872,0.579633,0.651536,0.792292,1.10804", "0.577084,0.59119,0.616433,0.657915,0.730152,0.871126,1.18696", "0.852587,0.871951,0.904316,0.952548,1.03065,1.17674,1.495");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0348061,0.0437349,0.0654637,0.119825,0.262526,0.642489,1.64078", "0.0348058,0.0437349,0.0654635,0.119825,0.262526,0.642494,1.64079", "0.0348118,0.0437419,0.0654711,0.119838,0.262537,0.642507,1.64078", "0.0348447,0.0437747,0.0655104,0.119896,0.262603,0.642523,1.6408", "0.0353678,0.0442429,0.0658838,0.120162,0.262761,0.642568,1.64079", "0.039987,0.0491239,0.0708847,0.124374,0.264856,0.642889,1.64078", "0.0522009,0.0620695,0.0841468,0.135768,0.271055,0.64471,1.64117");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0694185,0.0715914,0.0776685,0.0974217,0.153023,0.295293,0.67723", "0.0694202,0.0715934,0.0776698,0.0974212,0.153022,0.295292,0.67723", "0.0694201,0.0715943,0.0776731,0.0974261,0.153024,0.295294,0.67723", "0.0694154,0.0715949,0.0776909,0.0974575,0.153046,0.2953,0.677228", "0.0700476,0.0721609,0.0781564,0.0977894,0.153216,0.295362,0.677258", "0.07329,0.0748622,0.080004,0.0988092,0.153714,0.295569,0.677309", "0.0805644,0.0809981,0.0840152,0.100797,0.154617,0.295959,0.677404", "0.120304,0.119439,0.11529,0.120352,0.167482,0.304621,0.680648");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.210389,0.220396,0.242305,0.289407,0.397427,0.668439,1.37023", "0.215427,0.22543,0.247334,0.29443,0.402447,0.673455,1.3752", "0.228769,0.238766,0.260661,0.307747,0.415758,0.686757,1.38853", "0.261353,0.271344,0.293227,0.340301,0.448305,0.719288,1.42104", "0.330591,0.340585,0.362472,0.409545,0.517541,0.788503,1.49026", "0.445029,0.455031,0.47691,0.523902,0.631791,0.902776,1.60453", "0.631792,0.641911,0.663987,0.711256,0.819293,1.08989,1.79128");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.224879,0.237292,0.260752,0.301612,0.374757,0.517751,0.835348", "0.230311,0.242726,0.266187,0.307041,0.380186,0.523183,0.840782", "0.241092,0.253501,0.276947,0.317777,0.390906,0.5339,0.851502", "0.262838,0.275192,0.29855,0.339277,0.412345,0.555323,0.872926", "0.315571,0.327707,0.350788,0.391323,0.464341,0.607337,0.924969", "0.366112,0.378099,0.400934,0.44114,0.513682,0.656043,0.973501", "0.388101,0.400178,0.423167,0.463598,0.53649,0.679202,0.995922");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.036633,0.0456008,0.0671167,0.120431,0.261812,0.642309,1.64123", "0.0366153,0.0455827,0.0670989,0.120414,0.261807,0.642308,1.64121", "0.0365869,0.0455534,0.0670683,0.12039,0.261792,0.642313,1.6413", "0.0365525,0.0455181,0.0670324,0.120355,0.261771,0.642308,1.6412", "0.0365789,0.0455415,0.0670513,0.120367,0.261774,0.642305,1.64129", "0.0366671,0.0456116,0.0670618,0.120231,0.261721,0.642338,1.64122", "0.0373284,0.0462862,0.0677558,0.120916,0.261841,0.641645,1.64085");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0608548,0.0649245,0.0741443,0.0975666,0.156162,0.299708,0.680288", "0.0608443,0.0649146,0.074139,0.0975709,0.156166,0.299708,0.680269", "0.0607178,0.0647993,0.0740533,0.097531,0.156153,0.2997,0.68028", "0.0601155,0.0642681,0.073677,0.0973452,0.156073,0.299665,0.680263", "0.0584933,0.0629624,0.0728593,0.0969514,0.155876,0.299557,0.680217", "0.0577349,0.0621989,0.0721086,0.0961522,0.154782,0.298574,0.679918", "0.0582552,0.0627392,0.0726761,0.0967741,0.155545,0.298754,0.678103");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.139909,0.149574,0.170811,0.21692,0.324207,0.594997,1.29654", "0.14512,0.154789,0.176032,0.222149,0.329449,0.600249,1.30175", "0.15532,0.165001,0.186261,0.232389,0.339698,0.610522,1.31203", "0.175477,0.18516,0.206416,0.252496,0.359744,0.630608,1.33223", "0.218784,0.228695,0.250284,0.296477,0.403583,0.67449,1.37631", "0.282501,0.293461,0.316504,0.364206,0.472272,0.743652,1.44558", "0.322463,0.334977,0.360272,0.410028,0.518762,0.790423,1.49274", "0.343903,0.357889,0.385688,0.437973,0.547806,0.819188,1.52206");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.268402,0.281147,0.305163,0.34665,0.420343,0.563764,0.88161", "0.273036,0.285783,0.309803,0.351296,0.424994,0.568417,0.886261", "0.285079,0.297821,0.321836,0.36333,0.437038,0.580465,0.89831", "0.315065,0.327798,0.351794,0.393263,0.466979,0.610429,0.928286", "0.38434,0.397036,0.420959,0.462345,0.536057,0.679569,0.99747", "0.46081,0.473512,0.497435,0.538812,0.61256,0.756152,1.07411", "0.532738,0.546293,0.57134,0.613599,0.687872,0.831785,1.14986", "0.785424,0.803951,0.837153,0.889017,0.972904,1.1253,1.448");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.035124,0.0438127,0.064848,0.117883,0.260148,0.64168,1.64076", "0.0351568,0.0438454,0.0648793,0.117908,0.260158,0.641684,1.64072", "0.0352099,0.0439008,0.0649368,0.117961,0.260185,0.641683,1.64073", "0.035155,0.0438682,0.0649504,0.118026,0.260235,0.641697,1.64076", "0.0366219,0.0453094,0.0661233,0.118583,0.26028,0.641671,1.64077", "0.0428486,0.0511267,0.0710945,0.122187,0.262464,0.642393,1.64073", "0.0506512,0.0589113,0.077989,0.126685,0.263967,0.643438,1.6413", "0.057571,0.066314,0.0853175,0.132028,0.265984,0.643933,1.64186");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0618062,0.0662066,0.0756319,0.0988261,0.157049,0.300333,0.680567", "0.0618067,0.0662077,0.0756341,0.0988261,0.157047,0.30033,0.680566", "0.0618055,0.0662083,0.0756368,0.0988317,0.157046,0.300329,0.680572", "0.0617977,0.0662051,0.07565,0.0988628,0.157067,0.300334,0.680569", "0.0616227,0.066074,0.0756182,0.0989285,0.157125,0.300348,0.680574", "0.062093,0.0665025,0.075984,0.0991997,0.15728,0.300405,0.68058", "0.0684354,0.0722903,0.0804216,0.101788,0.158553,0.300982,0.680747", "0.0967777,0.10225,0.109967,0.126847,0.178578,0.315542,0.686983");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.149608,0.159326,0.180824,0.227491,0.335238,0.606198,1.30794", "0.154499,0.164217,0.185715,0.232386,0.340132,0.611087,1.31281", "0.167601,0.17732,0.19882,0.245499,0.353244,0.624173,1.3259", "0.199653,0.209371,0.230875,0.277576,0.385324,0.6562,1.35792", "0.26743,0.277122,0.29861,0.345315,0.453039,0.723872,1.42555", "0.378994,0.388576,0.409923,0.456509,0.563945,0.834754,1.53645", "0.557298,0.566816,0.588133,0.635002,0.743152,1.01365,1.71476");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.150577,0.162115,0.184375,0.224046,0.296269,0.438724,0.756142", "0.155639,0.167183,0.189451,0.229134,0.301372,0.443838,0.761262", "0.166388,0.177895,0.200108,0.239742,0.311963,0.454428,0.771854", "0.187661,0.198727,0.220354,0.2595,0.331434,0.473749,0.791139", "0.234637,0.24391,0.2631,0.299981,0.37037,0.511831,0.828977", "0.272722,0.281888,0.300721,0.336954,0.406342,0.546031,0.861994", "0.293107,0.302203,0.320946,0.357155,0.426797,0.567411,0.882832");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0349779,0.0440468,0.0657812,0.119467,0.261348,0.642233,1.6413", "0.03498,0.0440476,0.0657794,0.11946,0.261346,0.642243,1.64131", "0.0349804,0.0440464,0.0657748,0.119453,0.261344,0.642235,1.64125", "0.0349659,0.0440312,0.0657567,0.119432,0.261336,0.642234,1.64131", "0.0347732,0.0438714,0.0656586,0.119394,0.261329,0.642238,1.64133", "0.0345548,0.0436447,0.0654759,0.119185,0.260999,0.642217,1.6413", "0.0351412,0.0441072,0.0660154,0.120181,0.261784,0.641403,1.64062");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0520798,0.0572521,0.0684262,0.0941967,0.154459,0.298941,0.680049", "0.0521009,0.0572717,0.0684502,0.0942206,0.154477,0.298944,0.680054", "0.0516904,0.0569141,0.0682024,0.094093,0.154411,0.298911,0.680042", "0.0484367,0.0540921,0.0661298,0.0928313,0.153701,0.298556,0.679933", "0.0394046,0.0454318,0.058745,0.0875972,0.150467,0.296909,0.679439", "0.0386048,0.0445144,0.0575879,0.0860382,0.148293,0.293931,0.67796", "0.0380196,0.0440009,0.0572461,0.0860521,0.148988,0.295073,0.675613");
}
}
timing () {
related_pin : "C";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0796528,0.0890165,0.109893,0.155597,0.262265,0.532493,1.23366", "0.0838732,0.0932259,0.114075,0.159772,0.266473,0.536704,1.23785", "0.0940269,0.103289,0.123961,0.169524,0.276323,0.546674,1.2479", "0.116118,0.125197,0.145617,0.191,0.29792,0.568568,1.26995", "0.147722,0.156812,0.177285,0.223236,0.330992,0.601873,1.3035", "0.168987,0.178504,0.199222,0.244961,0.35314,0.624938,1.32671", "0.181607,0.191881,0.213301,0.259236,0.367039,0.639847,1.34162", "0.193167,0.205214,0.229163,0.276437,0.384049,0.656268,1.35952", "0.191458,0.20489,0.231447,0.28099,0.388904,0.660493,1.36471");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.133089,0.142357,0.161459,0.198067,0.268008,0.409209,0.726339", "0.136369,0.14557,0.164585,0.201112,0.270986,0.412143,0.729257", "0.146456,0.15553,0.174336,0.21065,0.280374,0.421436,0.738518", "0.174094,0.182926,0.20132,0.237203,0.30665,0.447558,0.764591", "0.243534,0.252013,0.269641,0.304509,0.373158,0.51363,0.830539", "0.366033,0.376684,0.397807,0.435557,0.505225,0.647066,0.964445", "0.471476,0.483808,0.508374,0.55147,0.6244,0.767143,1.08791", "0.560623,0.574126,0.601195,0.648784,0.72659,0.87065,1.19226");
}
rise_transition (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0321777,0.0409487,0.0623273,0.116246,0.259565,0.641645,1.6408", "0.0321174,0.0408969,0.0622945,0.116232,0.259559,0.641645,1.6408", "0.0319129,0.0407426,0.0622288,0.116223,0.259557,0.641677,1.64082", "0.0320117,0.0407746,0.0622443,0.11624,0.259551,0.641675,1.64079", "0.0339028,0.0423562,0.0637608,0.118288,0.260802,0.641738,1.64084", "0.0379029,0.0455387,0.0655386,0.118909,0.262478,0.64284,1.64088", "0.0422453,0.0495004,0.0682698,0.11997,0.262887,0.643978,1.64086", "0.0508819,0.0584615,0.0759308,0.123873,0.263428,0.645381,1.64252", "0.0576666,0.066036,0.0837592,0.129018,0.26482,0.645238,1.64361");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367241,0.0429287,0.0565228,0.0858701,0.149547,0.29667,0.67949", "0.036456,0.0426526,0.0562556,0.0856465,0.149391,0.296591,0.679456", "0.035921,0.0421105,0.0557444,0.0852176,0.149086,0.296422,0.679411", "0.0348546,0.0410629,0.0547956,0.0844293,0.148497,0.296093,0.679316", "0.0349861,0.0406019,0.0534972,0.0827229,0.147032,0.295236,0.679034", "0.0474687,0.0536144,0.0657359,0.0906721,0.151151,0.297945,0.679883", "0.0572284,0.064532,0.0785021,0.103233,0.157892,0.302739,0.684516", "0.0643082,0.0725258,0.0882455,0.114855,0.166812,0.30566,0.688259");
}
}
}
}
