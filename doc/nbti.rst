NBTI model and missions
=======================

This page is your guide to the NBTI model. A mission scenario describes how a
chip lives: for how many years, at which temperatures for how many hours of
each year, how long it is off, and how much of the time a PMOS is under
stress. ITAL turns a mission into a PMOS threshold shift with the
trapping-detrapping model of Cha, Liu and Milor (2017), section Key Technical
Terms and Definitions, and ``ital scale -mission`` writes the aged library at
that shift, as the page Aged libraries describes.

Design
------

The model gives the mean trapped charge after a stress time t, and the
threshold shift in proportion to it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - form
   * - mean trapped charge
     - n(t) = phi(T, E_F) (A_NBTI + B_NBTI ln(t / 1 s))
   * - threshold shift
     - K n, in mV
   * - phi
     - exp(-E_a / k (1/T - 1/T_ref)) / (1 + exp((E_T - E_F) / (k T)))
   * - effective Fermi level
     - E_F = d E_F_stress + (1 - d) E_F_relax, d the stress probability

The paper gives the form n = phi (A + B log t) and lets the duty cycle enter
through an effective Fermi level. The form of phi above, an Arrhenius factor
times the occupancy of a trap level, is ITAL's own parameterisation of that
dependence.

A mission runs year by year, segment by segment, with the equivalent-time
method. At each powered segment's temperature and stress probability, ITAL
finds the stress time that would give the present charge, advances it by the
segment's length and takes the charge there. It carries that time as its log,
u = ln(t / 1 s), set to (n / phi - A) / B and advanced as the log of
exp(u) + dt without forming either exponential, because a fall of phi at a
change of temperature makes exp(u) far too large for a number.

The off hours of a year follow ITAL's own detrapping law. The paper's model
as stated never lowers the trapped charge, so an off time would only pause
ageing. ITAL divides the charge at the end of each year's powered segments by
1 + R (t_off / t_stress)^beta, where t_off is the year's off time and t_stress
the equivalent stress time of the last powered segment, and the next year's
stress starts from the lowered charge. R and beta are coefficients of their
own, and the law is a choice of this project, not a finding of the paper.

Running a mission
-----------------

``bin/ital mission FILE`` prints the shift after the mission's last year and
a table of the trapped charge and the shift at the end of each year.
``-coefficients FILE`` takes another coefficient set, and ``-probability D``
another stress probability. ``bin/ital scale -mission FILE`` writes the aged
library at the mission's shift, named after the mission, for example
ital_sky130_fd_sc_hd__tt_025C_1v80_server. ``make`` writes the library of
every mission under missions/, and ``make report`` writes the report NBTI
shifts of the shipped missions, which sets each mission's shift beside its
static worst case: the mission's highest temperature all year, a stress
probability of 1 and no off time, over the same years.

A mission file, missions/NAME.tcl, holds comment lines and one Tcl dict.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - key
     - value
   * - years
     - the whole number of years the mission lasts
   * - segments
     - the powered part of each year, as a list of dicts of hours and
       temperature in C, run in order
   * - off_hours
     - the hours of each year that the chip is off, after the segments
   * - stress_probability
     - the share of the powered time a PMOS is under stress, from 0 to 1
   * - coefficients
     - the name of a coefficient set under missions/coefficients, by default
       shipped

The segments and the off hours of a year may not pass 8760 hours. ITAL ships
two missions of its own: a server powered all year at 65 C for ten years, and
an automotive-style controller over fifteen years with about a thousand
powered hours a year from -35 C to 125 C and the rest of the year off.

Coefficients
------------

A coefficient file, missions/coefficients/NAME.tcl, holds comment lines and
one dict with the keys A_NBTI, B_NBTI, K, E_a, T_ref, E_T, E_F_stress,
E_F_relax, R and beta. Energies are in eV, T_ref is in C and K in mV per unit
of trapped charge. The shipped set, missions/coefficients/shipped.tcl, is not
calibrated for sky130. It gives shifts of the size the aged libraries are
trained for and shows the method, not the kit. Calibrate the kit's PMOS and
pass your own file with ``-coefficients`` or the mission's coefficients key.

Limits and errors
-----------------

The model's temperatures run from -40 C to 125 C. A mission with a segment
outside that range runs on, and ITAL warns that the model is extrapolated
there. A charge or temperature factor that is not a finite number fails the
run and names its year and segment. A mission or coefficient file that is
missing, holds no dict, has an unknown key, lacks a key, gives a negative
time, an empty profile, a stress probability outside 0 to 1 or a year of
more than 8760 hours fails with the file and the key.

Checks and their tests
----------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - check
     - tested in
   * - the model at constant temperature against a closed form written apart,
       to 1e-9 relative, each year, and phi against its own evaluation
     - tests/nbti.test closed-form and closed-form-phi
   * - a year with an on-to-off switch and a step from 125 C to -40 C
       against hand calculations
     - tests/nbti.test switch-on-off and step-hot-cold
   * - the charge falls in the off hours and further in longer ones, and
       stress after recovery climbs back towards the stress-only curve
     - tests/nbti.test recovery-falls and recovery-climbs
   * - a single off hour a year lowers the charge and the shift by the
       detrapping law, evaluated apart in the test to 1e-9 relative
     - tests/nbti.test recovery-one-hour
   * - extrapolation reported at 125.1 C and -40.1 C and not at 125 C or
       -40 C
     - tests/nbti.test extrapolation-edges
   * - garbled and missing inputs fail
     - tests/nbti.test mission and coefficients cases, non-finite

The fault log10_model of signoff/aged.toml applies a patch that takes the log
to base 10, and sign-off requires tests/nbti.test to fail on it with the line
that names the disagreement with the closed form.
