# Sample library at tt_025C_1v80

Written by scripts/sample_report.py from the CI run of 6268e61; do not edit by hand.

| Figure | Value |
|---|---|
| signoff arcs check | pass, 138 items over all corners |
| median error against the kit's tables (signoff reference) | 7.2% (at most 25%) |
| worst delay or slew against ngspice (signoff arcs) | 0.20 of 5% or 2 ps, sky130_fd_sc_hd__nand2_1/tt_025C_1v80/slew/A-Y/fall/between: 55.47 ps against 56.04 ps |
| table points, of which added by refinement | 2589, 171 |
| worst interval centre or outer edge middle after refinement | 0.954 of 1.25% or 0.5 ps |
| solver transients, seconds | 6370, 327 s |
| points outside the device tables | 0 (a run with one stops the characterisation) |

The histogram of the error against the kit's tables is drawn by scripts/error_histogram.gp from signoff's models/reference.tt_025C_1v80.csv into build/reports/tt_025C_1v80.png; it is not committed.
