# Convergence of the watched values

Test input of the convergence table reader, written by hand in the form of the generated report.

## 1 Largest changes

Table 1 gives the largest change of each value over every watched item and run.

| Value | Kind | Largest change | State-edge | Run | Tolerance |
|---|---|---:|---|---|---:|
| tau | relative | 2.1e-05 | inv_1 | tt_step_half | 6.3e-05 |
| p_inv | relative | 0.00043 | inv_1 | tt_reltol_1e-5 | 0.00129 |
| g | relative | 0.00061 | nand3_2/A-Y-B=1,C=1/rise | tt_reltol_1e-5 | 0.00183 |
| p | relative | 0.0012 | nand3_2/A-Y-B=1,C=1/fall | tt_step_half | 0.0036 |
| k | absolute | 0.00017 | inv_1/A-Y/fall | tt_step_half | 0.00051 |
| Cin | relative | 3.2e-05 | inv_1/A-Y/rise | tt_reltol_1e-5 | 9.6e-05 |
| delay | relative | 0.00029 | nand3_2/A-Y-B=1,C=1/rise | tt_step_half | 0.00087 |
| slew | relative | 0.00074 | inv_1/A-Y/fall | tt_reltol_1e-5 | 0.00222 |
