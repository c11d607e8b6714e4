# Coefficients of the NBTI tests, chosen for round hand calculations
A_NBTI 1.0
B_NBTI 0.1
K 2.0
E_a 0.1
T_ref 25.0
E_T 0.0
E_F_stress 0.1
E_F_relax -0.1
R 0.5
beta 0.5
