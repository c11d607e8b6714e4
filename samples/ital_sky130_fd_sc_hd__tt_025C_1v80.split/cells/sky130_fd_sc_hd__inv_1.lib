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
fall_capacitance : 0.00242304;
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
values("0.024905,0.0316505,0.0488907,0.0712766,0.0934257,0.152223,0.210859,0.367253,0.523567,1.35818", "0.0302208,0.0368368,0.0540872,0.0766256,0.0989028,0.157907,0.216651,0.373167,0.529537,1.36421", "0.0439663,0.0503698,0.0673084,0.0897675,0.112082,0.171259,0.230139,0.386862,0.543329,1.3782", "0.0570771,0.0656009,0.083279,0.105554,0.127789,0.186944,0.245873,0.402721,0.559272,1.39426", "0.0682075,0.0784542,0.0993355,0.121636,0.143777,0.202834,0.261752,0.418649,0.57525,1.41038", "0.0897012,0.103355,0.130922,0.15848,0.181128,0.239908,0.298712,0.45557,0.612215,1.44753", "0.107867,0.124394,0.157719,0.190815,0.217594,0.277327,0.335989,0.492705,0.649323,1.48472", "0.143354,0.1652,0.209571,0.253568,0.288914,0.362762,0.422535,0.578811,0.735257,1.57057", "0.174155,0.200143,0.253495,0.30668,0.349371,0.438107,0.507858,0.66537,0.821578,1.65657", "0.236837,0.269967,0.339338,0.409651,0.466435,0.584335,0.676321,0.864948,1.02145,1.85537", "0.293596,0.332083,0.413645,0.497495,0.565762,0.708141,0.819189,1.04554,1.22153,2.05469");
}
cell_fall (ital_delay_13_14) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00133517,0.00245025,0.00356533,0.00505416,0.00654298,0.00952062,0.0134963,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.0137102,0.0165966,0.0203271,0.0239942,0.0288452,0.0336702,0.0432843,0.0560884,0.0688763,0.0944333,0.162641,0.230836,0.412921,0.59501", "0.0182696,0.0212729,0.0250436,0.0287474,0.0336359,0.0384883,0.0481385,0.0609705,0.0737756,0.0993522,0.167581,0.235784,0.41788,0.599967", "0.0248308,0.0296967,0.0350569,0.0396264,0.0449277,0.049784,0.0594528,0.0723083,0.0851312,0.110731,0.17899,0.247204,0.429315,0.611411", "0.0292492,0.0356737,0.0427522,0.0487781,0.0557714,0.0619424,0.0726684,0.0855083,0.0983202,0.123914,0.192173,0.260391,0.442506,0.624603", "0.0321029,0.0398305,0.048342,0.0555853,0.0639836,0.0713832,0.0842118,0.098725,0.111609,0.137165,0.205394,0.273601,0.455708,0.637812", "0.0355535,0.0457851,0.0570419,0.0666128,0.0776994,0.0874549,0.104327,0.123339,0.139793,0.167942,0.236001,0.304144,0.486191,0.668275", "0.0365271,0.0488579,0.0624183,0.0739409,0.0872797,0.0990086,0.119273,0.142068,0.161755,0.195338,0.266786,0.334814,0.516742,0.698775", "0.0338872,0.0502072,0.0681647,0.0834247,0.101081,0.116594,0.143366,0.173423,0.199324,0.243368,0.334289,0.405959,0.587412,0.769267", "0.027451,0.0470576,0.0686587,0.0870278,0.10829,0.126973,0.1592,0.195352,0.226473,0.279313,0.388024,0.47301,0.65845,0.839996", "0.0173272,0.0401875,0.0654123,0.0868876,0.111763,0.133631,0.171359,0.213669,0.250068,0.311807,0.438542,0.537301,0.740723,0.921845", "0.00530926,0.0310307,0.0594575,0.0836861,0.111774,0.136481,0.179127,0.226958,0.268098,0.337842,0.480791,0.591964,0.819965,1.00397", "-0.00803948,0.0202546,0.0515739,0.0782963,0.109302,0.136593,0.183723,0.236611,0.2821,0.359189,0.517031,0.639612,0.890481,1.08634", "-0.0223878,0.00825636,0.0422268,0.0712443,0.104937,0.134612,0.185898,0.243467,0.292993,0.376923,0.548636,0.681866,0.954044,1.1661");
}
rise_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00654298,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.181284");
values("0.0201945,0.0289597,0.0523615,0.083601,0.114837,0.198249,0.281662,0.504427,0.72719,1.91691", "0.0201945,0.0289598,0.0523616,0.0836004,0.114837,0.198252,0.281667,0.504412,0.727168,1.91682", "0.0235702,0.0306888,0.0523644,0.0836008,0.114837,0.198249,0.281665,0.504428,0.727191,1.91684", "0.0311485,0.0367959,0.0553659,0.0840231,0.114837,0.19825,0.281667,0.504424,0.727187,1.91681", "0.0374582,0.0444781,0.0607421,0.0869167,0.115737,0.198252,0.281666,0.504409,0.727192,1.91684", "0.0504794,0.0591932,0.077574,0.0991172,0.124141,0.199691,0.281666,0.504411,0.727171,1.9169", "0.0618031,0.0722048,0.0934813,0.115629,0.137521,0.20653,0.283633,0.504427,0.727192,1.9169", "0.0836677,0.097731,0.125566,0.153396,0.176606,0.234606,0.301999,0.506397,0.72717,1.91681", "0.10192,0.119178,0.153182,0.186365,0.213331,0.272253,0.331715,0.519717,0.729326,1.9168", "0.137163,0.160139,0.206407,0.251152,0.286529,0.360565,0.420756,0.579163,0.764725,1.91682", "0.167701,0.194814,0.250848,0.305832,0.34908,0.437726,0.507708,0.661543,0.826958,1.91753");
}
fall_transition (ital_delay_13_14) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,0.00133517,0.00245025,0.00356533,0.00505416,0.00654298,0.00952062,0.0134963,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.00807884,0.0115996,0.016306,0.0210145,0.0273025,0.0335909,0.0461688,0.0629633,0.0797579,0.113348,0.203046,0.29275,0.532298,0.771861", "0.00944538,0.0123286,0.0165602,0.0210354,0.0273024,0.033591,0.0461688,0.0629632,0.0797578,0.113348,0.203046,0.292752,0.5323,0.771852", "0.0153969,0.0185645,0.0221344,0.0254402,0.0303576,0.0356542,0.0469719,0.0630312,0.0797575,0.113348,0.203047,0.292751,0.5323,0.771861", "0.0210651,0.0250456,0.0295211,0.0334268,0.0380785,0.0423542,0.0519216,0.0660915,0.0812563,0.113424,0.203047,0.292751,0.5323,0.771859", "0.026093,0.0307879,0.0360126,0.0405354,0.0458873,0.0507053,0.0593602,0.0718766,0.0856577,0.115543,0.203047,0.29275,0.532298,0.771868", "0.0362416,0.0423626,0.0490848,0.0548372,0.061577,0.0675923,0.0782083,0.0905151,0.101829,0.127184,0.205967,0.292762,0.5323,0.771868", "0.0451786,0.0525227,0.06054,0.0673583,0.0753005,0.0823511,0.0947181,0.108948,0.121531,0.14432,0.215408,0.296442,0.532302,0.771861", "0.0632833,0.0729849,0.0835286,0.0924402,0.102754,0.111847,0.127664,0.145682,0.161469,0.188924,0.25101,0.320699,0.53608,0.771853", "0.079385,0.091051,0.103722,0.114415,0.126752,0.137595,0.156378,0.177647,0.196181,0.228213,0.296629,0.357814,0.554089,0.775992", "0.0964575,0.110091,0.12491,0.137405,0.151806,0.164439,0.186256,0.210863,0.232217,0.268945,0.346711,0.409784,0.586889,0.794159", "0.112458,0.127838,0.144578,0.158697,0.174957,0.189208,0.213777,0.241408,0.265329,0.306336,0.392576,0.462043,0.628522,0.822484", "0.127681,0.144649,0.163146,0.178751,0.196718,0.21246,0.239565,0.270003,0.296295,0.341248,0.435374,0.510748,0.676549,0.858259", "0.142319,0.160745,0.180866,0.197851,0.217411,0.234541,0.26402,0.297076,0.325587,0.374226,0.475745,0.556686,0.729227,0.899757");
}
}
}
}
