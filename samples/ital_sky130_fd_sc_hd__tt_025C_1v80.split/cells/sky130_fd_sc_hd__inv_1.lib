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
capacitance : 0.00242278;
rise_capacitance : 0.00242297;
fall_capacitance : 0.00242258;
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
cell_rise (ital_delay_10_9) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.181284");
values("0.0249122,0.0316603,0.0489278,0.0934591,0.152257,0.211015,0.367521,0.523992,1.35917", "0.0302185,0.0368459,0.0540907,0.0989937,0.158041,0.21674,0.373446,0.529635,1.36536", "0.043973,0.0503795,0.0673281,0.112169,0.171401,0.230366,0.387164,0.543727,1.37858", "0.0682103,0.0784653,0.0993632,0.143833,0.202931,0.261932,0.419116,0.575459,1.4118", "0.0896995,0.103345,0.130921,0.181196,0.240052,0.298872,0.456038,0.61261,1.44933", "0.107848,0.124381,0.157717,0.217652,0.277384,0.336242,0.493065,0.649996,1.48583", "0.143345,0.165191,0.209533,0.288887,0.36284,0.422724,0.578938,0.735841,1.57111", "0.174153,0.200159,0.253501,0.349332,0.438215,0.507997,0.665494,0.821714,1.65832", "0.236845,0.269994,0.339301,0.466368,0.584235,0.676312,0.865295,1.0222,1.85661", "0.29357,0.332092,0.413632,0.565659,0.708144,0.819148,1.04556,1.22198,2.05622");
}
cell_fall (ital_delay_13_15) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,0.863056,1.07537,1.28768,1.5");
index_2("5e-4,9.17585e-4,0.00133517,0.00245025,0.00356533,0.00505416,0.00654298,0.00952062,0.0134963,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.0137111,0.0151693,0.0165944,0.0203275,0.0239962,0.0288458,0.0336713,0.0432848,0.0560908,0.0688846,0.0944436,0.162657,0.230902,0.413081,0.595068", "0.0182669,0.019834,0.0212727,0.0250416,0.0287466,0.0336364,0.0384878,0.0481376,0.0609667,0.0737757,0.0993484,0.167582,0.235817,0.418037,0.600261", "0.0248249,0.027376,0.0296936,0.0350481,0.03962,0.0449282,0.049788,0.0594451,0.0723022,0.0851233,0.110714,0.178976,0.247218,0.42939,0.611632", "0.0292387,0.0326165,0.0356655,0.0427408,0.0487535,0.0557641,0.0619303,0.0726661,0.0855082,0.0983121,0.123893,0.192148,0.260369,0.442563,0.624918", "0.0320844,0.0361321,0.0398081,0.048318,0.0555465,0.063964,0.0713539,0.0842104,0.0987123,0.111614,0.137147,0.205364,0.273577,0.455706,0.637913", "0.0355355,0.0408961,0.0457548,0.056999,0.0665958,0.0776531,0.08739,0.104294,0.123319,0.139768,0.167938,0.235993,0.304154,0.486254,0.668511", "0.0365135,0.0429849,0.0488236,0.0623907,0.0738821,0.0872484,0.0989591,0.119189,0.141998,0.161721,0.195297,0.266813,0.334813,0.516765,0.698981", "0.0338676,0.0424266,0.050176,0.0681058,0.0833766,0.101022,0.116508,0.14332,0.173317,0.19918,0.243363,0.334231,0.40599,0.58738,0.769371", "0.0274516,0.0376842,0.0470237,0.0686007,0.0869538,0.108243,0.126882,0.159083,0.195302,0.226293,0.279101,0.387906,0.472922,0.658501,0.840056", "0.0173059,0.0292748,0.0401569,0.0653974,0.086848,0.111737,0.133633,0.17123,0.213517,0.24985,0.311616,0.438488,0.53713,0.740778,0.921885", "0.00527581,0.0187845,0.0310545,0.0594356,0.0836875,0.111778,0.136383,0.17905,0.226753,0.2679,0.337549,0.480703,0.591595,0.819971,1.00398", "-0.00800679,0.00677155,0.0202519,0.0515314,0.0782036,0.109197,0.136548,0.183581,0.236388,0.281833,0.358935,0.516637,0.639603,0.89054,1.08644", "-0.0223634,-0.0063716,0.0082275,0.0421959,0.0712264,0.10479,0.134458,0.185846,0.243422,0.292718,0.376734,0.548236,0.681307,0.953769,1.16606");
}
rise_transition (ital_delay_11_10) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00654298,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.181284");
values("0.0202086,0.0289912,0.0524136,0.0836643,0.114948,0.198403,0.281875,0.504801,0.727698,1.91844", "0.0202198,0.0289921,0.0524178,0.0836912,0.114954,0.19843,0.281967,0.504759,0.727721,1.91805", "0.0236215,0.0307336,0.0524296,0.0836811,0.114955,0.198397,0.281872,0.504819,0.727684,1.91808", "0.0312095,0.036876,0.0554376,0.0841406,0.114944,0.198432,0.281955,0.504882,0.727849,1.91801", "0.0375659,0.0445928,0.0608714,0.0870375,0.115907,0.198443,0.281964,0.504935,0.727802,1.91856", "0.0506405,0.0593121,0.0777218,0.0992843,0.124404,0.200018,0.281914,0.504878,0.727889,1.91852", "0.061971,0.0723392,0.0937453,0.115916,0.13791,0.20689,0.284092,0.504842,0.727793,1.91844", "0.0838312,0.0979716,0.125902,0.153877,0.177064,0.235009,0.302385,0.507057,0.727729,1.91872", "0.102155,0.119377,0.153571,0.186882,0.213715,0.273064,0.332493,0.520617,0.730417,1.91831", "0.137382,0.160456,0.206791,0.251612,0.287375,0.36168,0.421587,0.580612,0.76613,1.91845", "0.168038,0.195149,0.251212,0.306562,0.349826,0.43864,0.509255,0.662773,0.829024,1.9194");
}
fall_transition (ital_delay_11_11) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00133517,0.00356533,0.00654298,0.00952062,0.0174719,0.0254232,0.0466557,0.0678883,0.124586,0.181284");
values("0.008087,0.0116106,0.0210347,0.0336191,0.0462091,0.079826,0.113436,0.20322,0.293004,0.532623,0.772441", "0.0094636,0.0123559,0.0210569,0.0336196,0.046199,0.0798278,0.113433,0.203222,0.292974,0.532712,0.772322", "0.015433,0.0186072,0.025498,0.03572,0.047054,0.0798242,0.113444,0.20322,0.292959,0.532711,0.772451", "0.0211099,0.0251023,0.0335025,0.042441,0.0519855,0.0813836,0.11353,0.203219,0.292998,0.532698,0.772307", "0.0261539,0.0308583,0.040632,0.0508273,0.0594834,0.0858194,0.115739,0.203241,0.292992,0.532713,0.772485", "0.036323,0.0424412,0.0549219,0.0677578,0.0783657,0.102038,0.127394,0.206272,0.293056,0.532662,0.772459", "0.0452774,0.0526433,0.067539,0.0825189,0.0949608,0.121753,0.144588,0.215701,0.29675,0.532743,0.772324", "0.0633821,0.0731375,0.0927026,0.112178,0.127982,0.161887,0.189171,0.251565,0.321367,0.536577,0.772471", "0.0795552,0.0911938,0.114697,0.137835,0.156622,0.196748,0.228813,0.297333,0.358681,0.554832,0.777297", "0.112716,0.128048,0.15916,0.189617,0.214331,0.266063,0.307051,0.393107,0.46313,0.630008,0.823841", "0.142667,0.161044,0.198326,0.234993,0.26473,0.326137,0.375245,0.476718,0.558101,0.730714,0.901755");
}
}
}
}
