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
capacitance : 0.00248371;
rise_capacitance : 0.00248371;
fall_capacitance : 0.0024837;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00241052;
rise_capacitance : 0.00242639;
fall_capacitance : 0.00239466;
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
values("0.0287931,0.0354665,0.0521734,0.0945668,0.149709,0.204687,0.349256,0.493748,1.25444", "0.0337962,0.0404363,0.05732,0.100116,0.155484,0.210572,0.355269,0.499811,1.26057", "0.0471388,0.0535133,0.0701731,0.113153,0.168805,0.22407,0.368994,0.513644,1.27459", "0.061257,0.0690746,0.0858462,0.128632,0.184365,0.239731,0.384838,0.529582,1.29067", "0.0730894,0.0824393,0.101906,0.144422,0.20011,0.255513,0.400726,0.545545,1.30679", "0.0959777,0.108387,0.133974,0.181475,0.236898,0.292241,0.437526,0.582441,1.34393", "0.1153,0.130316,0.161207,0.21778,0.274117,0.329321,0.474524,0.619456,1.38109", "0.152831,0.172749,0.213894,0.2888,0.358876,0.415571,0.560354,0.705178,1.46689", "0.185097,0.208903,0.258465,0.348988,0.433208,0.499944,0.646717,0.791317,1.55283", "0.249942,0.280555,0.345302,0.465437,0.577379,0.665469,0.844761,0.990896,1.75144", "0.307896,0.343691,0.420133,0.564116,0.69935,0.805744,1.02111,1.18925,1.9506");
}
cell_fall (ital_delay_13_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0223646,0.0270044,0.0329639,0.0388417,0.0541593,0.0693866,0.109357,0.149273,0.254312,0.359327,0.912293", "0.0262906,0.0310098,0.0370643,0.0430156,0.0584563,0.073752,0.113809,0.153762,0.258845,0.36388,0.916858", "0.0351292,0.0407948,0.0471311,0.0531062,0.0686443,0.0840203,0.124203,0.164221,0.26938,0.374448,0.927493", "0.0416565,0.0489841,0.0572493,0.0644871,0.0806923,0.0960681,0.136296,0.176352,0.281567,0.386662,0.939735", "0.0462101,0.0549222,0.0647372,0.0733179,0.0923458,0.108295,0.148488,0.18855,0.293789,0.398891,0.95202", "0.052761,0.0641173,0.0768868,0.0880303,0.112652,0.13313,0.176917,0.21689,0.322075,0.427178,0.980321", "0.0562013,0.0697555,0.0849871,0.098266,0.12756,0.151864,0.203486,0.245509,0.350518,0.455568,1.00865", "0.0580812,0.0757509,0.0956269,0.112956,0.15114,0.182741,0.249549,0.303382,0.416624,0.521384,1.07408", "0.0553462,0.076341,0.1,0.120653,0.166188,0.20386,0.283351,0.347197,0.479909,0.5877,1.13974", "0.0489633,0.0732018,0.100566,0.12449,0.177319,0.22106,0.313287,0.387245,0.54037,0.662455,1.21562", "0.04034,0.067406,0.0980026,0.124788,0.184035,0.233141,0.336735,0.419726,0.591197,0.727438,1.29176", "0.0301469,0.0597428,0.0932365,0.122591,0.187605,0.241575,0.355497,0.446749,0.635038,0.784311,1.36808", "0.0187832,0.0506777,0.0868152,0.118505,0.188802,0.247231,0.370671,0.469586,0.673486,0.834911,1.44466");
}
rise_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0239371,0.0325041,0.0550621,0.114453,0.192644,0.27084,0.476717,0.682627,1.76689", "0.0239371,0.0325042,0.0550618,0.114453,0.192645,0.27084,0.476717,0.682631,1.76688", "0.0262674,0.0335638,0.0550615,0.114453,0.192648,0.270836,0.476717,0.682613,1.76696", "0.0332383,0.0390419,0.0574649,0.114453,0.192646,0.270836,0.476728,0.68261,1.76685", "0.0404123,0.046584,0.062534,0.115218,0.192644,0.270836,0.476717,0.682613,1.76695", "0.0542929,0.0621559,0.0790564,0.123504,0.194193,0.270839,0.476729,0.682627,1.76693", "0.0664961,0.0758024,0.0954051,0.136899,0.201288,0.273158,0.476732,0.68263,1.76688", "0.0903187,0.102804,0.128253,0.176133,0.230062,0.292528,0.479617,0.68262,1.76693", "0.110341,0.125668,0.156659,0.212974,0.26835,0.323231,0.494555,0.686163,1.76685", "0.148971,0.169543,0.211703,0.286535,0.356251,0.413341,0.557454,0.725797,1.76685", "0.182207,0.206695,0.257896,0.349508,0.433023,0.499517,0.642686,0.791879,1.76985");
}
fall_transition (ital_delay_13_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0172306,0.0230872,0.0307899,0.0384881,0.0587479,0.0790021,0.132324,0.185644,0.326043,0.466442,1.20585", "0.0172295,0.0230735,0.0307867,0.0384872,0.058748,0.0790021,0.132325,0.185644,0.326043,0.466448,1.20585", "0.0224765,0.0267897,0.0330856,0.039839,0.058875,0.0790003,0.132325,0.185644,0.326043,0.466447,1.20587", "0.0287028,0.0341087,0.04025,0.045878,0.062449,0.0806218,0.132323,0.185645,0.326043,0.466451,1.20585", "0.0343784,0.0403769,0.047383,0.0537646,0.0687495,0.0852328,0.133542,0.185643,0.326046,0.466443,1.20587", "0.046164,0.053505,0.0618908,0.069382,0.0866844,0.101741,0.143508,0.190495,0.326042,0.466446,1.20588", "0.0565521,0.0651578,0.0748544,0.0834127,0.10286,0.119769,0.159192,0.201807,0.328729,0.466444,1.20587", "0.0772375,0.0884082,0.100847,0.111668,0.135727,0.15612,0.20142,0.240569,0.350954,0.4759,1.20583", "0.0952412,0.10857,0.123385,0.136218,0.164471,0.188083,0.23953,0.283105,0.386168,0.500173,1.20583", "0.114039,0.129501,0.146707,0.161599,0.194239,0.221281,0.279375,0.327732,0.435075,0.539263,1.20787", "0.131465,0.14879,0.16811,0.184842,0.22147,0.251698,0.316016,0.368942,0.484661,0.585952,1.2201", "0.147924,0.166917,0.188134,0.206536,0.246825,0.280003,0.350235,0.407514,0.531262,0.636455,1.24086", "0.163652,0.184171,0.207126,0.227063,0.270723,0.306675,0.382493,0.443969,0.575445,0.686067,1.2682");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0377702,0.0441128,0.0604281,0.102592,0.157689,0.21266,0.357235,0.501733,1.26245", "0.0430828,0.0494961,0.065955,0.108309,0.163506,0.218526,0.363157,0.507679,1.26844", "0.0564327,0.0628193,0.0793069,0.121824,0.177162,0.232265,0.377004,0.521574,1.28242", "0.0724797,0.0788023,0.0951775,0.137662,0.193054,0.248208,0.39303,0.537645,1.29857", "0.0868401,0.0943919,0.111302,0.153671,0.209052,0.264223,0.409093,0.55374,1.31473", "0.114761,0.124668,0.14653,0.190961,0.246202,0.30134,0.446229,0.590912,1.35199", "0.138386,0.150325,0.176602,0.228266,0.283613,0.338663,0.483486,0.628163,1.38929", "0.1841,0.199952,0.234856,0.302996,0.369549,0.425203,0.569714,0.714283,1.47534", "0.222961,0.242019,0.284132,0.366383,0.446236,0.510717,0.656304,0.80068,1.56152", "0.299579,0.324412,0.379831,0.489072,0.595061,0.680037,0.855317,1.00061,1.76051", "0.366683,0.395957,0.461795,0.593012,0.721025,0.823588,1.03398,1.19973,1.95995");
}
cell_fall (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0263067,0.0308656,0.0367616,0.0426006,0.0578654,0.0730675,0.11301,0.152914,0.257944,0.362954,0.915909", "0.0303437,0.0349854,0.0409641,0.0468625,0.0622217,0.0774748,0.117481,0.157413,0.262471,0.367493,0.920462", "0.0384093,0.0435739,0.0497632,0.0557334,0.0712276,0.0865677,0.126695,0.166685,0.271815,0.376861,0.92989", "0.0505844,0.0576388,0.0658383,0.0732749,0.0909023,0.106963,0.147372,0.187509,0.292817,0.397941,0.951074", "0.0588482,0.0680778,0.0786106,0.0879351,0.109118,0.127632,0.170927,0.211281,0.316854,0.422097,0.975405", "0.0638029,0.0749705,0.0876384,0.0987712,0.12365,0.144785,0.192413,0.234839,0.340759,0.446162,0.999714", "0.0684194,0.0834465,0.100389,0.115182,0.147851,0.175016,0.233395,0.28251,0.395408,0.501268,1.05551", "0.0676401,0.0859795,0.106598,0.12455,0.164023,0.196626,0.265645,0.321976,0.446127,0.555923,1.11116", "0.0629021,0.0846016,0.108958,0.130134,0.176582,0.21481,0.295161,0.359817,0.497598,0.615547,1.17508", "0.055543,0.0802339,0.107931,0.131999,0.184736,0.228068,0.318824,0.391363,0.54316,0.669501,1.23875", "0.0360208,0.0658609,0.0993588,0.128482,0.192295,0.244689,0.354108,0.441045,0.620133,0.764183,1.36526");
}
rise_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00131655,0.00346659,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0316418,0.0402521,0.0628881,0.122414,0.200715,0.27898,0.484985,0.690944,1.77537", "0.0316418,0.040252,0.0628881,0.122414,0.200715,0.27898,0.484985,0.690944,1.77538", "0.0322028,0.0403575,0.062888,0.122414,0.200715,0.27898,0.484984,0.690943,1.77539", "0.0366413,0.0437602,0.0640093,0.122415,0.200715,0.27898,0.484984,0.690944,1.77538", "0.043236,0.0494648,0.0677705,0.122724,0.200715,0.278979,0.484985,0.690943,1.77538", "0.0574574,0.0650316,0.0816743,0.129448,0.201721,0.278979,0.484985,0.690945,1.77537", "0.0700294,0.0788681,0.0980619,0.141392,0.207865,0.280723,0.484985,0.690944,1.77538", "0.0950669,0.106672,0.131188,0.178676,0.234597,0.298547,0.487398,0.690938,1.77537", "0.116337,0.13051,0.160087,0.215589,0.271163,0.327813,0.501432,0.694035,1.77538", "0.156965,0.176281,0.216444,0.289582,0.358893,0.415943,0.562389,0.732254,1.77537", "0.190857,0.214417,0.263726,0.353166,0.435899,0.502197,0.645922,0.79696,1.77805");
}
fall_transition (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.5");
index_2("5e-4,0.00131655,0.00239157,0.00346659,0.00629723,0.00912787,0.0165812,0.0240345,0.0436599,0.0632852,0.166636");
values("0.0172364,0.0230891,0.0307904,0.0384882,0.058748,0.0790019,0.132325,0.185645,0.326046,0.466447,1.20585", "0.0172662,0.0230985,0.0307927,0.0384887,0.058748,0.0790019,0.132325,0.185644,0.326043,0.466443,1.20585", "0.0197181,0.0248381,0.031909,0.0391764,0.0588226,0.079004,0.132325,0.185645,0.326047,0.466442,1.20587", "0.0286637,0.0339524,0.0406547,0.0472175,0.0642999,0.082535,0.133214,0.185667,0.326046,0.466443,1.20585", "0.0385291,0.0444689,0.0516975,0.0585424,0.0757622,0.0924973,0.138925,0.188759,0.326075,0.466444,1.20585", "0.0476247,0.0542827,0.0622255,0.0695838,0.0875163,0.104531,0.148416,0.195355,0.328152,0.466489,1.20587", "0.0665812,0.0747434,0.0843121,0.0929883,0.113336,0.131711,0.176562,0.219911,0.341346,0.472872,1.20583", "0.0837834,0.0932072,0.104222,0.114136,0.137016,0.157182,0.204525,0.248665,0.363214,0.48736,1.20583", "0.102245,0.112888,0.125358,0.136565,0.162217,0.18448,0.235368,0.281242,0.395505,0.511609,1.20845", "0.119657,0.131343,0.145098,0.157473,0.185709,0.210007,0.264626,0.312711,0.429084,0.54196,1.21647", "0.152089,0.16557,0.181569,0.196012,0.228943,0.257075,0.319065,0.372101,0.494941,0.609458,1.24543");
}
}
}
}
