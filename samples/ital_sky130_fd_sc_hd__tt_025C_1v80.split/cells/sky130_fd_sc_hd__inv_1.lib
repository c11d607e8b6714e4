cell ("sky130_fd_sc_hd__inv_1") {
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
capacitance : 0.00242305;
rise_capacitance : 0.00242306;
fall_capacitance : 0.00242305;
}
pin ("Y") {
direction : output;
function : "(!A)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.181284;
timing () {
related_pin : "A";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00654298,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.181284");
values("0.0249049,0.0316505,0.048891,0.071278,0.0934282,0.152225,0.210861,0.367251,0.523581,1.35831", "0.0302204,0.0368365,0.0540874,0.076626,0.0989048,0.157907,0.216649,0.373169,0.529557,1.36435", "0.0439657,0.0503705,0.0673093,0.0897685,0.112084,0.17126,0.230138,0.386861,0.543352,1.37831", "0.0570787,0.0656031,0.0832812,0.105555,0.127791,0.186945,0.245871,0.402721,0.559281,1.39441", "0.0682095,0.0784571,0.099341,0.121638,0.14378,0.202834,0.261749,0.418659,0.575272,1.41051", "0.0897032,0.103359,0.130927,0.158488,0.181134,0.239909,0.298712,0.455579,0.612228,1.44765", "0.107869,0.124398,0.157725,0.190823,0.217603,0.27733,0.335994,0.492706,0.649337,1.48485", "0.143358,0.165204,0.209576,0.253574,0.28892,0.362782,0.422551,0.578827,0.735295,1.57075", "0.17416,0.200148,0.2535,0.306683,0.349378,0.438129,0.507896,0.665403,0.821624,1.65669", "0.236845,0.269972,0.33934,0.40966,0.466447,0.584374,0.676368,0.865007,1.02149,1.8555", "0.293604,0.332086,0.413651,0.497505,0.565789,0.708191,0.819241,1.04561,1.22163,2.05479");
}
cell_fall (ital_delay_13_14) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00133517,0.00245025,0.00356533,0.00505416,0.00654298,0.00952062,0.0134963,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.0137099,0.0165963,0.0203268,0.0239939,0.028845,0.0336699,0.0432841,0.0560884,0.0688762,0.0944344,0.162642,0.230835,0.412921,0.595013", "0.0182696,0.0212729,0.0250435,0.028747,0.0336356,0.0384879,0.0481381,0.0609699,0.0737749,0.0993516,0.167581,0.235783,0.417878,0.599968", "0.0248308,0.0296969,0.0350572,0.0396267,0.0449279,0.049784,0.0594517,0.0723073,0.0851301,0.110731,0.178988,0.247201,0.42931,0.611406", "0.0292492,0.0356739,0.0427525,0.0487785,0.0557719,0.0619429,0.0726704,0.0855077,0.0983197,0.123913,0.192171,0.260388,0.442499,0.624599", "0.0321031,0.0398305,0.0483424,0.0555858,0.0639843,0.0713837,0.0842121,0.0987255,0.111608,0.137165,0.205391,0.273598,0.455702,0.637797", "0.0355541,0.0457857,0.0570424,0.0666135,0.0777009,0.0874559,0.104329,0.123341,0.139796,0.167945,0.236002,0.304144,0.486183,0.668253", "0.0365284,0.0488591,0.0624193,0.0739421,0.0872809,0.0990107,0.119275,0.14207,0.161758,0.195342,0.266789,0.334816,0.516738,0.698761", "0.0338892,0.0502087,0.0681679,0.0834269,0.101084,0.116597,0.143369,0.173426,0.199329,0.243374,0.334301,0.405961,0.587425,0.769259", "0.0274541,0.0470617,0.0686624,0.0870314,0.108293,0.126976,0.159205,0.195358,0.22648,0.279319,0.388035,0.473014,0.658435,0.840001", "0.0173321,0.0401917,0.0654171,0.0868934,0.111769,0.133637,0.171363,0.213676,0.250075,0.311812,0.438546,0.537314,0.740711,0.921793", "0.00531518,0.0310357,0.0594637,0.0836908,0.11178,0.136485,0.179127,0.226958,0.268103,0.337846,0.480781,0.591969,0.820004,1.00392", "-0.00803405,0.0202618,0.0515789,0.078302,0.109305,0.136597,0.183727,0.236609,0.28209,0.359179,0.517023,0.639614,0.890482,1.08635", "-0.0223811,0.00826245,0.0422337,0.0712473,0.104942,0.134614,0.185895,0.243459,0.292982,0.376899,0.548626,0.681854,0.95405,1.16613");
}
rise_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00654298,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.181284");
values("0.0201956,0.0289616,0.0523652,0.0836068,0.114849,0.19826,0.281673,0.504478,0.727245,1.91723", "0.0201958,0.0289615,0.0523654,0.0836071,0.114846,0.198264,0.281673,0.504453,0.727243,1.9173", "0.0235726,0.0306918,0.0523677,0.0836068,0.114846,0.198261,0.281673,0.504454,0.727283,1.9173", "0.0311533,0.0368003,0.05537,0.0840306,0.114846,0.198264,0.281679,0.504454,0.727232,1.91723", "0.0374639,0.0444842,0.0607496,0.0869223,0.11575,0.198261,0.281679,0.504455,0.727283,1.9173", "0.050487,0.0592014,0.0775828,0.0991292,0.124153,0.199702,0.281677,0.504453,0.727246,1.91729", "0.0618117,0.0722146,0.0934932,0.115644,0.137539,0.20654,0.283642,0.504477,0.727241,1.91729", "0.0836755,0.0977442,0.125583,0.153422,0.176634,0.234635,0.302019,0.506441,0.727284,1.91727", "0.101929,0.119195,0.153205,0.186401,0.213365,0.272291,0.331767,0.519781,0.729422,1.91719", "0.137174,0.160156,0.206434,0.251195,0.286582,0.360623,0.420838,0.579236,0.764795,1.91725", "0.167708,0.194833,0.250874,0.305869,0.34914,0.437763,0.507816,0.661684,0.827055,1.91774");
}
fall_transition (ital_delay_13_14) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00133517,0.00245025,0.00356533,0.00505416,0.00654298,0.00952062,0.0134963,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.00807954,0.0116005,0.0163072,0.021016,0.0273044,0.033593,0.046172,0.0629674,0.0797628,0.113356,0.203058,0.292761,0.532321,0.771918", "0.00944651,0.0123296,0.0165616,0.0210355,0.0273043,0.033593,0.0461721,0.0629668,0.0797628,0.113354,0.203058,0.292763,0.532321,0.771924", "0.0153992,0.0185671,0.0221368,0.0254426,0.0303602,0.0356572,0.0469755,0.0630354,0.0797639,0.113355,0.203058,0.292765,0.532324,0.771913", "0.021068,0.0250492,0.0295248,0.0334308,0.0380829,0.0423579,0.0519267,0.0660959,0.0812619,0.113426,0.203057,0.292761,0.53233,0.77192", "0.0260963,0.0307925,0.0360175,0.0405407,0.0458925,0.0507106,0.0593656,0.0718837,0.0856637,0.115551,0.203057,0.292761,0.532343,0.771952", "0.0362461,0.0423681,0.0490911,0.0548454,0.0615843,0.0676006,0.0782165,0.0905254,0.101839,0.127194,0.205981,0.292772,0.532327,0.771921", "0.045184,0.0525294,0.0605475,0.0673671,0.075312,0.0823622,0.0947291,0.108959,0.121544,0.144332,0.215417,0.296454,0.532329,0.771918", "0.0632909,0.0729949,0.0835386,0.0924519,0.102766,0.11186,0.127681,0.145698,0.161484,0.18894,0.251017,0.320712,0.536116,0.771921", "0.0793938,0.09106,0.103733,0.114429,0.126766,0.13761,0.156392,0.177665,0.196198,0.228235,0.296652,0.35783,0.554117,0.776069", "0.0964652,0.110103,0.124923,0.137418,0.151823,0.164457,0.186274,0.21088,0.232241,0.268967,0.346721,0.409828,0.586925,0.794235", "0.112467,0.127851,0.144592,0.158713,0.174974,0.189229,0.213796,0.24143,0.265344,0.306342,0.392644,0.462089,0.628596,0.82255", "0.127695,0.144665,0.163161,0.178768,0.19674,0.212478,0.239584,0.27002,0.29633,0.341275,0.435415,0.510819,0.676673,0.858401", "0.142333,0.160757,0.18088,0.197868,0.217429,0.234563,0.26404,0.297108,0.325629,0.374282,0.475821,0.556775,0.729337,0.899871");
}
}
}
}
