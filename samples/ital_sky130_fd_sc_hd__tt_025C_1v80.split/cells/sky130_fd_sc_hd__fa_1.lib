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
capacitance : 0.00741128;
rise_capacitance : 0.00743701;
fall_capacitance : 0.00738555;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00639925;
rise_capacitance : 0.00639694;
fall_capacitance : 0.00640157;
}
pin ("CIN") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00483437;
rise_capacitance : 0.00483517;
fall_capacitance : 0.00483356;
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
values("0.137962,0.147119,0.167367,0.212374,0.320374,0.59604,1.30745", "0.142665,0.151775,0.171945,0.21682,0.32468,0.600339,1.31171", "0.152239,0.161349,0.181519,0.226384,0.334143,0.60984,1.32095", "0.172489,0.181592,0.201735,0.246518,0.354206,0.629986,1.34117", "0.213869,0.223357,0.244145,0.289314,0.396978,0.672855,1.38422", "0.277418,0.287907,0.310165,0.35715,0.466381,0.743276,1.4548", "0.321458,0.333325,0.357614,0.406546,0.51635,0.794015,1.50632", "0.349255,0.362225,0.388231,0.439326,0.550084,0.827479,1.54093");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.405621,0.418538,0.444342,0.491165,0.573484,0.726943,1.0523", "0.407344,0.420265,0.446084,0.492926,0.575259,0.728722,1.05408", "0.413991,0.426897,0.452697,0.499532,0.581869,0.73534,1.0607", "0.433432,0.446327,0.472106,0.518906,0.601212,0.754678,1.08004", "0.487038,0.499934,0.525708,0.572486,0.654743,0.808204,1.13358", "0.619889,0.632754,0.658483,0.705192,0.787409,0.940912,1.26635", "0.881302,0.896103,0.925458,0.977708,1.06672,1.22703,1.55584");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0334037,0.0416453,0.0622092,0.116059,0.262275,0.650408,1.66086", "0.0330911,0.0413369,0.0618905,0.115655,0.262259,0.650375,1.66083", "0.033091,0.0413367,0.0618907,0.115657,0.261853,0.650251,1.66051", "0.033084,0.0413343,0.0618988,0.115677,0.261862,0.650245,1.66052", "0.0351456,0.0434664,0.0637803,0.116711,0.262066,0.650233,1.66048", "0.0406696,0.0488076,0.0687767,0.120962,0.265407,0.651504,1.66049", "0.0477443,0.0558347,0.0750862,0.125231,0.26685,0.653356,1.66141", "0.0534132,0.0616425,0.0805268,0.130088,0.268689,0.654167,1.66269");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0587729,0.0660762,0.0811343,0.110885,0.173544,0.316046,0.694504", "0.0587698,0.0660724,0.0811306,0.11088,0.173538,0.316035,0.694482", "0.0587689,0.0660726,0.0811297,0.11088,0.173539,0.316034,0.69448", "0.0587673,0.0660714,0.0811286,0.110882,0.173548,0.316037,0.694478", "0.0587579,0.066063,0.0811231,0.110893,0.173578,0.316049,0.694478", "0.0589378,0.0662568,0.0813413,0.111119,0.173749,0.316106,0.694483", "0.0718848,0.0797744,0.095695,0.125994,0.188084,0.327421,0.699009");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.127919,0.137078,0.157326,0.202323,0.310283,0.585979,1.29743", "0.132606,0.141764,0.16201,0.207005,0.314971,0.590653,1.30206", "0.143183,0.15234,0.172584,0.217565,0.325525,0.601225,1.31262", "0.167652,0.176796,0.196999,0.241873,0.349738,0.625511,1.33699", "0.219816,0.229214,0.249769,0.294742,0.402481,0.678338,1.39003", "0.291463,0.302162,0.324444,0.371053,0.479737,0.756053,1.46786", "0.337283,0.349756,0.374603,0.423344,0.53244,0.809176,1.5214", "0.36431,0.378342,0.405906,0.457276,0.567204,0.843589,1.55653");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.372305,0.385225,0.411038,0.457873,0.540269,0.693703,1.0191", "0.374909,0.387825,0.413639,0.460479,0.542875,0.696293,1.02164", "0.382174,0.395075,0.42087,0.467698,0.550095,0.703512,1.02886", "0.404556,0.41745,0.443225,0.490022,0.572393,0.725807,1.05115", "0.467635,0.480525,0.506296,0.553064,0.635387,0.788796,1.11415", "0.625981,0.638847,0.664566,0.711248,0.793514,0.946955,1.27237", "0.945968,0.961582,0.992378,1.04622,1.13556,1.29434,1.62141");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0334049,0.0416469,0.062212,0.116069,0.262311,0.650425,1.6609", "0.0334012,0.0416426,0.0622058,0.116058,0.26229,0.650386,1.66082", "0.0333969,0.0416383,0.0622016,0.116056,0.262284,0.650372,1.6608", "0.03336,0.0416069,0.0621872,0.116061,0.262282,0.650364,1.6608", "0.0353628,0.0434762,0.0636257,0.11672,0.262375,0.650338,1.66076", "0.0432717,0.050823,0.069744,0.120922,0.264828,0.651147,1.66082", "0.052096,0.0597588,0.0776895,0.12585,0.266376,0.652503,1.66144", "0.0596211,0.0678906,0.0858117,0.131585,0.268329,0.653198,1.66238");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0587704,0.0660786,0.0811454,0.110968,0.173669,0.316038,0.694561", "0.0587558,0.0660626,0.0811278,0.110945,0.173635,0.315986,0.694466", "0.0587517,0.0660592,0.0811228,0.11094,0.173627,0.315972,0.694446", "0.058749,0.0660559,0.08112,0.11094,0.17363,0.315968,0.694438", "0.0587382,0.0660467,0.081115,0.110954,0.173662,0.315978,0.694434", "0.0587953,0.0661287,0.081247,0.111139,0.173827,0.316034,0.694439", "0.0780455,0.0860235,0.101727,0.130399,0.189026,0.325064,0.697126");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.122186,0.131295,0.151644,0.197644,0.305727,0.581119,1.29234", "0.126818,0.135927,0.156248,0.202247,0.310344,0.585743,1.29695", "0.137422,0.146531,0.166807,0.212774,0.320865,0.596299,1.30752", "0.162032,0.171124,0.191264,0.237094,0.345117,0.620684,1.332", "0.212826,0.222242,0.242866,0.288311,0.396343,0.672034,1.38354", "0.280751,0.291532,0.313917,0.360685,0.470214,0.746576,1.45812", "0.323197,0.335827,0.360914,0.409863,0.520463,0.797289,1.5093", "0.347289,0.361519,0.389433,0.441128,0.553332,0.829899,1.54262");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.341209,0.353896,0.379283,0.425526,0.508049,0.661819,0.987418", "0.343997,0.356682,0.38207,0.428323,0.510857,0.664632,0.990232", "0.352034,0.364705,0.390076,0.436316,0.518852,0.672631,0.998233", "0.376087,0.388751,0.414105,0.460317,0.54283,0.696605,1.02221", "0.44111,0.453771,0.479115,0.525294,0.607757,0.761528,1.08715", "0.600837,0.613455,0.63873,0.684817,0.767233,0.921019,1.24669", "0.911161,0.926796,0.957695,1.01191,1.10261,1.26263,1.59042");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0330839,0.0413302,0.0642248,0.11738,0.262152,0.650148,1.66051", "0.0330843,0.0413306,0.0642249,0.117381,0.262151,0.65015,1.66055", "0.0330832,0.0413297,0.0642274,0.11739,0.262154,0.650147,1.6605", "0.0330643,0.0413205,0.0642869,0.117455,0.262179,0.650133,1.6605", "0.0354482,0.0436098,0.0637774,0.118788,0.262495,0.65011,1.66043", "0.0437324,0.0512584,0.0700856,0.124525,0.265936,0.651146,1.66038", "0.0528618,0.0605555,0.0784062,0.131471,0.268495,0.652704,1.66109", "0.0606049,0.068956,0.0868765,0.132306,0.271645,0.653536,1.66198");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130294,0.0033953,0.00884774,0.0230561,0.0600815,0.156565");
values("0.0571674,0.0644461,0.079471,0.109757,0.173742,0.31647,0.694604", "0.0571654,0.0644442,0.0794692,0.109755,0.173739,0.31647,0.694603", "0.0571629,0.0644419,0.079468,0.109756,0.173738,0.316466,0.694601", "0.0571593,0.0644398,0.0794655,0.109758,0.173744,0.316467,0.694604", "0.0571372,0.0644196,0.0794559,0.109778,0.173778,0.316472,0.694599", "0.0572994,0.064606,0.0796932,0.110053,0.173963,0.31649,0.694585", "0.0782101,0.08631,0.102289,0.131853,0.1915,0.327185,0.697936");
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
values("0.139658,0.149076,0.169853,0.215485,0.32309,0.595861,1.30241", "0.143813,0.15323,0.174007,0.219641,0.327255,0.60003,1.30658", "0.151799,0.161217,0.181993,0.227621,0.335234,0.608029,1.31458", "0.167743,0.177153,0.197907,0.243476,0.35105,0.623899,1.33051", "0.199381,0.209054,0.230222,0.276156,0.383771,0.656711,1.36345", "0.249616,0.26001,0.282302,0.329483,0.437986,0.711501,1.41842", "0.284553,0.295923,0.319681,0.368361,0.477456,0.751118,1.45848", "0.30441,0.316892,0.34235,0.392732,0.502619,0.776091,1.4839");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.454823,0.467659,0.493149,0.539076,0.620015,0.771485,1.0969", "0.456554,0.469398,0.494907,0.54086,0.621819,0.7733,1.09872", "0.464299,0.477125,0.502611,0.548555,0.629518,0.781008,1.10643", "0.485755,0.498569,0.524032,0.569939,0.65087,0.802351,1.12778", "0.536554,0.549368,0.574827,0.620723,0.701626,0.853097,1.17853", "0.649127,0.661899,0.687295,0.733125,0.813996,0.965511,1.291", "0.868839,0.882787,0.910408,0.959595,1.04475,1.20076,1.52903");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360072,0.0444239,0.0651929,0.118618,0.262751,0.647447,1.65304", "0.0360065,0.0444232,0.0651922,0.118618,0.26275,0.647438,1.65304", "0.0360056,0.0444223,0.0651914,0.118619,0.262752,0.647457,1.65304", "0.035994,0.0444173,0.0651996,0.118639,0.262759,0.647439,1.65304", "0.0375428,0.0459537,0.066621,0.119536,0.262995,0.647485,1.65305", "0.041727,0.0501099,0.0705081,0.122695,0.265079,0.648253,1.65305", "0.0474513,0.0556891,0.0755052,0.126267,0.266427,0.649136,1.65364", "0.0534467,0.061742,0.0810779,0.130273,0.2681,0.649547,1.65418");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0669902,0.0736384,0.0873542,0.115398,0.175879,0.318886,0.698463", "0.0669908,0.0736397,0.0873557,0.115399,0.175881,0.318883,0.698459", "0.0669899,0.0736389,0.0873541,0.115399,0.175883,0.318887,0.698461", "0.0669895,0.0736381,0.0873541,0.1154,0.175889,0.318892,0.698464", "0.0669802,0.0736293,0.0873469,0.115401,0.175902,0.318898,0.698462", "0.0668621,0.0735334,0.0873107,0.115454,0.175995,0.318959,0.698488", "0.0764954,0.0833877,0.097426,0.125646,0.185811,0.327095,0.702466");
}
}
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.566609,0.57622,0.596851,0.641584,0.748243,1.02083,1.72714", "0.56832,0.577932,0.598562,0.643296,0.749955,1.02254,1.72885", "0.574957,0.584568,0.605199,0.649932,0.756591,1.02918,1.73549", "0.594379,0.603989,0.62462,0.669353,0.776012,1.0486,1.75491", "0.647897,0.657509,0.67814,0.722875,0.829532,1.10212,1.80843", "0.780724,0.789762,0.810404,0.855141,0.961793,1.23437,1.94069", "1.05757,1.06748,1.08846,1.13339,1.23995,1.51255,2.21894");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.364859,0.374624,0.394303,0.430837,0.498147,0.633094,0.946454", "0.369608,0.379372,0.399048,0.43558,0.502891,0.637838,0.951198", "0.379114,0.38888,0.408554,0.445079,0.512386,0.647333,0.960694", "0.398314,0.408081,0.427753,0.464262,0.531552,0.666493,0.979854", "0.438064,0.447829,0.467496,0.503994,0.571277,0.706217,1.01958", "0.505636,0.515364,0.534942,0.571306,0.638548,0.773485,1.08685", "0.591105,0.600874,0.620528,0.656952,0.724091,0.858711,1.17117");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0398719,0.0470849,0.0659837,0.117615,0.261218,0.645747,1.65089", "0.0398714,0.0470845,0.0659833,0.117615,0.261217,0.645755,1.65087", "0.0398707,0.0470839,0.0659832,0.117615,0.261219,0.645752,1.65094", "0.0398716,0.047085,0.0659841,0.117615,0.261219,0.645751,1.65094", "0.0398793,0.0470923,0.0659893,0.117618,0.261221,0.645751,1.65094", "0.0352323,0.047157,0.0660372,0.117645,0.26123,0.645753,1.65087", "0.0420079,0.049002,0.0673988,0.118318,0.261362,0.645846,1.65095");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0459059,0.0514215,0.0632736,0.088639,0.145884,0.288962,0.679145", "0.0459056,0.0514214,0.0632744,0.08864,0.145884,0.288961,0.679147", "0.0459058,0.0514214,0.0632739,0.0886388,0.145884,0.288962,0.679141", "0.045907,0.0514223,0.063275,0.0886413,0.145886,0.288963,0.679148", "0.045914,0.0514294,0.0632829,0.0886508,0.14589,0.288964,0.679148", "0.0457408,0.0512203,0.0630242,0.0884517,0.145841,0.28896,0.679148", "0.0460878,0.0515795,0.0633775,0.0886395,0.145656,0.288231,0.677722");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.133921,0.143349,0.164148,0.209823,0.317512,0.590484,1.29735", "0.138078,0.147506,0.168305,0.21398,0.321676,0.594654,1.30152", "0.146972,0.1564,0.177198,0.222862,0.330553,0.603546,1.31041", "0.167189,0.176604,0.197367,0.242952,0.350589,0.623648,1.33059", "0.209029,0.21869,0.239847,0.285696,0.39332,0.666479,1.37361", "0.271661,0.282115,0.304369,0.351334,0.459728,0.733532,1.44088", "0.312916,0.324578,0.348514,0.396943,0.505618,0.779431,1.48737", "0.336813,0.349748,0.375664,0.425874,0.535133,0.808478,1.51696");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.436756,0.449639,0.475223,0.521311,0.602494,0.75436,1.08039", "0.438758,0.451648,0.477247,0.523354,0.604554,0.756432,1.08246", "0.447182,0.460062,0.485651,0.531758,0.612967,0.764854,1.0909", "0.469892,0.482769,0.508348,0.55444,0.63564,0.787543,1.1136", "0.525805,0.538689,0.564284,0.61039,0.6916,0.843538,1.16965", "0.657607,0.670506,0.696125,0.742288,0.823604,0.975748,1.30207", "0.924647,0.939009,0.967368,1.01755,1.10375,1.26096,1.59041");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360528,0.0444779,0.0652671,0.11874,0.262959,0.647773,1.6535", "0.0360502,0.044475,0.065264,0.118735,0.262958,0.647792,1.65349", "0.0360466,0.0444712,0.0652607,0.118737,0.26296,0.647785,1.6535", "0.0360176,0.0444509,0.0652573,0.118752,0.262971,0.647803,1.6535", "0.0376997,0.0461084,0.0667052,0.119613,0.263186,0.647844,1.65353", "0.0430942,0.0511456,0.0710163,0.122772,0.265349,0.648796,1.65366", "0.0502961,0.0580959,0.07694,0.126535,0.266409,0.649749,1.65442", "0.0570736,0.0650743,0.0833986,0.130897,0.267926,0.650006,1.65518");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0673992,0.0740692,0.0878199,0.115917,0.176501,0.319682,0.699528", "0.0674053,0.0740758,0.0878268,0.115924,0.176507,0.319688,0.699527", "0.0674158,0.0740869,0.0878395,0.115936,0.17652,0.319706,0.699548", "0.0674408,0.0741125,0.0878651,0.115965,0.176555,0.319738,0.699576", "0.0675064,0.0741804,0.0879375,0.116049,0.176651,0.319824,0.69964", "0.0678098,0.074506,0.0883109,0.116478,0.177088,0.320184,0.6999", "0.0800499,0.0869926,0.101016,0.128937,0.188602,0.329518,0.704592");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.530923,0.540532,0.561169,0.605921,0.712594,0.985185,1.69149", "0.533491,0.543099,0.563736,0.608487,0.71516,0.98775,1.69406", "0.540725,0.550333,0.57097,0.61572,0.722394,0.994984,1.70129", "0.56305,0.572658,0.593296,0.638048,0.74472,1.01731,1.72361", "0.625966,0.635576,0.656215,0.700968,0.80764,1.08023,1.78653", "0.783703,0.79332,0.813968,0.858726,0.965395,1.23798,1.9443", "1.12511,1.13506,1.15609,1.20105,1.30764,1.58026,2.28665");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.382451,0.392534,0.412759,0.450026,0.518212,0.654096,0.968199", "0.388311,0.398398,0.41863,0.455917,0.524136,0.660066,0.974239", "0.398022,0.408108,0.428337,0.465624,0.533859,0.669823,0.984058", "0.414404,0.42448,0.444686,0.481942,0.550165,0.686135,1.00038", "0.449069,0.459144,0.479346,0.516593,0.584821,0.720797,1.03505", "0.511162,0.521079,0.540986,0.577821,0.645681,0.781401,1.09554", "0.584376,0.594223,0.614019,0.650679,0.721257,0.862192,1.17827");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0395987,0.0469273,0.0659341,0.117624,0.26124,0.645768,1.6509", "0.0395951,0.0469239,0.0659319,0.117622,0.261238,0.645758,1.65089", "0.0395948,0.0469241,0.0659319,0.117623,0.26124,0.64576,1.65087", "0.0395967,0.0469264,0.065934,0.117624,0.261239,0.645769,1.65088", "0.039605,0.0469351,0.0659411,0.117629,0.26124,0.645759,1.65088", "0.0396521,0.0469799,0.0659772,0.11765,0.261251,0.645772,1.65089", "0.0420129,0.0491011,0.0675383,0.118419,0.261484,0.64588,1.65095");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0482678,0.0537542,0.0655332,0.0907545,0.147805,0.290593,0.680254", "0.0483077,0.053796,0.0655786,0.0908061,0.147867,0.29068,0.680383", "0.0483324,0.0538224,0.0656075,0.0908387,0.147911,0.290747,0.680496", "0.0483392,0.0538293,0.0656155,0.0908483,0.147922,0.290759,0.680523", "0.0483524,0.0538418,0.0656275,0.0908563,0.14792,0.290758,0.680525", "0.0472799,0.0527476,0.0645295,0.0898834,0.147226,0.290346,0.680364", "0.0467434,0.0522486,0.0640808,0.0894111,0.155815,0.297553,0.681739");
}
}
timing () {
related_pin : "CIN";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.131844,0.141265,0.16205,0.207695,0.315338,0.588208,1.29491", "0.136169,0.145588,0.166366,0.212004,0.319645,0.592478,1.29911", "0.14591,0.155328,0.176105,0.22173,0.329366,0.602206,1.30879", "0.168565,0.177977,0.198725,0.244256,0.351797,0.624711,1.33137", "0.216116,0.225701,0.246798,0.292505,0.399989,0.673001,1.37991", "0.280161,0.29044,0.312314,0.358865,0.467298,0.741257,1.44833", "0.319702,0.33142,0.355078,0.402779,0.511017,0.785213,1.49312", "0.341352,0.354452,0.380353,0.429782,0.538225,0.81168,1.52057");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.431065,0.443946,0.469506,0.515516,0.596541,0.748126,1.07374", "0.430316,0.443183,0.468735,0.514749,0.595763,0.747306,1.0728", "0.432577,0.445406,0.470905,0.516877,0.597876,0.749401,1.07486", "0.449379,0.462192,0.487653,0.53356,0.614505,0.766006,1.09145", "0.506723,0.519532,0.54499,0.590877,0.671768,0.823247,1.1487", "0.655834,0.668626,0.694031,0.739837,0.820658,0.972167,1.29769", "0.971116,0.985865,1.01478,1.06484,1.14931,1.30435,1.63144");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0360239,0.044443,0.0652189,0.118661,0.262828,0.647574,1.65325", "0.0360142,0.0444316,0.0652028,0.118633,0.262777,0.647491,1.65314", "0.0360105,0.0444273,0.0651967,0.118625,0.262756,0.64745,1.65307", "0.0359875,0.0444091,0.0651941,0.118643,0.262763,0.647458,1.65304", "0.0375617,0.0460416,0.0666522,0.119502,0.262972,0.647458,1.65305", "0.0439263,0.051545,0.070945,0.122718,0.265872,0.648887,1.65307", "0.052463,0.0597518,0.0775655,0.126328,0.266606,0.650492,1.65422", "0.0599788,0.0676408,0.0848757,0.130877,0.267851,0.650847,1.65547");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0670642,0.0737174,0.087441,0.115498,0.17601,0.319078,0.698792", "0.0670094,0.073659,0.0873774,0.115425,0.175917,0.318939,0.698579", "0.0669931,0.0736418,0.0873585,0.115403,0.175887,0.318892,0.698486", "0.066988,0.073637,0.0873536,0.115398,0.175885,0.318887,0.698461", "0.066978,0.0736271,0.0873451,0.115403,0.175907,0.318899,0.698464", "0.0668492,0.0735202,0.0872976,0.115456,0.176021,0.318963,0.698478", "0.0840392,0.0908058,0.104003,0.129422,0.186402,0.326144,0.701296");
}
}
timing () {
related_pin : "CIN";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.502575,0.51131,0.530601,0.573995,0.68024,0.952906,1.65931", "0.50534,0.514075,0.533365,0.576759,0.683005,0.955669,1.66207", "0.513346,0.52208,0.541371,0.584765,0.691009,0.963673,1.67007", "0.537356,0.546091,0.565382,0.608776,0.71502,0.987684,1.69409", "0.602108,0.610845,0.630137,0.673533,0.779775,1.05244,1.75884", "0.760252,0.769002,0.78831,0.831709,0.937939,1.2106,1.91704", "1.09281,1.10185,1.12146,1.165,1.27113,1.54393,2.25047");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.37852,0.388615,0.40886,0.446156,0.514385,0.650348,0.964592", "0.383354,0.393446,0.413689,0.450985,0.519219,0.655182,0.969428", "0.393577,0.403664,0.423894,0.461177,0.529409,0.665374,0.97962", "0.414339,0.424415,0.444621,0.481872,0.550088,0.686056,1.00031", "0.458261,0.468335,0.488535,0.525775,0.593993,0.729967,1.04422", "0.525028,0.535001,0.555198,0.592731,0.661341,0.797622,1.112", "0.594771,0.604484,0.624203,0.661025,0.729198,0.866104,1.18354");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.035254,0.0427361,0.0622429,0.115277,0.260725,0.645958,1.6511", "0.0352557,0.0427375,0.0622436,0.115277,0.260731,0.64595,1.65115", "0.0352578,0.0427395,0.062245,0.115278,0.260729,0.645956,1.65108", "0.0352607,0.042742,0.0622471,0.115279,0.260731,0.645958,1.65111", "0.03528,0.0427583,0.0622591,0.115285,0.260728,0.64595,1.65108", "0.0354072,0.0428677,0.0623373,0.115325,0.260748,0.645957,1.65109", "0.0376366,0.0448016,0.0636945,0.11596,0.260991,0.646186,1.65119");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130167,0.00338867,0.00882184,0.0229662,0.0597886,0.15565");
values("0.0483364,0.0538264,0.0656123,0.0908449,0.14792,0.290762,0.680525", "0.0483364,0.0538263,0.0656118,0.0908446,0.147918,0.290761,0.680527", "0.0483367,0.0538266,0.0656127,0.0908452,0.14792,0.290762,0.680524", "0.0483403,0.0538299,0.0656159,0.0908502,0.147924,0.290761,0.680528", "0.0483527,0.0538425,0.0656284,0.09086,0.147926,0.290761,0.680527", "0.0474658,0.0532695,0.0656361,0.0914522,0.148648,0.29125,0.68071", "0.0456572,0.0514074,0.0637436,0.0898445,0.148127,0.293102,0.686395");
}
}
}
}
