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
capacitance : 0.00933522;
rise_capacitance : 0.00927406;
fall_capacitance : 0.00939639;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.0094275;
rise_capacitance : 0.00937733;
fall_capacitance : 0.00947767;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.009389;
rise_capacitance : 0.00935694;
fall_capacitance : 0.00942106;
}
pin ("D_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00257226;
rise_capacitance : 0.00257257;
fall_capacitance : 0.00257194;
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
values("0.195598,0.201686,0.216621,0.252979,0.341232,0.556302,1.08438", "0.198199,0.204283,0.219213,0.255722,0.344546,0.560605,1.08962", "0.209419,0.215413,0.230157,0.266334,0.354953,0.571568,1.10174", "0.23621,0.242148,0.256733,0.29255,0.380533,0.596572,1.12722", "0.291304,0.297232,0.311807,0.347482,0.434999,0.650209,1.1801", "0.389516,0.396334,0.412881,0.45242,0.54515,0.760569,1.28953", "0.551666,0.560471,0.581519,0.630533,0.740833,0.983866,1.52419");
}
cell_fall (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.0797506,0.113535");
values("0.0174187,0.0182022,0.020112,0.0247067,0.0355241,0.0605692,0.0899791,0.11859", "0.0230605,0.0237891,0.0255923,0.0300137,0.0406246,0.0654819,0.0948029,0.123374", "0.0353545,0.0362267,0.0382794,0.042841,0.0527827,0.0770613,0.106176,0.134666", "0.0456721,0.046768,0.0493414,0.0550911,0.0669121,0.0907133,0.119497,0.147861", "0.0537965,0.0550689,0.0580645,0.0647851,0.0786445,0.10465,0.132977,0.16117", "0.0678334,0.0694497,0.0732436,0.0817851,0.0994898,0.132829,0.164517,0.192259", "0.0779813,0.0798625,0.0843284,0.094377,0.115266,0.154728,0.192254,0.223422", "0.0931823,0.0955815,0.101295,0.114207,0.141198,0.192407,0.241106,0.281508", "0.101659,0.104498,0.111249,0.126539,0.158616,0.219692,0.277834,0.325999", "0.107439,0.111105,0.11983,0.139648,0.181442,0.261475,0.337787,0.400947", "0.102158,0.10651,0.116883,0.140403,0.190332,0.286252,0.37788,0.453703");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.1329,0.140751,0.160086,0.207638,0.324307,0.610579,1.31499", "0.133005,0.140831,0.160099,0.207667,0.324322,0.610599,1.31523", "0.133132,0.140903,0.16021,0.207643,0.324342,0.610586,1.31509", "0.133243,0.140973,0.160239,0.207698,0.324344,0.61059,1.31519", "0.135013,0.14268,0.161571,0.208367,0.324335,0.610583,1.31474", "0.156548,0.164085,0.182591,0.2269,0.336422,0.613863,1.31495", "0.208347,0.216207,0.235463,0.282568,0.395499,0.662586,1.33154");
}
fall_transition (ital_delay_11_7) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.0174687,0.0184919,0.020944,0.0267709,0.0402738,0.0712298,0.143786", "0.0179626,0.0188394,0.0210209,0.0264332,0.0398289,0.0708988,0.143572", "0.0239624,0.0245153,0.0259895,0.0300344,0.0410067,0.0701847,0.143259", "0.0316663,0.0323608,0.0340974,0.0378876,0.0466507,0.0721626,0.142833", "0.0381796,0.0390162,0.0409845,0.0453959,0.0545636,0.0768995,0.143084", "0.0510024,0.0520727,0.0545671,0.0601338,0.0716213,0.0936598,0.150495", "0.0620266,0.0632843,0.0662488,0.0728108,0.0862878,0.111953,0.16392", "0.0837633,0.0854285,0.0892856,0.0978673,0.115327,0.148098,0.206286", "0.10271,0.104692,0.109388,0.119703,0.140594,0.179386,0.247563", "0.140845,0.143542,0.149818,0.163547,0.191278,0.242015,0.329497", "0.174564,0.177865,0.185515,0.202333,0.235922,0.296843,0.400792");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.181712,0.187809,0.202761,0.239145,0.32743,0.542528,1.07061", "0.18334,0.18943,0.204368,0.240906,0.329782,0.54591,1.07491", "0.193344,0.199343,0.214086,0.250291,0.338945,0.555635,1.08587", "0.219408,0.225347,0.239947,0.275795,0.363777,0.579872,1.11061", "0.274779,0.280815,0.295537,0.331347,0.418923,0.634154,1.16407", "0.372023,0.379443,0.397353,0.43955,0.536265,0.752983,1.28212", "0.534846,0.545552,0.570908,0.628394,0.751449,1.0072,1.55182");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.018456,0.0192595,0.0212066,0.0258253,0.0364785,0.048828,0.0607168,0.089164,0.117022", "0.0240125,0.0247644,0.0266053,0.031058,0.0415305,0.0537976,0.0656494,0.0940651,0.121918", "0.0362402,0.0370933,0.0390992,0.0435574,0.0533728,0.0653476,0.0770859,0.105418,0.133255", "0.0462621,0.0473368,0.0498527,0.0554869,0.0670876,0.0789656,0.0904769,0.118627,0.146414", "0.0538945,0.0551458,0.0581008,0.0647168,0.0783711,0.0922174,0.104105,0.131961,0.159663", "0.0665353,0.0681381,0.0719288,0.0804417,0.0980756,0.115966,0.131327,0.162989,0.190491", "0.0751768,0.0770796,0.0815733,0.0916775,0.112674,0.133998,0.152289,0.189917,0.221187", "0.0870229,0.0894861,0.0953332,0.108497,0.135981,0.163935,0.1879,0.237096,0.277811", "0.0924232,0.095372,0.102323,0.118055,0.150983,0.184539,0.213302,0.272275,0.320974", "0.0919153,0.0957492,0.104847,0.125506,0.168859,0.213167,0.25118,0.329072,0.393246", "0.0809927,0.0855808,0.0965181,0.121261,0.173378,0.226737,0.27252,0.366345,0.443575");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132923,0.14076,0.160078,0.207541,0.324314,0.610407,1.31519", "0.133009,0.14084,0.160137,0.207617,0.324338,0.610463,1.31515", "0.133108,0.14089,0.160206,0.207653,0.324192,0.610585,1.3152", "0.133268,0.141093,0.160319,0.207746,0.324199,0.610549,1.31509", "0.138522,0.145844,0.164119,0.209717,0.324708,0.610585,1.31513", "0.169808,0.177363,0.195856,0.239447,0.344926,0.616727,1.31512", "0.246524,0.254611,0.274064,0.320438,0.429301,0.683275,1.33678");
}
fall_transition (ital_delay_11_7) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.0178887,0.0188472,0.0211594,0.0265947,0.03913,0.0683516,0.139266", "0.0178677,0.0187278,0.0208352,0.026028,0.0387064,0.0681277,0.13918", "0.0228597,0.0234042,0.0248907,0.0288306,0.0394253,0.0675749,0.139047", "0.0298657,0.0305783,0.0322476,0.0360198,0.0446134,0.0694377,0.138878", "0.0358149,0.0366443,0.0385961,0.0429787,0.0521837,0.0741567,0.139288", "0.0475828,0.0486485,0.0511528,0.0567583,0.0684258,0.0908696,0.147", "0.0578326,0.0590961,0.0620991,0.0687471,0.0825218,0.10875,0.160733", "0.0784694,0.0801408,0.0840816,0.0928627,0.110765,0.144324,0.203518", "0.0966778,0.0987202,0.103519,0.114114,0.135568,0.175287,0.244543", "0.133615,0.136432,0.142866,0.157154,0.185722,0.237665,0.326266", "0.166505,0.169922,0.177847,0.195372,0.230064,0.292609,0.397638");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.148269,0.154379,0.169345,0.205771,0.294103,0.509254,1.03735", "0.149486,0.155582,0.170535,0.207097,0.296041,0.512242,1.04131", "0.158591,0.164581,0.179336,0.215559,0.304268,0.521019,1.05132", "0.183707,0.189621,0.204216,0.240058,0.32808,0.544219,1.07501", "0.239826,0.246131,0.261242,0.297385,0.385112,0.600478,1.13049", "0.339942,0.348392,0.368441,0.414287,0.515326,0.734095,1.26365", "0.504045,0.516918,0.547255,0.615111,0.755346,1.02713,1.5748");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0189373,0.0196617,0.0214103,0.0255582,0.0352578,0.0467807,0.058092,0.0856618,0.113018", "0.0240669,0.0247657,0.0264705,0.0305684,0.0402429,0.0517689,0.0630845,0.0906654,0.118029", "0.035144,0.0359883,0.037973,0.0423927,0.051868,0.0633202,0.0746164,0.102197,0.129564", "0.0438343,0.0449202,0.0474804,0.0531855,0.0648966,0.0767647,0.0879756,0.115499,0.142841", "0.0502219,0.0515107,0.0545564,0.0613526,0.0753086,0.0893819,0.101433,0.128839,0.156152", "0.0602613,0.0619536,0.0659453,0.0748633,0.0931806,0.11159,0.127292,0.159503,0.186959", "0.0665792,0.0686165,0.073399,0.0841171,0.106132,0.128237,0.147046,0.185467,0.217216", "0.0737504,0.07642,0.0827557,0.0969218,0.126088,0.155347,0.18019,0.230705,0.272208", "0.0750657,0.0782867,0.0859046,0.102967,0.138167,0.173466,0.203408,0.264175,0.313934", "0.0664331,0.070716,0.0807929,0.103471,0.150199,0.197154,0.236945,0.31755,0.383314", "0.0484176,0.0535805,0.0657712,0.0931408,0.14966,0.206393,0.254483,0.351853,0.431131");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132735,0.140599,0.15997,0.207588,0.324321,0.610589,1.31518", "0.13277,0.140587,0.159923,0.207563,0.324203,0.610578,1.31515", "0.132687,0.140569,0.159895,0.207564,0.32433,0.610569,1.31486", "0.132753,0.140648,0.15998,0.207569,0.324325,0.610568,1.31522", "0.142781,0.149993,0.168002,0.212688,0.32498,0.610562,1.31514", "0.184869,0.192472,0.211078,0.254587,0.353483,0.618868,1.31519", "0.278314,0.287202,0.308316,0.357429,0.466481,0.707574,1.33948");
}
fall_transition (ital_delay_11_7) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.015555,0.0163745,0.0183765,0.0232165,0.0349307,0.0636068,0.13472", "0.0155159,0.016288,0.018188,0.0229564,0.0348114,0.0635748,0.134699", "0.0204607,0.0210062,0.0223647,0.0260308,0.0360661,0.0634441,0.134696", "0.0267604,0.0275055,0.0292468,0.0331806,0.0417195,0.0658627,0.13465", "0.0323004,0.0331586,0.0351984,0.0397692,0.0493786,0.0709732,0.135333", "0.0434706,0.0445895,0.0472215,0.0530561,0.0652489,0.0884149,0.143732", "0.0533608,0.0547009,0.0578481,0.0648242,0.079129,0.106099,0.158099", "0.0734842,0.0752761,0.0794031,0.0885488,0.107157,0.141525,0.201466", "0.0913886,0.0935515,0.0985777,0.109661,0.131942,0.172634,0.242649", "0.127891,0.13088,0.13773,0.152621,0.182243,0.23515,0.32434", "0.160574,0.164238,0.172671,0.190994,0.226916,0.290358,0.395906");
}
}
timing () {
related_pin : "D_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.129379,0.135109,0.149541,0.185922,0.275633,0.493265,1.02366", "0.134175,0.139913,0.154324,0.190684,0.280345,0.498017,1.02847", "0.145276,0.150973,0.165336,0.201528,0.29091,0.508435,1.03918", "0.169558,0.175158,0.189275,0.225116,0.31403,0.531353,1.06259", "0.210417,0.215821,0.229539,0.264668,0.352808,0.569522,1.10087", "0.263252,0.268393,0.281409,0.315247,0.402363,0.618023,1.14863", "0.315279,0.320409,0.333056,0.365101,0.44958,0.663454,1.19269");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.127801,0.129314,0.132823,0.14044,0.155712,0.185148,0.24489", "0.133107,0.134627,0.138133,0.145758,0.161038,0.190488,0.250247", "0.146148,0.147658,0.151166,0.158792,0.174073,0.203527,0.263286", "0.177817,0.179322,0.18282,0.190427,0.205691,0.235152,0.294921", "0.251913,0.253425,0.256927,0.264546,0.279877,0.309481,0.369368", "0.389355,0.391235,0.395594,0.404968,0.423214,0.456193,0.51864", "0.612219,0.614672,0.620328,0.632576,0.656434,0.698032,0.768569");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.12228,0.130913,0.151928,0.202864,0.323299,0.61057,1.31516", "0.122285,0.130884,0.152007,0.20294,0.323421,0.61057,1.31512", "0.122221,0.13084,0.151847,0.202777,0.323383,0.610565,1.3151", "0.121455,0.130115,0.151238,0.202234,0.323157,0.610474,1.31514", "0.120785,0.129303,0.150167,0.201046,0.322505,0.610492,1.31519", "0.121757,0.129897,0.150085,0.200039,0.321866,0.610685,1.3151", "0.130268,0.137551,0.155887,0.202255,0.320816,0.611478,1.31576");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.0323526,0.0332185,0.0352923,0.0401477,0.0514258,0.0779584,0.143784", "0.0323576,0.0332125,0.0352864,0.0401425,0.0514265,0.0779576,0.143772", "0.0323502,0.0332179,0.0352955,0.0401548,0.0514245,0.0779564,0.143781", "0.0323829,0.0332575,0.0353331,0.0401972,0.0514621,0.077969,0.143824", "0.0336292,0.0344328,0.0364089,0.0411197,0.0521163,0.078323,0.14392", "0.0472921,0.0481645,0.0502105,0.0548177,0.0649112,0.0884671,0.149853", "0.070576,0.0716636,0.0742013,0.079851,0.0914188,0.114396,0.169253");
}
}
}
}
