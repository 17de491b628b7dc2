# Sample library at ff_100C_1v65

Written by scripts/sample_report.py from the CI run of 6268e61; do not edit by hand.

| Figure | Value |
|---|---|
| signoff arcs check | pass, 138 items over all corners |
| median error against the kit's tables (signoff reference) | 14.8% (at most 25%) |
| worst delay or slew against ngspice (signoff arcs) | 0.21 of 5% or 2 ps, sky130_fd_sc_hd__inv_1/ff_100C_1v65/delay/A-Y/rise/between: 71.30 ps against 72.04 ps |
| table points, of which added by refinement | 2412, 162 |
| worst interval centre or outer edge middle after refinement | 1.000 of 1.25% or 0.5 ps |
| solver transients, seconds | 5892, 260 s |
| points outside the device tables | 0 (a run with one stops the characterisation) |

The histogram of the error against the kit's tables is drawn by scripts/error_histogram.gp from signoff's models/reference.ff_100C_1v65.csv into build/reports/ff_100C_1v65.png; it is not committed.
