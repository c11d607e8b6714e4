# NBTI coefficients shipped with ITAL
#
# These values are not calibrated for sky130. They give shifts of the size
# the aged libraries are trained for, some tens of mV after years of stress,
# and stand in until a calibration of the kit's PMOS supplies its own set.
# The keys are those of the trapping-detrapping model of Cha, Liu and Milor
# (2017), section Key Technical Terms and Definitions, with ITAL's own form of
# phi and its own detrapping law, as the guide's page NBTI model and missions
# gives them.
#
#   A_NBTI, B_NBTI   trapped charge at 1 s and its rise per unit of ln(t / 1 s)
#   K                threshold shift per unit of trapped charge, mV
#   E_a              activation energy, eV
#   T_ref            temperature at which the Arrhenius factor is 1, C
#   E_T              trap level, eV
#   E_F_stress       effective Fermi level under stress, eV
#   E_F_relax        effective Fermi level at rest, eV
#   R, beta          detrapping law of the off hours
A_NBTI 0.0
B_NBTI 1.0
K 4.0
E_a 0.1
T_ref 125.0
E_T 0.0
E_F_stress 0.1
E_F_relax -0.05
R 0.35
beta 0.25
