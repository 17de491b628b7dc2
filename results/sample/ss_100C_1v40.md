# Sample library at ss_100C_1v40

Written by scripts/sample_report.py from the CI run of 6268e61; do not edit by hand.

| Figure | Value |
|---|---|
| signoff arcs check | pass, 138 items over all corners |
| median error against the kit's tables (signoff reference) | 18.9% (at most 25%) |
| worst delay or slew against ngspice (signoff arcs) | 0.27 of 5% or 2 ps, sky130_fd_sc_hd__nand2_1/ss_100C_1v40/delay/A-Y/fall: 961.02 ps against 948.06 ps |
| table points, of which added by refinement | 4247, 253 |
| worst interval centre or outer edge middle after refinement | 0.997 of 1.25% or 0.5 ps |
| solver transients, seconds | 10651, 849 s |
| points outside the device tables | 0 (a run with one stops the characterisation) |

The histogram of the error against the kit's tables is drawn by scripts/error_histogram.gp from signoff's models/reference.ss_100C_1v40.csv into build/reports/ss_100C_1v40.png; it is not committed.
