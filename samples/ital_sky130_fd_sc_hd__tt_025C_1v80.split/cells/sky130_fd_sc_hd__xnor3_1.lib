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
rise_capacitance : 0.00257502;
fall_capacitance : 0.00257395;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00594489;
rise_capacitance : 0.00594769;
fall_capacitance : 0.00594208;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00350737;
rise_capacitance : 0.00352489;
fall_capacitance : 0.00348985;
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
values("0.307947,0.317979,0.339941,0.387146,0.495331,0.766429,1.46808", "0.313313,0.323345,0.345307,0.392512,0.500697,0.771797,1.47344", "0.32642,0.336452,0.358414,0.405618,0.513804,0.7849,1.48655", "0.357882,0.367914,0.389877,0.437083,0.545267,0.816364,1.51802", "0.431739,0.441773,0.463738,0.510945,0.619128,0.890229,1.59188", "0.577074,0.587162,0.609214,0.656516,0.764742,1.03585,1.73756", "0.820033,0.830327,0.85274,0.90052,1.00915,1.28039,1.98217");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.327665,0.340486,0.364593,0.406157,0.479888,0.623315,0.941165", "0.332448,0.345269,0.369378,0.410941,0.484672,0.628099,0.945949", "0.343573,0.356394,0.380502,0.422065,0.495798,0.639224,0.957075", "0.369084,0.381904,0.406012,0.447575,0.52131,0.664737,0.982587", "0.415733,0.428552,0.452651,0.494205,0.567949,0.71139,1.02925", "0.481494,0.494322,0.518433,0.559997,0.633799,0.7773,1.09518", "0.555066,0.567935,0.5921,0.633725,0.707607,0.851209,1.16914");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0366982,0.0456769,0.0672028,0.120512,0.261852,0.642271,1.64101", "0.0366981,0.0456769,0.0672023,0.120511,0.261853,0.64226,1.64101", "0.0366983,0.0456769,0.0672026,0.120511,0.261852,0.642259,1.64101", "0.0367001,0.0456787,0.0672042,0.120513,0.261853,0.642256,1.64101", "0.0367076,0.0456868,0.0672125,0.120521,0.261857,0.642268,1.64101", "0.0369739,0.0459638,0.0674919,0.120763,0.261992,0.642275,1.64096", "0.0379402,0.0469988,0.0686039,0.121848,0.262738,0.642481,1.64097");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0624188,0.0667357,0.0760043,0.099021,0.157122,0.300332,0.680538", "0.062419,0.0667356,0.0760045,0.0990207,0.157124,0.300332,0.680541", "0.0624192,0.0667357,0.0760038,0.09902,0.157123,0.300331,0.680538", "0.0624205,0.0667365,0.0760043,0.0990204,0.157123,0.30033,0.680543", "0.0624317,0.0667494,0.0760257,0.0990456,0.157135,0.300334,0.680541", "0.0626055,0.066922,0.0761904,0.0991967,0.157247,0.300387,0.680557", "0.0631326,0.067426,0.0766422,0.0995411,0.157444,0.300487,0.680573");
}
}
timing () {
related_pin : "A";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.172828,0.182492,0.203902,0.250783,0.359588,0.631074,1.33261", "0.177614,0.187277,0.208687,0.255568,0.364374,0.635862,1.3374", "0.188442,0.198106,0.219517,0.266394,0.375198,0.646695,1.34824", "0.212729,0.222396,0.243806,0.290669,0.399453,0.670977,1.37257", "0.260969,0.270696,0.292162,0.339034,0.447782,0.719343,1.42105", "0.337564,0.348281,0.371438,0.420358,0.530376,0.802063,1.5039", "0.43199,0.44536,0.473037,0.527521,0.641392,0.913907,1.61601");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.295167,0.3083,0.332416,0.373093,0.444738,0.585225,0.900835", "0.300598,0.313732,0.337848,0.378527,0.450173,0.59066,0.90627", "0.313853,0.326986,0.3511,0.391778,0.463428,0.603917,0.919527", "0.345393,0.35852,0.382621,0.423279,0.494935,0.635442,0.951063", "0.418742,0.431911,0.456048,0.496724,0.568441,0.709038,1.02471", "0.500849,0.514276,0.53872,0.57963,0.651529,0.792282,1.10803", "0.57709,0.591196,0.616437,0.657915,0.730148,0.871118,1.18695", "0.852604,0.871967,0.90433,0.952555,1.03066,1.17673,1.49499");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0348009,0.0437288,0.0654569,0.119819,0.262528,0.642452,1.64054", "0.0348007,0.0437287,0.0654567,0.119819,0.262527,0.642464,1.64056", "0.034807,0.043735,0.0654641,0.11983,0.262539,0.642457,1.64053", "0.0348393,0.0437686,0.0655035,0.119888,0.262603,0.64248,1.64056", "0.0353627,0.0442367,0.0658769,0.120156,0.262763,0.642525,1.64055", "0.0399823,0.0491178,0.0708774,0.124367,0.264857,0.64285,1.64054", "0.0521955,0.0620629,0.0841376,0.135755,0.271055,0.644667,1.64098");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0694124,0.0715828,0.0776567,0.0974063,0.153004,0.295259,0.677191", "0.0694146,0.0715848,0.0776576,0.0974054,0.153003,0.295259,0.677191", "0.0694146,0.0715854,0.0776611,0.0974107,0.153004,0.295258,0.677188", "0.0694099,0.0715862,0.0776788,0.0974428,0.153023,0.295263,0.677191", "0.0700423,0.0721527,0.078145,0.0977748,0.153197,0.295328,0.677202", "0.0732842,0.0748537,0.0799914,0.0987939,0.153693,0.295536,0.677255", "0.0805587,0.0809898,0.0840027,0.100781,0.154596,0.295924,0.677359", "0.120297,0.11943,0.115276,0.120329,0.167457,0.304589,0.680596");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.210385,0.220391,0.242297,0.2894,0.397424,0.668434,1.37016", "0.215424,0.225426,0.247327,0.294424,0.402445,0.673451,1.37517", "0.228766,0.238763,0.260654,0.307741,0.415756,0.686756,1.38846", "0.26135,0.27134,0.29322,0.340295,0.448302,0.719285,1.42098", "0.330587,0.340579,0.362462,0.409538,0.517537,0.788497,1.49019", "0.445024,0.455024,0.476901,0.523894,0.631786,0.902767,1.60447", "0.631783,0.641901,0.663974,0.711244,0.819284,1.08988,1.79128");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.224885,0.237298,0.260757,0.301613,0.374754,0.517742,0.83534", "0.230317,0.242732,0.266192,0.307042,0.380184,0.523175,0.840775", "0.241099,0.253508,0.276953,0.317779,0.390904,0.533893,0.851495", "0.262845,0.275201,0.298556,0.339279,0.412343,0.555316,0.872919", "0.315574,0.32771,0.350789,0.39132,0.464334,0.607323,0.924957", "0.366113,0.3781,0.400933,0.441135,0.513673,0.656034,0.973489", "0.388101,0.400177,0.423166,0.463593,0.53648,0.679185,0.995907");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0366272,0.0455937,0.0671063,0.120422,0.2618,0.642247,1.64096", "0.0366097,0.0455758,0.0670879,0.120406,0.261791,0.642252,1.64102", "0.0365811,0.0455461,0.0670579,0.120379,0.261776,0.642243,1.64096", "0.0365468,0.0455105,0.0670218,0.120346,0.261758,0.642235,1.64098", "0.036573,0.0455343,0.0670409,0.120359,0.261762,0.64224,1.64099", "0.0366615,0.0456039,0.0670514,0.120224,0.26171,0.64227,1.64096", "0.0373223,0.0462784,0.0677454,0.120908,0.261828,0.641594,1.64064");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0608465,0.0649122,0.0741308,0.0975508,0.156139,0.299669,0.680227", "0.0608357,0.0649026,0.0741254,0.0975544,0.156142,0.299671,0.68023", "0.0607096,0.0647882,0.0740395,0.0975143,0.156128,0.299663,0.680225", "0.0601073,0.0642587,0.0736638,0.0973285,0.156048,0.29963,0.680213", "0.0584852,0.0629535,0.0728466,0.096936,0.155851,0.299519,0.680175", "0.0577265,0.0621883,0.0720959,0.096136,0.15476,0.29854,0.679872", "0.0582465,0.0627284,0.0726635,0.0967565,0.15552,0.298716,0.678097");
}
}
timing () {
related_pin : "B";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.139906,0.14957,0.170804,0.216913,0.324203,0.594993,1.29645", "0.145117,0.154786,0.176026,0.222142,0.329447,0.600247,1.30171", "0.155318,0.164997,0.186255,0.232383,0.339696,0.610517,1.31199", "0.175475,0.185157,0.20641,0.252491,0.359742,0.630607,1.33214", "0.218782,0.228691,0.25028,0.296472,0.403581,0.674485,1.37622", "0.282498,0.293456,0.316495,0.364196,0.472264,0.743649,1.44553", "0.322461,0.334974,0.360266,0.410015,0.518753,0.790415,1.49271", "0.343898,0.357883,0.385679,0.437959,0.547794,0.819178,1.52205");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.268405,0.281151,0.305165,0.346652,0.420337,0.563747,0.881597", "0.27304,0.285787,0.309805,0.351298,0.424989,0.5684,0.886249", "0.285084,0.297827,0.321839,0.363332,0.437033,0.580449,0.898298", "0.315069,0.327804,0.351796,0.393265,0.466974,0.610412,0.928274", "0.384343,0.39704,0.420963,0.462345,0.536051,0.679552,0.997458", "0.460813,0.473515,0.497436,0.538812,0.612553,0.756134,1.07409", "0.532743,0.546299,0.571347,0.6136,0.687866,0.831767,1.14985", "0.785435,0.80396,0.837162,0.88902,0.972899,1.12528,1.44798");
}
rise_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0351182,0.043805,0.0648382,0.117873,0.260136,0.641616,1.64046", "0.0351508,0.0438379,0.0648694,0.117898,0.260147,0.641624,1.64048", "0.035204,0.0438932,0.0649269,0.117952,0.260176,0.641639,1.64047", "0.0351492,0.043861,0.0649401,0.118017,0.260226,0.641637,1.64052", "0.0366158,0.0453022,0.0661147,0.118574,0.260271,0.641628,1.64052", "0.0428394,0.0511145,0.0710788,0.122172,0.26246,0.642338,1.64055", "0.0506419,0.0588982,0.0779712,0.126662,0.263952,0.643401,1.64107", "0.0575632,0.0663043,0.0852982,0.132002,0.265965,0.643867,1.64174");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0617971,0.0661941,0.075619,0.0988103,0.157024,0.300288,0.68053", "0.0617984,0.0661958,0.07562,0.0988097,0.157023,0.300286,0.68053", "0.061796,0.066195,0.0756228,0.098815,0.157024,0.300286,0.68053", "0.0617884,0.0661919,0.075636,0.098846,0.157044,0.300289,0.680527", "0.0616137,0.0660622,0.0756025,0.0989134,0.1571,0.300305,0.680527", "0.0620854,0.0664921,0.0759691,0.0991854,0.157257,0.300364,0.680543", "0.0684299,0.0722806,0.0804028,0.101771,0.158529,0.300938,0.680702", "0.0967863,0.10225,0.109955,0.126827,0.178554,0.3155,0.686923");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.149603,0.15932,0.180816,0.227485,0.335234,0.60619,1.30784", "0.154495,0.164212,0.185708,0.23238,0.340129,0.611074,1.31273", "0.167599,0.177316,0.198814,0.245493,0.353241,0.624165,1.32582", "0.19965,0.209367,0.23087,0.277571,0.385322,0.656197,1.35781", "0.267426,0.277117,0.298603,0.345308,0.453036,0.72386,1.42546", "0.378991,0.388573,0.409917,0.456504,0.563942,0.834751,1.53637", "0.557294,0.566811,0.588126,0.634996,0.743146,1.01364,1.71476");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.150576,0.162115,0.184374,0.224042,0.296261,0.43871,0.75613", "0.155641,0.167185,0.189451,0.229131,0.301365,0.443825,0.76125", "0.166391,0.1779,0.200112,0.239741,0.311958,0.454417,0.771844", "0.187664,0.19873,0.220356,0.259499,0.331428,0.473737,0.79113", "0.234637,0.243912,0.263102,0.299981,0.370365,0.511823,0.828971", "0.272719,0.281885,0.300717,0.33695,0.406334,0.546022,0.861985", "0.293105,0.302198,0.320941,0.357149,0.426788,0.567394,0.882817");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0349723,0.0440402,0.0657713,0.119457,0.261335,0.642174,1.64097", "0.0349743,0.0440405,0.0657688,0.119452,0.261331,0.642169,1.64095", "0.0349749,0.0440395,0.0657645,0.119443,0.261328,0.642173,1.64102", "0.0349606,0.0440241,0.0657461,0.119423,0.26132,0.642173,1.64096", "0.0347679,0.0438648,0.0656477,0.119386,0.261313,0.642171,1.64098", "0.0345492,0.0436372,0.0654661,0.119175,0.260986,0.642131,1.64102", "0.0351347,0.0441002,0.0660065,0.120169,0.261766,0.641354,1.6404");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.052072,0.0572445,0.0684144,0.0941791,0.154434,0.2989,0.680007", "0.0520943,0.0572642,0.068439,0.0942052,0.15445,0.298906,0.680007", "0.0516831,0.0569064,0.0681906,0.094078,0.154388,0.298877,0.679996", "0.0484313,0.0540856,0.0661191,0.0928179,0.153678,0.298522,0.679889", "0.0394004,0.0454271,0.0587373,0.0875847,0.150443,0.296866,0.67939", "0.0386001,0.0445085,0.0575787,0.0860255,0.14827,0.293905,0.677905", "0.0380157,0.0439958,0.0572377,0.0860403,0.148964,0.295032,0.675553");
}
}
timing () {
related_pin : "C";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0796511,0.0890137,0.109888,0.155593,0.262264,0.532489,1.2336", "0.0838715,0.0932234,0.11407,0.159768,0.266472,0.5367,1.23781", "0.0940253,0.103286,0.123956,0.16952,0.276322,0.546675,1.24782", "0.116118,0.125195,0.145612,0.190997,0.297918,0.568569,1.2699", "0.14772,0.156808,0.177281,0.223232,0.330991,0.601864,1.30343", "0.168985,0.178501,0.199218,0.244955,0.353136,0.624934,1.32659", "0.181605,0.191876,0.213296,0.259227,0.367032,0.63984,1.34155", "0.193167,0.205212,0.22916,0.276432,0.384042,0.656256,1.3595", "0.191457,0.204888,0.231445,0.280984,0.388894,0.660487,1.36472");
}
cell_fall (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.133088,0.142356,0.161457,0.198063,0.267999,0.409189,0.726324", "0.136368,0.145569,0.164583,0.201109,0.270977,0.412123,0.729242", "0.146455,0.155529,0.174334,0.210647,0.280365,0.421416,0.738503", "0.174091,0.182922,0.201318,0.237199,0.306641,0.447537,0.764575", "0.243532,0.25201,0.269638,0.304506,0.37315,0.513611,0.830524", "0.366029,0.376679,0.397802,0.435553,0.505219,0.647058,0.964433", "0.471469,0.483802,0.508367,0.551467,0.624396,0.76713,1.0879", "0.560615,0.574118,0.601188,0.648778,0.72659,0.870642,1.19224");
}
rise_transition (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0321725,0.0409429,0.0623173,0.116238,0.259551,0.641577,1.64056", "0.0321126,0.0408907,0.0622855,0.116223,0.259547,0.64158,1.64061", "0.0319085,0.0407362,0.0622192,0.116215,0.259543,0.64158,1.64055", "0.0320073,0.0407689,0.0622349,0.116231,0.259536,0.641577,1.64063", "0.0338959,0.0423483,0.0637512,0.118281,0.26079,0.641647,1.64063", "0.0378959,0.0455294,0.0655271,0.118896,0.262467,0.642774,1.64056", "0.0422384,0.0494908,0.068257,0.119955,0.262872,0.643924,1.64064", "0.0508748,0.0584532,0.0759178,0.123854,0.263411,0.645307,1.64232", "0.0576597,0.0660266,0.0837478,0.129001,0.264798,0.64515,1.64346");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00130039,0.00338201,0.00879585,0.022876,0.0594954,0.154734");
values("0.0367202,0.0429233,0.0565144,0.0858597,0.149523,0.296627,0.679442", "0.0364527,0.042648,0.0562473,0.0856341,0.149367,0.296548,0.679422", "0.0359173,0.0421058,0.0557365,0.0852053,0.149063,0.296384,0.679371", "0.0348506,0.0410592,0.0547893,0.0844181,0.148477,0.296054,0.679266", "0.0349822,0.0405962,0.0534913,0.0827121,0.147008,0.2952,0.678995", "0.0474649,0.05361,0.0657281,0.0906621,0.151133,0.297908,0.679841", "0.0572239,0.0645264,0.0784953,0.103224,0.157874,0.302706,0.684467", "0.064303,0.0725205,0.088239,0.114841,0.166797,0.305625,0.688216");
}
}
}
}
