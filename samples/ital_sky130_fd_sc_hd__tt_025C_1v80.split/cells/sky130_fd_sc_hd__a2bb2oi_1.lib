cell ("sky130_fd_sc_hd__a2bb2oi_1") {
area : 8.7584;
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
pin ("A1_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00239766;
rise_capacitance : 0.00239043;
fall_capacitance : 0.00240488;
}
pin ("A2_N") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00256987;
rise_capacitance : 0.0025704;
fall_capacitance : 0.00256934;
}
pin ("B1") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00238338;
rise_capacitance : 0.00238454;
fall_capacitance : 0.00238221;
}
pin ("B2") {
direction : input;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
capacitance : 0.00262271;
rise_capacitance : 0.00260969;
fall_capacitance : 0.00263572;
}
pin ("Y") {
direction : output;
function : "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
power_down_function : "(!VPWR + VGND)";
related_power_pin : "VPWR";
related_ground_pin : "VGND";
max_capacitance : 0.0695901;
timing () {
related_pin : "A1_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.103018,0.113522,0.136942,0.188913,0.304688,0.565289,1.15624", "0.107713,0.118208,0.141608,0.193581,0.309408,0.570063,1.16103", "0.118326,0.128755,0.152068,0.204025,0.320041,0.580995,1.17218", "0.138426,0.148777,0.171978,0.223854,0.340008,0.601374,1.19301", "0.165482,0.175769,0.198881,0.25067,0.366674,0.628239,1.22033", "0.194683,0.204818,0.227667,0.279091,0.394969,0.656593,1.24889", "0.206697,0.216753,0.239396,0.290493,0.406029,0.667472,1.25987", "0.207546,0.217622,0.240152,0.291013,0.406225,0.667428,1.25993");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.128683,0.133426,0.142706,0.159836,0.191116,0.25137,0.378527", "0.13337,0.138113,0.147389,0.164523,0.195814,0.256071,0.383236", "0.145584,0.150314,0.159569,0.176687,0.207971,0.268227,0.395395", "0.172771,0.177485,0.186725,0.203842,0.235143,0.295424,0.422604", "0.230904,0.235802,0.24536,0.262864,0.29453,0.355038,0.482295", "0.334453,0.340045,0.35089,0.370562,0.405149,0.468447,0.597229", "0.509186,0.516187,0.529673,0.553706,0.594151,0.663186,0.794998");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0707702,0.0843402,0.115045,0.184331,0.341287,0.697943,1.50891", "0.0707589,0.0843298,0.115023,0.184339,0.341215,0.697985,1.50915", "0.0707589,0.0843322,0.115041,0.184346,0.341368,0.697816,1.50865", "0.0706951,0.0842763,0.115012,0.184279,0.341326,0.697812,1.50866", "0.0710341,0.0846543,0.115443,0.184639,0.34146,0.697998,1.50909", "0.0719206,0.0852878,0.115795,0.18508,0.342033,0.698381,1.50929", "0.0772805,0.0895697,0.118364,0.18609,0.342607,0.698859,1.50983");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0352466,0.0377146,0.0435551,0.0569024,0.0864582,0.15386,0.313556", "0.0352498,0.037711,0.0435677,0.0569059,0.0864706,0.153859,0.313551", "0.0352575,0.0377181,0.0435716,0.0569129,0.0864638,0.153837,0.313536", "0.0353045,0.0377807,0.0436389,0.0569604,0.0864951,0.153859,0.313553", "0.0376419,0.0399473,0.0455018,0.0583163,0.0872967,0.154174,0.313625", "0.0458718,0.0481337,0.0536082,0.0662849,0.0946706,0.159834,0.316154", "0.0632661,0.0655225,0.0710549,0.0837218,0.110949,0.172366,0.322944");
}
}
timing () {
related_pin : "A2_N";
timing_sense : positive_unate;
timing_type : combinational;
cell_rise (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0998482,0.110408,0.133873,0.185779,0.30126,0.561447,1.15204", "0.104405,0.114941,0.138401,0.190374,0.306021,0.566311,1.15692", "0.114158,0.124628,0.148014,0.200066,0.3161,0.57688,1.16778", "0.13123,0.141591,0.164835,0.216785,0.333014,0.594356,1.18583", "0.152791,0.163087,0.186227,0.238139,0.354188,0.615756,1.2078", "0.173677,0.183784,0.206589,0.257993,0.373925,0.63565,1.22787", "0.178846,0.188894,0.211456,0.262454,0.377925,0.639434,1.23183", "0.174124,0.184289,0.206816,0.257506,0.372604,0.633751,1.22634");
}
cell_fall (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.118229,0.122989,0.132284,0.149434,0.180734,0.241001,0.368169", "0.121145,0.125897,0.135189,0.15234,0.183648,0.243923,0.371095", "0.131728,0.136456,0.145714,0.162844,0.194144,0.254417,0.381588", "0.160168,0.164866,0.174091,0.19121,0.222538,0.282846,0.41006", "0.225239,0.230144,0.239738,0.257311,0.289087,0.349686,0.476979", "0.334869,0.340872,0.352256,0.372131,0.406328,0.469492,0.599086", "0.513208,0.520901,0.535502,0.560713,0.601197,0.668366,0.798822");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0706312,0.0841785,0.114898,0.18418,0.341079,0.697682,1.50876", "0.0706479,0.0842013,0.114884,0.184188,0.341209,0.697886,1.50897", "0.0706062,0.0841672,0.114886,0.184128,0.341188,0.697683,1.50871", "0.0706781,0.0842103,0.114812,0.184118,0.341073,0.697686,1.50904", "0.070988,0.0846206,0.115449,0.184685,0.341364,0.697894,1.50903", "0.0723131,0.0855098,0.115867,0.185079,0.342043,0.698279,1.50913", "0.0799216,0.0917998,0.119769,0.186535,0.342684,0.699162,1.50931");
}
fall_transition (ital_delay_8_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0352378,0.0377096,0.0435651,0.0569089,0.0864705,0.153852,0.313557", "0.035243,0.0377118,0.0435686,0.0569122,0.0864728,0.153837,0.31349", "0.0352677,0.0377303,0.0435928,0.056928,0.0864814,0.153839,0.313511", "0.0353593,0.03784,0.0437071,0.0570036,0.0865131,0.153848,0.313545", "0.0359136,0.0383368,0.0441121,0.0572982,0.0866737,0.153912,0.313513", "0.0389171,0.0410985,0.0464435,0.0590284,0.0877011,0.15438,0.31367", "0.0519692,0.0537261,0.0580842,0.0689058,0.0956947,0.161032,0.317537", "0.0730313,0.0749832,0.0796812,0.0902504,0.113498,0.17154,0.322964");
}
}
timing () {
related_pin : "B1";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0950041,0.105008,0.12751,0.178146,0.29255,0.552159,1.14254", "0.100053,0.110139,0.132798,0.183652,0.29828,0.558039,1.14849", "0.113021,0.123115,0.145844,0.196882,0.311798,0.571844,1.16249", "0.141954,0.152001,0.174632,0.225623,0.34068,0.601044,1.19204", "0.20042,0.211903,0.236521,0.28793,0.402948,0.663475,1.25482", "0.301637,0.317649,0.350856,0.416608,0.543517,0.804972,1.39681", "0.465422,0.490903,0.542777,0.640944,0.815176,1.12359,1.72272");
}
cell_fall (ital_delay_9_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0343578,0.0384209,0.0472326,0.0662236,0.10776,0.200458,0.409942", "0.0386134,0.0426745,0.0514845,0.070492,0.112039,0.204746,0.414235", "0.047816,0.0518028,0.0605521,0.0795796,0.121189,0.21394,0.423451", "0.064886,0.0697369,0.0798081,0.100116,0.141995,0.234924,0.444527", "0.0886605,0.0957134,0.109964,0.137051,0.186906,0.282877,0.493005", "0.103321,0.112525,0.131103,0.16601,0.227394,0.335687,0.548473", "0.111192,0.122248,0.144575,0.186391,0.259044,0.381342,0.603408", "0.115587,0.130245,0.159879,0.215318,0.310822,0.465846,0.722117", "0.109234,0.126925,0.162706,0.229666,0.344771,0.529818,0.822904");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.070766,0.0843006,0.114897,0.184195,0.341159,0.697802,1.50853", "0.0707903,0.0842862,0.114896,0.184195,0.341097,0.697765,1.50883", "0.0708105,0.0842702,0.114901,0.184197,0.341187,0.697718,1.509", "0.0712938,0.0846085,0.114989,0.184198,0.341108,0.697939,1.509", "0.0844746,0.0963287,0.123754,0.188338,0.341224,0.697864,1.50901", "0.122609,0.136147,0.165279,0.226647,0.363062,0.700967,1.50891", "0.204902,0.222323,0.258663,0.33005,0.470654,0.769071,1.52148");
}
fall_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0273884,0.0322723,0.0426064,0.0660693,0.119657,0.242195,0.521722", "0.0272184,0.0318596,0.042543,0.0660415,0.119671,0.24216,0.521657", "0.0278561,0.0322705,0.0423957,0.0659122,0.11966,0.242191,0.521732", "0.0351777,0.0392937,0.0484893,0.0696203,0.120562,0.242238,0.521697", "0.0534873,0.0584331,0.0690524,0.0904308,0.135951,0.247229,0.521569", "0.0895236,0.0964831,0.110851,0.138116,0.189507,0.292116,0.537866", "0.155477,0.166274,0.188011,0.228081,0.29764,0.418707,0.651643");
}
}
timing () {
related_pin : "B2";
timing_sense : negative_unate;
timing_type : combinational;
cell_rise (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0772873,0.0878236,0.110987,0.162193,0.276922,0.536686,1.12711", "0.081253,0.091833,0.115289,0.167084,0.282528,0.542708,1.13339", "0.0933518,0.10372,0.126982,0.17902,0.295106,0.556179,1.14725", "0.121785,0.131964,0.154816,0.206331,0.322502,0.584276,1.17655", "0.174897,0.187688,0.214347,0.267702,0.383337,0.645192,1.23818", "0.262579,0.281657,0.319547,0.390648,0.522387,0.785141,1.37868", "0.400599,0.431645,0.492344,0.601514,0.785979,1.10153,1.70308");
}
cell_fall (ital_delay_10_10) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.00966352,0.0134283,0.0219988,0.0305692,0.0500797,0.0695901");
values("0.0310196,0.0350981,0.043928,0.0629427,0.0838687,0.10449,0.150978,0.197195,0.30204,0.406682", "0.0352237,0.0393015,0.0481357,0.0671754,0.0881201,0.108753,0.155255,0.201477,0.30633,0.410976", "0.0458821,0.0497558,0.0584309,0.0774464,0.0984198,0.119077,0.165608,0.211845,0.316716,0.42137", "0.0648255,0.0703365,0.0813967,0.102078,0.122835,0.14346,0.189994,0.236233,0.341114,0.445771", "0.0781477,0.0851974,0.099395,0.125877,0.150635,0.172072,0.218428,0.264623,0.369441,0.474081", "0.0871937,0.0955567,0.112321,0.143718,0.172968,0.1982,0.247125,0.293201,0.397927,0.502497", "0.0996781,0.11044,0.132155,0.172813,0.21069,0.243272,0.305807,0.358563,0.463982,0.568367", "0.105517,0.11825,0.144018,0.19237,0.237441,0.276174,0.350343,0.412655,0.530401,0.634594", "0.105902,0.122385,0.155719,0.218571,0.277231,0.327688,0.424107,0.5048,0.656308,0.781951", "0.0962662,0.115737,0.15527,0.229914,0.299784,0.359918,0.474838,0.570935,0.750848,0.89943");
}
rise_transition (ital_delay_7_7) {
index_1("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.054906,0.068327,0.0987753,0.167823,0.324477,0.680671,1.49181", "0.0549624,0.0683479,0.0987824,0.167758,0.324491,0.680937,1.49202", "0.0550244,0.0683954,0.0987872,0.167824,0.324557,0.681134,1.49205", "0.0566154,0.0692803,0.0990218,0.16784,0.324607,0.680835,1.4924", "0.0729538,0.0852503,0.11113,0.1737,0.324824,0.681047,1.49179", "0.111313,0.125282,0.154849,0.216262,0.349878,0.684746,1.49243", "0.19332,0.211304,0.248291,0.320517,0.460689,0.757051,1.50552");
}
fall_transition (ital_delay_11_7) {
index_1("0.01,0.0230506,0.0531329,0.0878035,0.122474,0.202392,0.282311,0.466527,0.650743,1.07537,1.5");
index_2("5e-4,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
values("0.0275892,0.0321362,0.042719,0.0661143,0.11968,0.242233,0.521559", "0.0271872,0.0318608,0.0423241,0.0660659,0.119673,0.242178,0.521573", "0.0284429,0.0325979,0.0423759,0.0658116,0.119646,0.24212,0.521747", "0.0345604,0.0381893,0.0465964,0.0674669,0.119555,0.242178,0.521718", "0.0400761,0.0447471,0.0534206,0.0724212,0.12092,0.242184,0.521525", "0.0522218,0.0575502,0.0682236,0.0885237,0.130989,0.243341,0.521747", "0.0629291,0.0691094,0.0813833,0.104479,0.146763,0.250104,0.521729", "0.0844931,0.0924563,0.108045,0.136636,0.186805,0.280319,0.527266", "0.103208,0.112855,0.131338,0.164987,0.222556,0.321171,0.547071", "0.140624,0.153327,0.177919,0.221684,0.294329,0.413848,0.624413", "0.172855,0.188343,0.218137,0.270605,0.35705,0.495218,0.723273");
}
}
}
}
