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
capacitance : 0.00481753;
rise_capacitance : 0.00481749;
fall_capacitance : 0.00481758;
}
pin ("A1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00473283;
rise_capacitance : 0.00473277;
fall_capacitance : 0.00473289;
}
pin ("S") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00672779;
rise_capacitance : 0.00673975;
fall_capacitance : 0.00671583;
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
cell_rise (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0846464,0.090514,0.104693,0.138748,0.22062,0.319984,0.419029,0.903169", "0.0879036,0.0938311,0.108162,0.142555,0.224947,0.324631,0.423857,0.908333", "0.0979271,0.103835,0.118167,0.152709,0.235614,0.335761,0.435286,0.920391", "0.125569,0.131353,0.145437,0.179621,0.262388,0.362779,0.462593,0.948563", "0.188944,0.195993,0.212151,0.246987,0.328653,0.428492,0.528139,1.01449", "0.293506,0.304203,0.328681,0.38114,0.48403,0.586133,0.684835,1.1695", "0.386016,0.39969,0.431074,0.498582,0.630944,0.759583,0.868337,1.35103", "0.465664,0.481604,0.518305,0.597686,0.754134,0.906172,1.03423,1.53429");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0317871,0.0339944,0.0392634,0.0517031,0.0811374,0.116575,0.151785,0.237697,0.323422", "0.0363177,0.0385342,0.0438293,0.0563301,0.0858557,0.121345,0.156583,0.242527,0.328267", "0.0470411,0.0491768,0.0543742,0.0668478,0.096455,0.132018,0.167301,0.253302,0.339069", "0.057986,0.0605947,0.0665164,0.0791503,0.108648,0.14424,0.179549,0.265594,0.351384", "0.0660906,0.0691684,0.0761532,0.0909644,0.120933,0.156489,0.191806,0.277869,0.363672", "0.0792372,0.0832143,0.0922436,0.111368,0.148432,0.184961,0.220187,0.306219,0.392018", "0.0880536,0.0927765,0.103507,0.126241,0.170198,0.212687,0.248827,0.334692,0.420447", "0.0999129,0.106041,0.119982,0.149559,0.206701,0.261641,0.307739,0.400852,0.486332", "0.105181,0.112464,0.129044,0.164266,0.232357,0.297736,0.352435,0.462191,0.55273", "0.104423,0.113866,0.135389,0.18121,0.269987,0.355215,0.426373,0.568448,0.684627", "0.0936474,0.104845,0.130401,0.18489,0.29067,0.392327,0.477189,0.646315,0.784188");
}
rise_transition (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0796874,0.0873126,0.10595,0.151458,0.262572,0.398414,0.534146,1.19862", "0.079683,0.0873097,0.105949,0.151457,0.262573,0.398414,0.534144,1.19862", "0.0796459,0.0872845,0.105939,0.151456,0.262572,0.398414,0.534144,1.19863", "0.0812734,0.0883791,0.106139,0.151371,0.26257,0.398413,0.534145,1.19862", "0.107358,0.11291,0.126966,0.164034,0.264818,0.398391,0.53414,1.19862", "0.160317,0.169062,0.188845,0.230852,0.315745,0.426405,0.547186,1.19861", "0.209055,0.220234,0.245328,0.297585,0.398337,0.499672,0.604473,1.20358", "0.249482,0.262759,0.292571,0.354363,0.47116,0.58476,0.684003,1.23548");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0268406,0.0294568,0.0358459,0.0514514,0.0896344,0.136387,0.183125,0.297573,0.411992", "0.0267121,0.029357,0.0357888,0.0514316,0.0896294,0.136384,0.183123,0.297573,0.411993", "0.0279524,0.0303123,0.0362266,0.0512711,0.0895722,0.136365,0.183113,0.29757,0.411991", "0.0340598,0.0360613,0.0410741,0.0543012,0.0898566,0.136302,0.183088,0.297566,0.411989", "0.039679,0.0421833,0.0479239,0.0601601,0.0928089,0.136764,0.183028,0.297554,0.411988", "0.0517937,0.0548143,0.0616582,0.0762948,0.106213,0.144906,0.186948,0.297478,0.411972", "0.062778,0.0662791,0.0741564,0.0907645,0.123762,0.159077,0.197438,0.300926,0.411982", "0.0850211,0.0895295,0.09958,0.120366,0.160249,0.199883,0.234758,0.324669,0.424812", "0.104462,0.109856,0.12184,0.1464,0.192614,0.237475,0.276285,0.361176,0.452019", "0.143418,0.150523,0.166276,0.198335,0.257518,0.313347,0.360448,0.458005,0.542687", "0.177762,0.186302,0.205205,0.243577,0.313987,0.379615,0.434243,0.545372,0.639828");
}
}
timing () {
related_pin : "A1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.0829834,0.0888595,0.103054,0.137124,0.218995,0.318352,0.417388,0.901507", "0.0863225,0.0922579,0.106605,0.141021,0.223429,0.323115,0.422338,0.9068", "0.0964421,0.102351,0.116688,0.151243,0.234166,0.334322,0.433851,0.91894", "0.124204,0.12997,0.144033,0.178203,0.260969,0.361367,0.461187,0.947168", "0.187227,0.194348,0.210653,0.245654,0.32725,0.427078,0.526727,1.0131", "0.290594,0.30141,0.326135,0.379013,0.482442,0.584727,0.683416,1.16807", "0.382122,0.395944,0.427641,0.495692,0.628772,0.757855,0.86687,1.34959", "0.461024,0.47713,0.51418,0.594182,0.75148,0.904053,1.03243,1.53285");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0326724,0.0348995,0.0402075,0.0527064,0.0821963,0.117649,0.152863,0.238777,0.324505", "0.0371248,0.0393632,0.0447011,0.0572648,0.0868504,0.122357,0.1576,0.243548,0.329291", "0.0477043,0.049867,0.0551228,0.0676841,0.0973692,0.132953,0.168242,0.254248,0.34002", "0.0587966,0.0613899,0.0672835,0.0799034,0.109511,0.145134,0.180451,0.266498,0.352291", "0.0670369,0.0700919,0.0770321,0.0917736,0.121758,0.157361,0.192687,0.278752,0.364557", "0.0804591,0.0844006,0.0933583,0.112365,0.149287,0.185791,0.221047,0.307084,0.392882", "0.0895109,0.0941885,0.104826,0.127408,0.171171,0.213551,0.249663,0.335552,0.421306", "0.101818,0.107884,0.121698,0.151058,0.20792,0.26269,0.308693,0.401704,0.487195", "0.107448,0.114657,0.131084,0.166044,0.233792,0.298953,0.353528,0.463121,0.553589", "0.107355,0.116699,0.138028,0.183511,0.271822,0.356762,0.427744,0.569561,0.68563", "0.0971056,0.108193,0.133519,0.187609,0.292844,0.394149,0.478792,0.647631,0.785331");
}
rise_transition (ital_delay_8_8) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.108042");
values("0.077915,0.0855449,0.104187,0.14969,0.26078,0.396597,0.53231,1.19673", "0.0778946,0.0855293,0.104179,0.149689,0.26078,0.396596,0.53231,1.19673", "0.0777959,0.0854539,0.104139,0.149679,0.260779,0.396597,0.53231,1.19673", "0.0795433,0.0866186,0.104318,0.149513,0.260774,0.396596,0.53231,1.19673", "0.10607,0.111795,0.125686,0.162542,0.263072,0.396549,0.532305,1.19674", "0.158932,0.167724,0.187585,0.229694,0.314496,0.424875,0.5455,1.19672", "0.207381,0.218634,0.24386,0.296292,0.397197,0.498508,0.603073,1.20175", "0.247535,0.260902,0.290877,0.352908,0.469963,0.583664,0.682838,1.23374");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0276142,0.0302177,0.036577,0.0521157,0.0901751,0.13684,0.183532,0.297938,0.412344", "0.0274928,0.0301264,0.0365289,0.0521033,0.0901744,0.13684,0.183532,0.297937,0.412344", "0.0285035,0.030886,0.036837,0.0519167,0.0901497,0.136839,0.183532,0.297938,0.412344", "0.0344314,0.0364222,0.041496,0.0548092,0.0904073,0.136817,0.183529,0.297938,0.412344", "0.0400858,0.0425854,0.0483194,0.060549,0.0932884,0.137257,0.18351,0.297936,0.412344", "0.0522085,0.0552132,0.0620307,0.0766369,0.106555,0.145306,0.187368,0.297912,0.412343", "0.0632371,0.0667151,0.07455,0.0911026,0.124062,0.159399,0.197797,0.30132,0.412397", "0.0856038,0.0900758,0.100058,0.120747,0.160546,0.200149,0.235007,0.324985,0.425161", "0.10516,0.110508,0.122407,0.146841,0.192932,0.237746,0.276534,0.361422,0.452315", "0.144313,0.151368,0.167013,0.198908,0.257922,0.313661,0.360727,0.458257,0.542909", "0.178799,0.187277,0.206059,0.244256,0.314465,0.379986,0.434567,0.545624,0.640085");
}
}
timing () {
related_pin : "S";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0953415,0.100961,0.11466,0.148019,0.22923,0.427172,0.911053", "0.10043,0.106095,0.119893,0.153428,0.234859,0.432985,0.916976", "0.113097,0.11877,0.132604,0.16626,0.24795,0.446383,0.9306", "0.140887,0.14652,0.160275,0.193837,0.275562,0.47427,0.958827", "0.198902,0.205306,0.220475,0.255196,0.336842,0.535619,1.02051", "0.300912,0.309809,0.330406,0.376074,0.472759,0.676213,1.16162", "0.47023,0.48412,0.515979,0.5848,0.722285,0.98073,1.4867");
}
cell_fall (ital_delay_9_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0359683,0.0381162,0.0432844,0.0556172,0.0849746,0.120367,0.155552,0.241432,0.327144", "0.0404407,0.0425921,0.0477682,0.060116,0.0894911,0.124893,0.160081,0.245966,0.33168", "0.0497464,0.05188,0.057034,0.0693952,0.0988327,0.134271,0.169478,0.255384,0.341109", "0.0669158,0.0695401,0.0756494,0.0893881,0.119558,0.155138,0.190427,0.276429,0.362198", "0.0906769,0.0945683,0.103477,0.122609,0.161073,0.201232,0.238018,0.324494,0.410475", "0.105227,0.110363,0.122093,0.147053,0.195885,0.244169,0.286474,0.379072,0.465624", "0.112924,0.119141,0.133318,0.163366,0.221716,0.27839,0.326675,0.428647,0.519935", "0.116765,0.125111,0.144098,0.184141,0.261422,0.335623,0.39761,0.522806,0.62894", "0.109707,0.119859,0.142921,0.191438,0.284881,0.374288,0.448564,0.5966,0.718677");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0787969,0.0864299,0.105109,0.150835,0.262414,0.534219,1.19869", "0.0787994,0.0864323,0.105113,0.150844,0.26242,0.534219,1.1987", "0.0787977,0.0864301,0.105109,0.15084,0.26242,0.534219,1.1987", "0.0793076,0.0867236,0.105181,0.150758,0.262371,0.534212,1.1987", "0.0935008,0.100057,0.116417,0.157831,0.263994,0.534185,1.19868", "0.134448,0.141913,0.159654,0.200661,0.295473,0.543917,1.19866", "0.219303,0.228888,0.251236,0.300818,0.406038,0.634354,1.22622");
}
fall_transition (ital_delay_9_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0310549,0.0441052,0.0760736,0.108042");
values("0.0270782,0.0297208,0.0361681,0.0518783,0.0901607,0.136865,0.183547,0.297942,0.412349", "0.0270217,0.0296729,0.0361349,0.0518623,0.0901575,0.136865,0.183548,0.297943,0.412348", "0.0276443,0.030179,0.0364184,0.0518347,0.0901282,0.136865,0.183549,0.297943,0.412349", "0.0349334,0.0373244,0.0430785,0.0567904,0.092223,0.137405,0.183559,0.297943,0.412348", "0.0537115,0.0565454,0.0631535,0.0780804,0.111394,0.150841,0.192578,0.300647,0.412719", "0.0730812,0.0765285,0.0844477,0.101758,0.137867,0.177764,0.216285,0.315003,0.420988", "0.0905819,0.0945914,0.103746,0.123475,0.163175,0.205124,0.24443,0.338051,0.437527", "0.126666,0.131788,0.143423,0.168204,0.216258,0.264438,0.307383,0.403772,0.496501", "0.159057,0.165121,0.178875,0.208059,0.263844,0.318447,0.3659,0.468267,0.563182");
}
}
timing () {
related_pin : "S";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.128962,0.134707,0.148646,0.182317,0.263732,0.461735,0.945569", "0.133609,0.139357,0.153304,0.186995,0.268439,0.466472,0.950358", "0.144337,0.150083,0.164038,0.197783,0.279353,0.477516,0.961482", "0.166143,0.171884,0.185837,0.219621,0.301344,0.499749,0.983903", "0.196108,0.201851,0.215813,0.249655,0.33144,0.530037,1.01443", "0.229416,0.235172,0.249133,0.282901,0.364695,0.563513,1.04809", "0.248258,0.254192,0.268432,0.302395,0.384092,0.582745,1.06756");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.111868,0.114269,0.119939,0.133049,0.163207,0.234179,0.405852", "0.116876,0.119278,0.12495,0.138062,0.168221,0.239193,0.410866", "0.129803,0.132207,0.137883,0.151003,0.181171,0.25215,0.423825", "0.161566,0.163974,0.169661,0.182807,0.213015,0.28403,0.455727", "0.23028,0.232763,0.238606,0.25201,0.282486,0.353663,0.525428", "0.346393,0.34918,0.355619,0.369994,0.401715,0.473839,0.646002", "0.535532,0.539064,0.547081,0.564191,0.599173,0.673699,0.846506");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0780211,0.0856275,0.104231,0.149692,0.260754,0.532242,1.19658", "0.078028,0.0856354,0.104242,0.14971,0.260788,0.532316,1.19673", "0.0780283,0.0856351,0.10424,0.149708,0.260786,0.532316,1.19674", "0.0780656,0.0856641,0.104255,0.14971,0.260785,0.532314,1.19675", "0.0785056,0.086098,0.104631,0.149961,0.260911,0.532312,1.19674", "0.0796406,0.0870822,0.105364,0.150374,0.261156,0.532561,1.19677", "0.0844412,0.09153,0.109021,0.152596,0.261824,0.532766,1.19705");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00122482,0.00300039,0.0073499,0.0180047,0.0441052,0.108042");
values("0.0306519,0.0331878,0.0393688,0.0544446,0.0915355,0.18374,0.412037", "0.0306461,0.0331822,0.0393633,0.05444,0.091532,0.183739,0.412039", "0.0306497,0.033185,0.0393652,0.0544402,0.0915306,0.183737,0.412038", "0.0306833,0.0332168,0.0393924,0.0544582,0.0915379,0.183738,0.412037", "0.032149,0.0346217,0.0406547,0.0554372,0.0920843,0.183886,0.412046", "0.0378414,0.0401947,0.0459243,0.0599812,0.0953022,0.185574,0.412492", "0.0499984,0.052424,0.058153,0.071567,0.104282,0.189907,0.413735");
}
}
}
}
