Analytic estimate
=================

The analytic bench is the one estimate of line capacitance in drive-couple that does not come from Magic's field solution. It evaluates formulas (1) to (5) of Section II of "Characterization of On-chip Interconnections and Capacitive Coupling Effect on CMOS Operational Amplifier" on the kit's metal stack and sets them against Magic's wire table over the whole sweep. The errors are reported and not gated.

Formulas
--------

.. list-table::
   :header-rows: 1

   * - Formula
     - Term
     - Used for
   * - (1)
     - face to face between the line and the ground plane, eps W L / d
     - ground
   * - (2)
     - face to face between two lines, eps t L / s
     - coupling
   * - (3)
     - fringe from the sidewall to the ground plane
     - ground, at both sidewalls
   * - (4)
     - fringe between two lines, eps L / pi ln((s + 2 W) / s)
     - coupling
   * - (5)
     - edge-to-edge fringe at the line's ends
     - ground, at both ends

The paper's d, the distance to the wide metal below the line, is taken as the line's height above the substrate, which is the ground plane here. Formula (3) is printed with the spacing s in the logarithm's denominator, and the conformal-mapping paper that Section II cites for it has the height there. The bench evaluates it both ways and reports them side by side. Formula (5) is printed with the width W where (3) has the length, so it does not grow with the line, and it is used as printed. Section II gives no count of fringes, so the ground takes (3) at both sidewalls and (5) at both ends.

Stack
-----

The bench reads every number of the stack at run time from the extract section of the kit's Magic technology file (``libs.tech/magic/sky130A.tech``, style ``ngspice``, default variant), and ``config/analytic.toml`` names the lines it uses and holds no value.

.. list-table::
   :header-rows: 1

   * - Layer
     - Height of its bottom (um)
     - Thickness (um)
     - Plate capacitance (aF/um^2)
   * - met1
     - 1.3761
     - 0.36
     - 25.78
   * - met2
     - 2.0061
     - 0.36
     - 17.5

The kit states no permittivity for the dielectric around its metals. The only one it prints is that of the gate oxide in the device models, which is not this dielectric. The bench therefore uses the permittivity that Magic's own plate capacitance implies at the layer's height (eps = C h), 4.007 for met1 and 3.965 for met2 relative to vacuum in the 2-core ``.ci/run`` of source 812ad21 (``reports/analytic.md``). Formula (1) then reproduces Magic's area term by construction, and the ground errors are those of the fringe terms alone. The plan's wording, a permittivity from the kit's stack, cannot be met as written.

A hand evaluation of (2) at one geometry (w = 0.14 um, t = 0.36 um, s = 0.14 um, h = 1.0 um, a relative permittivity of 4.0 and 100 um, 9.107 fF) is the bench's second reference, in ``tests/test_analytic.py``.

Results
-------

In the 2-core ``.ci/run`` of source 812ad21 (``reports/analytic.md``), over the 56 line pairs of the sweep:

.. list-table::
   :header-rows: 1

   * - Estimate
     - Median error
     - Worst error
   * - ground, (1) alone
     - -94.0%
     - -95.1%
   * - ground, (1) + (3) as printed + (5)
     - +1.4%
     - +76.3%
   * - ground, (1) + (3) with the height + (5)
     - -68.1%
     - -72.8%
   * - coupling, (2) alone
     - -52.8%
     - -68.0%
   * - coupling, (2) + (4)
     - -44.1%
     - -60.9%

The lines are narrower than they are thick (0.14 um against 0.36 um) and sit well above the substrate, so the plate term (1) is a few percent of the ground capacitance and the fringes carry the rest. Formula (3) as printed grows as the spacing shrinks and overshoots by up to 76% at 0.14 um, and with the height it misses by about two thirds everywhere. The coupling formulas come within 8 to 10% at 0.14 um and fall short by up to 61% at 1.12 um. None of the formulas is a substitute for Magic on these layers, which is why they are reported and not gated.
