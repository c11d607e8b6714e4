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
capacitance : 0.00933586;
rise_capacitance : 0.00927467;
fall_capacitance : 0.00939706;
}
pin ("B") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00942839;
rise_capacitance : 0.00937761;
fall_capacitance : 0.00947917;
}
pin ("C") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00938978;
rise_capacitance : 0.009356;
fall_capacitance : 0.00942356;
}
pin ("D_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00257257;
rise_capacitance : 0.00257256;
fall_capacitance : 0.00257259;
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
values("0.195577,0.201672,0.216601,0.252957,0.3412,0.556268,1.08434", "0.198187,0.204266,0.219198,0.255699,0.344514,0.560589,1.08959", "0.209413,0.215405,0.230146,0.266325,0.354932,0.571537,1.10171", "0.23621,0.242137,0.256724,0.292554,0.380516,0.596548,1.12721", "0.291304,0.297239,0.311804,0.347481,0.435001,0.650195,1.18008", "0.389516,0.396333,0.412878,0.452407,0.545121,0.760513,1.2895", "0.55168,0.560469,0.581513,0.63049,0.740738,0.983694,1.52384");
}
cell_fall (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.0797506,0.113535");
values("0.0174265,0.0182102,0.0201214,0.0247164,0.0355364,0.0605822,0.0899903,0.118599", "0.0230634,0.0237932,0.0255973,0.0300221,0.0406409,0.0655006,0.0948212,0.12339", "0.0353665,0.0362402,0.0382925,0.0428566,0.0528009,0.0770915,0.106209,0.134697", "0.0456972,0.046792,0.0493685,0.0551192,0.0669393,0.090749,0.119539,0.147909", "0.0538252,0.0551,0.0581037,0.0648238,0.0786798,0.104689,0.133032,0.161237", "0.0678856,0.0694968,0.0733016,0.0818433,0.0995462,0.132892,0.164587,0.19233", "0.0780427,0.0799306,0.0843951,0.094444,0.115342,0.154813,0.192334,0.2235", "0.0932557,0.095668,0.101381,0.114291,0.141284,0.1925,0.24121,0.281607", "0.101749,0.104595,0.111345,0.126632,0.158716,0.2198,0.277936,0.326109", "0.107563,0.111232,0.119944,0.139754,0.181545,0.26158,0.337904,0.401088", "0.102279,0.106632,0.116982,0.140548,0.190446,0.286368,0.378004,0.453846");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132887,0.140715,0.160022,0.207533,0.324141,0.610272,1.31456", "0.132991,0.140806,0.160084,0.207558,0.324143,0.610273,1.31457", "0.133092,0.140895,0.16015,0.207589,0.324147,0.610271,1.31457", "0.133198,0.140989,0.160222,0.207624,0.324152,0.610271,1.31457", "0.134994,0.142624,0.161502,0.208292,0.324268,0.610268,1.31456", "0.156443,0.163982,0.182512,0.226756,0.336287,0.613529,1.31455", "0.208156,0.216004,0.235292,0.282312,0.395203,0.662151,1.33089");
}
fall_transition (ital_delay_11_8) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.0797506,0.113535");
values("0.0174561,0.0184723,0.0209296,0.0267521,0.0402311,0.0711681,0.107725,0.143668", "0.0179421,0.0188184,0.0209951,0.0264037,0.0397999,0.0708304,0.107464,0.143467", "0.0239183,0.0244814,0.0259678,0.0299985,0.040957,0.0701254,0.106996,0.14314", "0.031605,0.0323264,0.0340254,0.0378383,0.0465749,0.0720833,0.106671,0.142756", "0.0381312,0.0389683,0.0409355,0.045332,0.0544986,0.0768222,0.10875,0.142905", "0.0509474,0.0520122,0.0545085,0.0600633,0.0715315,0.093548,0.120199,0.150262", "0.061941,0.0632039,0.0661601,0.0727181,0.086186,0.111815,0.13711,0.163649", "0.0836532,0.0853094,0.0891835,0.097745,0.115181,0.147898,0.179376,0.205981", "0.102567,0.104566,0.109235,0.119535,0.140403,0.179202,0.216176,0.247173", "0.140649,0.143329,0.149591,0.163349,0.191028,0.24176,0.289429,0.328987", "0.174306,0.177581,0.185225,0.20201,0.235602,0.296606,0.353387,0.400217");
}
}
timing () {
related_pin : "B";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.181687,0.187788,0.202732,0.239115,0.327396,0.542496,1.07059", "0.183331,0.189416,0.204361,0.240891,0.329753,0.545877,1.07492", "0.193343,0.199339,0.21409,0.25029,0.338938,0.555606,1.08587", "0.219412,0.225343,0.239939,0.275786,0.363777,0.579862,1.11059", "0.274784,0.280819,0.295543,0.331357,0.418921,0.634147,1.1641", "0.372014,0.379438,0.397336,0.439512,0.53618,0.752874,1.28201", "0.534905,0.545606,0.570956,0.62842,0.751372,1.00695,1.5514");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0184637,0.0192688,0.0212178,0.0258375,0.0364908,0.0488394,0.0607271,0.0891718,0.117028", "0.0240199,0.0247715,0.0266152,0.0310717,0.0415492,0.0538165,0.0656684,0.0940825,0.121932", "0.0362565,0.0371099,0.0391141,0.0435744,0.0533931,0.0653743,0.0771182,0.105452,0.133284", "0.0462891,0.0473605,0.049882,0.0555139,0.067116,0.078994,0.0905097,0.118672,0.146462", "0.0539279,0.0551815,0.0581361,0.0647507,0.0784118,0.0922572,0.10414,0.132005,0.15972", "0.0665823,0.0681878,0.0719772,0.0804875,0.0981253,0.116024,0.131382,0.163042,0.190549", "0.0752326,0.0771331,0.0816249,0.0917336,0.112733,0.134061,0.152351,0.189989,0.221248", "0.0870882,0.0895527,0.09539,0.108565,0.136049,0.16401,0.187974,0.237175,0.277889", "0.0925013,0.0954367,0.102395,0.118136,0.151064,0.184619,0.213384,0.272367,0.321067", "0.0920148,0.0958482,0.104955,0.125602,0.168957,0.213275,0.251291,0.329191,0.393352", "0.0811315,0.0857234,0.09663,0.121393,0.173505,0.226852,0.272649,0.366506,0.443738");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.13287,0.140701,0.160011,0.207528,0.324141,0.610271,1.31457", "0.132972,0.140789,0.160072,0.207553,0.324142,0.610271,1.31456", "0.133068,0.140874,0.160136,0.207582,0.324146,0.610273,1.3146", "0.133251,0.141037,0.160257,0.207641,0.324155,0.610274,1.31456", "0.138478,0.145833,0.164061,0.209684,0.324529,0.610267,1.31457", "0.169699,0.177242,0.195728,0.239283,0.34464,0.616356,1.31454", "0.246361,0.254375,0.273824,0.320175,0.428618,0.682612,1.33582");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0178691,0.0188289,0.0211391,0.0265716,0.0390958,0.0538406,0.0683071,0.103753,0.139173", "0.0178463,0.0187026,0.0208137,0.0260089,0.0386687,0.0535312,0.0680731,0.103626,0.139101", "0.0228216,0.0233857,0.0248602,0.0288025,0.0393791,0.0531977,0.0675178,0.103379,0.138975", "0.0298313,0.0305389,0.0322095,0.0359787,0.044562,0.0565291,0.0693747,0.103234,0.138804", "0.035772,0.0365985,0.038546,0.0429225,0.0521198,0.062515,0.0740588,0.105403,0.139119", "0.0475206,0.0485854,0.0510901,0.0566858,0.0683166,0.0802923,0.0907399,0.117078,0.14681", "0.0577569,0.05903,0.0620177,0.0686711,0.0824032,0.0964252,0.108583,0.134217,0.16051", "0.0783521,0.0800391,0.0839894,0.0927415,0.110611,0.128634,0.144112,0.176198,0.203201", "0.0965272,0.0985757,0.103367,0.113944,0.135383,0.156825,0.175121,0.212781,0.244227", "0.13343,0.136207,0.142682,0.156911,0.185443,0.213594,0.237386,0.285842,0.325887", "0.166231,0.169645,0.177604,0.195035,0.229732,0.263677,0.292178,0.349795,0.397107");
}
}
timing () {
related_pin : "C";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.14825,0.154358,0.169318,0.205739,0.294073,0.509218,1.03736", "0.149477,0.155566,0.170522,0.207086,0.296011,0.512207,1.04131", "0.158589,0.164582,0.179332,0.21555,0.30425,0.520988,1.05131", "0.183719,0.18964,0.204221,0.240064,0.32808,0.544215,1.07501", "0.23984,0.246143,0.26125,0.297383,0.385115,0.600459,1.13053", "0.339992,0.348439,0.368475,0.414286,0.515253,0.733984,1.2636", "0.50411,0.516987,0.547321,0.615177,0.755394,1.02707,1.57461");
}
cell_fall (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0189462,0.0196711,0.021421,0.0255692,0.0352687,0.0467914,0.0581012,0.0856697,0.113027", "0.0240757,0.0247753,0.0264818,0.030581,0.0402597,0.0517872,0.0631031,0.0906821,0.118044", "0.0351594,0.0360042,0.0379883,0.0424066,0.0518849,0.0633431,0.0746489,0.102232,0.1296", "0.0438531,0.044941,0.0474996,0.0532039,0.064922,0.0767857,0.0880013,0.115537,0.142892", "0.0502408,0.0515353,0.0545818,0.0613784,0.0753366,0.0894124,0.101465,0.128874,0.156199", "0.0602893,0.0619841,0.0659762,0.0748967,0.0932157,0.111631,0.127339,0.159541,0.18701", "0.0666133,0.0686458,0.0734378,0.0841548,0.106176,0.128281,0.147092,0.185528,0.217267", "0.0737872,0.0764675,0.082793,0.0969692,0.126145,0.155409,0.180246,0.23077,0.272265", "0.0751195,0.0783429,0.0859536,0.103032,0.138224,0.173536,0.203481,0.264253,0.314007", "0.0664991,0.0707721,0.0808659,0.103527,0.150282,0.197236,0.237038,0.317641,0.383405", "0.0485038,0.0536641,0.0658545,0.093234,0.14975,0.206503,0.254608,0.351957,0.431249");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.132694,0.140546,0.159898,0.207476,0.324134,0.610271,1.31458", "0.132725,0.140571,0.159912,0.207478,0.324133,0.610275,1.31458", "0.132678,0.140528,0.159877,0.207459,0.324131,0.610272,1.31459", "0.132752,0.140587,0.159911,0.207464,0.324128,0.610275,1.31457", "0.142722,0.149947,0.167881,0.212566,0.3249,0.610267,1.31458", "0.184676,0.192308,0.2108,0.25427,0.353192,0.618469,1.31454", "0.277908,0.286752,0.307925,0.356946,0.465898,0.706523,1.33858");
}
fall_transition (ital_delay_11_9) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.032288,0.0459661,0.0797506,0.113535");
values("0.0155407,0.0163608,0.0183608,0.0232012,0.0349015,0.0492339,0.0635661,0.099051,0.134619", "0.0154989,0.0162652,0.018168,0.0229418,0.0347879,0.0491801,0.0635364,0.0990414,0.134616", "0.0204268,0.020976,0.0223342,0.0260025,0.0360261,0.0493812,0.0633966,0.0989997,0.134601", "0.0267227,0.0274589,0.0291988,0.0331289,0.0416621,0.053228,0.0657753,0.0991799,0.13456", "0.0322465,0.0331098,0.0351457,0.0397246,0.0493186,0.0596451,0.070898,0.101752,0.135173", "0.043404,0.0445199,0.0471442,0.0530026,0.06513,0.0775275,0.0882828,0.114214,0.14357", "0.0532802,0.054617,0.057751,0.0647164,0.0790095,0.0934941,0.105974,0.131994,0.157874", "0.0733752,0.0751543,0.0793115,0.0884747,0.107019,0.12555,0.141369,0.173963,0.20126", "0.0912493,0.0934179,0.0984734,0.109553,0.131761,0.153736,0.172373,0.210525,0.242251", "0.127747,0.1307,0.137562,0.15249,0.181978,0.210703,0.234814,0.283697,0.323959", "0.160339,0.163987,0.172444,0.190754,0.226572,0.261114,0.2899,0.347866,0.395331");
}
}
timing () {
related_pin : "D_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.129379,0.135113,0.149546,0.185911,0.275589,0.49321,1.02361", "0.134186,0.139917,0.154342,0.190684,0.280327,0.497972,1.02845", "0.145277,0.150983,0.165343,0.201528,0.290896,0.508414,1.03917", "0.169553,0.175155,0.189293,0.225106,0.314016,0.531316,1.06261", "0.210416,0.215819,0.229539,0.26466,0.352785,0.569498,1.10085", "0.26323,0.268363,0.281388,0.315262,0.402348,0.618017,1.14865", "0.315249,0.320379,0.33302,0.365083,0.449561,0.663421,1.1927");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.1278,0.129314,0.13282,0.140437,0.155695,0.185121,0.244868", "0.133115,0.13463,0.13814,0.145765,0.161035,0.190472,0.250227", "0.146168,0.147682,0.151189,0.158811,0.174081,0.203525,0.263287", "0.177832,0.17934,0.182837,0.19044,0.205698,0.235147,0.294922", "0.251953,0.253461,0.256959,0.264578,0.279907,0.309488,0.369375", "0.389439,0.391322,0.395675,0.405049,0.423293,0.456245,0.518635", "0.612283,0.614734,0.620404,0.632651,0.656488,0.698071,0.768573");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.122249,0.130867,0.151944,0.202841,0.323212,0.610254,1.31456", "0.122247,0.130864,0.15194,0.202834,0.32321,0.610254,1.31457", "0.122182,0.130794,0.151862,0.202754,0.323176,0.610254,1.31459", "0.121476,0.130091,0.151183,0.202208,0.323006,0.61025,1.31457", "0.120793,0.129273,0.150132,0.201011,0.322436,0.610225,1.31456", "0.121724,0.129867,0.150048,0.200004,0.321806,0.610497,1.31451", "0.130125,0.137451,0.15575,0.202146,0.320663,0.611129,1.31508");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00123499,0.0030504,0.00753443,0.0186099,0.0459661,0.113535");
values("0.0323069,0.0331688,0.0352333,0.0400737,0.0513151,0.0778231,0.143635", "0.0323062,0.0331679,0.0352318,0.0400722,0.0513139,0.0778216,0.143634", "0.0323094,0.0331715,0.0352361,0.0400765,0.0513168,0.0778222,0.143634", "0.0323392,0.0332035,0.0352714,0.0401156,0.0513499,0.0778363,0.143634", "0.0335694,0.0343891,0.036357,0.0410242,0.0519933,0.0781846,0.14376", "0.0472131,0.0480792,0.0501171,0.0547002,0.0647243,0.0882407,0.149622", "0.0705006,0.0715754,0.0741035,0.0797229,0.0912293,0.11416,0.168854");
}
}
}
}
