# Keeper sizing loop: every point

Written by `make keeper` (`yardsizer keeper`), main at 180d094; 104 points in 15.7 min. Every point was placed, drawn, extracted by `signoff extract` and simulated on that extracted netlist. Delay and energy are the kit comparison's DATA-NULL cycle ratios (the larger load's, and the worst cycle's), area is the LEF footprint, Qc is the least critical charge of Y over the hold states with Y at 0 and at 1 (typ_1p20V_25C, one bisection from 1 to 1000 fC). Where lclayout fails its own LVS, the point is placed by draw.py's own Euler order, and pareto.csv gives lclayout's failure. Contention is the slowest edge at fs and sf, 1.08 V, -40 C. The mark is the Pareto marking over delay and energy at typ_1p20V_25C, area and Qc; a failed point stays in the table with its corner and reason.

The locked rows that a point must meet are read from signoff/yardsizer.limits.toml. The agreement of two bisections (upset_agree) is not judged here: the loop takes one bisection a point.

## ys_th22_1

Chosen: ys_th22_s12, which meets every locked row that the loop judges.

| point | axis | keeper N | keeper P | reset P | output N/P | placed by | area um2 | delay typ_1p20V_25C | delay slow_1p08V_125C | energy typ_1p20V_25C | energy slow_1p08V_125C | cycle 20 fF ps | Qc Y=0 fC | Qc Y=1 fC | cold edge ns | wiring fF | mark | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ys_th22_k01 | keeper | 0.74/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.80 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k02 | keeper | 0.69/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.80 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k03 | keeper | 0.64/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.81 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k04 | keeper | 0.59/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.81 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k05 | keeper | 0.54/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.81 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k06 | keeper | 0.49/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.81 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k07 | keeper | 0.44/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.81 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k08 | keeper | 0.39/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | - | - | - | - | - | - | - | 2.82 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k09 | keeper | 0.34/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | - | 2.3 | - | 1.65 | - | 16.13 | 10.51 | - | 2.82 | failed: typ_1p20V_25C@-40C: fab, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th22_k10 | keeper | 0.29/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 1.71 | 1.51 | 1.3 | 1.17 | 591.7 | 14.68 | 10.48 | - | 2.82 | failed: fs_sf_1p08V_m40C: fs: pab, step 0 (AB rise): Z did not cross 0.54 V within its 5 ns window | - |
| ys_th22_k11 | keeper | 0.24/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 1.32 | 1.26 | 1.07 | 1.03 | 452.4 | 13.4 | 10.44 | 1.13 | 2.82 | dominated | contention_delay_th22_1 (fs_sf_1p08V_m40C): 1.132 against max 1; kit_delay_th22_1 (typ_1p20V_25C): 1.32 against max 1; kit_delay_th22_1 (slow_1p08V_125C): 1.258 against max 1; kit_energy_th22_1 (typ_1p20V_25C): 1.071 against max 1; kit_energy_th22_1 (slow_1p08V_125C): 1.025 against max 1 |
| ys_th22_k12 | keeper | 0.19/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 1.17 | 1.15 | 0.988 | 0.965 | 402 | 12.44 | 10.41 | 0.599 | 2.83 | dominated | kit_delay_th22_1 (typ_1p20V_25C): 1.172 against max 1; kit_delay_th22_1 (slow_1p08V_125C): 1.148 against max 1 |
| ys_th22_k13 | keeper | 0.15/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 1.16 | 1.16 | 0.983 | 0.971 | 398.6 | 12.36 | 10.34 | 0.693 | 2.83 | dominated | kit_delay_th22_1 (typ_1p20V_25C): 1.161 against max 1; kit_delay_th22_1 (slow_1p08V_125C): 1.156 against max 1 |
| ys_th22_k14 | keeper | 0.15/0.23 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 1 | 1 | 0.901 | 0.892 | 345.5 | 10.51 | 10.3 | 0.36 | 2.86 | non-dominated | kit_delay_th22_1 (typ_1p20V_25C): 1.002 against max 1; kit_delay_th22_1 (slow_1p08V_125C): 1.002 against max 1 |
| ys_th22_k15 | keeper | 0.15/0.33 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.958 | 0.962 | 0.877 | 0.871 | 329.9 | 9.598 | 10.3 | 0.296 | 2.88 | non-dominated | none |
| ys_th22_k16 | keeper | 0.15/0.43 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.938 | 0.944 | 0.865 | 0.861 | 322.3 | 8.972 | 10.3 | 0.266 | 2.89 | non-dominated | none |
| ys_th22_k17 | keeper | 0.15/0.53 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.933 | 0.942 | 0.861 | 0.858 | 319.7 | 8.587 | 10.37 | 0.25 | 2.92 | non-dominated | qcrit_th22_1 (typ_1p20V_25C): 8.587 against min 8.8 |
| ys_th22_k18 | keeper | 0.15/0.63 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.932 | 0.943 | 0.86 | 0.858 | 318.3 | 8.274 | 10.44 | 0.241 | 2.94 | non-dominated | qcrit_th22_1 (typ_1p20V_25C): 8.274 against min 8.8 |
| ys_th22_k19 | keeper | 0.15/0.73 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 19.35 | 0.938 | 0.95 | 0.863 | 0.861 | 318.8 | 8.081 | 10.55 | 0.235 | 3.01 | dominated | qcrit_th22_1 (typ_1p20V_25C): 8.081 against min 8.8 |
| ys_th22_k20 | keeper | 0.15/0.83 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 19.35 | 0.94 | 0.954 | 0.864 | 0.863 | 318.8 | 7.919 | 10.58 | 0.231 | 3.03 | dominated | qcrit_th22_1 (typ_1p20V_25C): 7.919 against min 8.8 |
| ys_th22_k21 | keeper | 0.15/0.93 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 19.35 | 0.947 | 0.962 | 0.867 | 0.867 | 319.9 | 7.787 | 10.66 | 0.229 | 3.06 | dominated | qcrit_th22_1 (typ_1p20V_25C): 7.787 against min 8.8 |
| ys_th22_k22 | keeper | 0.15/1 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 19.35 | 0.952 | 0.968 | 0.87 | 0.87 | 321 | 7.734 | 10.69 | 0.228 | 3.08 | dominated | qcrit_th22_1 (typ_1p20V_25C): 7.734 against min 8.8 |
| ys_th22_s01 | stack | 0.15/0.43 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.894 | 0.905 | 0.872 | 0.869 | 309.4 | 9.186 | 10.44 | 0.23 | 2.86 | non-dominated | none |
| ys_th22_s02 | stack | 0.15/0.43 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.865 | 0.878 | 0.881 | 0.879 | 300.3 | 9.374 | 10.58 | 0.215 | 2.84 | dominated | none |
| ys_th22_s03 | stack | 0.15/0.43 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.848 | 0.861 | 0.891 | 0.89 | 294.2 | 9.598 | 10.73 | 0.219 | 2.83 | non-dominated | none |
| ys_th22_s04 | stack | 0.15/0.43 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.836 | 0.849 | 0.902 | 0.902 | 290.1 | 9.794 | 10.87 | 0.223 | 2.80 | dominated | none |
| ys_th22_s05 | stack | 0.15/0.33 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.907 | 0.916 | 0.881 | 0.877 | 314.5 | 9.794 | 10.41 | 0.248 | 2.85 | non-dominated | none |
| ys_th22_s06 | stack | 0.15/0.33 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.875 | 0.885 | 0.888 | 0.885 | 303.6 | 10.03 | 10.55 | 0.217 | 2.83 | non-dominated | none |
| ys_th22_s07 | stack | 0.15/0.33 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.855 | 0.864 | 0.897 | 0.896 | 296.5 | 10.23 | 10.69 | 0.219 | 2.82 | non-dominated | none |
| ys_th22_s08 | stack | 0.15/0.33 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.841 | 0.851 | 0.907 | 0.906 | 291.7 | 10.44 | 10.84 | 0.222 | 2.78 | non-dominated | none |
| ys_th22_s09 | inverter | 0.15/0.43 | 0.3/0.13 | 1.9/0.13 | 1.11/1.68 | lclayout | 16.93 | 0.802 | 0.82 | 0.928 | 0.929 | 257.9 | 10.2 | 11.21 | 0.208 | 2.78 | non-dominated | none |
| ys_th22_s10 | inverter | 0.15/0.43 | 0.3/0.13 | 1.9/0.13 | 1.48/2.24 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th22_s10: no routing found between the rows for this placement with up to 2 Metal2 trunks (A and B cross; B and Y cross; Y and Z cross on Metal1) | - |
| ys_th22_s11 | keeper pmos | 0.15/0.43 | 0.15/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.805 | 0.802 | 0.873 | 0.863 | 279.2 | 9.728 | 9.469 | 0.201 | 2.80 | non-dominated | none |
| ys_th22_s12 | keeper pmos | 0.15/0.43 | 0.15/0.13 | 1.9/0.13 | 1.11/1.68 | lclayout | 16.93 | 0.77 | 0.774 | 0.901 | 0.894 | 248.1 | 10.13 | 9.894 | 0.187 | 2.79 | non-dominated | none |
| ys_th22_s13 | keeper pmos | 0.15/0.43 | 0.15/0.13 | 1.9/0.13 | 1.48/2.24 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th22_s13: no routing found between the rows for this placement with up to 2 Metal2 trunks (A and B cross; B and Y cross; Y and Z cross on Metal1) | - |
| ys_th22_s14 | inverter | 0.15/0.33 | 0.3/0.13 | 1.9/0.13 | 1.11/1.68 | lclayout | 16.93 | 0.804 | 0.821 | 0.931 | 0.931 | 259.1 | 10.76 | 11.17 | 0.207 | 2.76 | non-dominated | none |
| ys_th22_s15 | inverter | 0.15/0.33 | 0.3/0.13 | 1.9/0.13 | 1.48/2.24 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th22_s15: no routing found between the rows for this placement with up to 2 Metal2 trunks (A and B cross; B and Y cross; Y and Z cross on Metal1) | - |
| ys_th22_s16 | keeper pmos | 0.15/0.33 | 0.15/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 16.93 | 0.809 | 0.806 | 0.878 | 0.867 | 280.7 | 10.37 | 9.437 | 0.2 | 2.79 | dominated | none |
| ys_th22_s17 | keeper pmos | 0.15/0.33 | 0.15/0.13 | 1.9/0.13 | 1.11/1.68 | lclayout | 16.93 | 0.771 | 0.775 | 0.904 | 0.896 | 249.3 | 10.73 | 9.86 | 0.187 | 2.77 | dominated | none |
| ys_th22_s18 | keeper pmos | 0.15/0.33 | 0.15/0.13 | 1.9/0.13 | 1.48/2.24 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th22_s18: no routing found between the rows for this placement with up to 2 Metal2 trunks (A and B cross; B and Y cross; Y and Z cross on Metal1) | - |

## ys_th23_1

Chosen: ys_th23_s09, which meets every locked row that the loop judges.

| point | axis | keeper N | keeper P | reset P | output N/P | placed by | area um2 | delay typ_1p20V_25C | delay slow_1p08V_125C | energy typ_1p20V_25C | energy slow_1p08V_125C | cycle 20 fF ps | Qc Y=0 fC | Qc Y=1 fC | cold edge ns | wiring fF | mark | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ys_th23_k01 | keeper | 0.74/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.16 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k02 | keeper | 0.69/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.21 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k03 | keeper | 0.64/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.21 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k04 | keeper | 0.59/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.17 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k05 | keeper | 0.54/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.17 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k06 | keeper | 0.49/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.17 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k07 | keeper | 0.44/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.17 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k08 | keeper | 0.39/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.18 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k09 | keeper | 0.34/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.22 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k10 | keeper | 0.29/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.18 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k11 | keeper | 0.24/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | - | - | - | 5.18 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k12 | keeper | 0.19/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | 14.39 | 12.44 | - | 5.19 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k13 | keeper | 0.15/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | - | - | - | - | - | 14.39 | 12.4 | - | 5.19 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23_k14 | keeper | 0.15/0.23 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 26.61 | 1.53 | 1.48 | 0.928 | 0.901 | 606.8 | 12.49 | 12.36 | - | 5.22 | failed: fs_sf_1p08V_m40C: fs: pab, step 1 (AB fall): Z at 1.079 V at the end of its 5 ns window, not within 10% of 0 V | - |
| ys_th23_k15 | keeper | 0.15/0.33 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.34 | 1.33 | 0.865 | 0.852 | 530.4 | 11.55 | 12.36 | 1.04 | 5.27 | non-dominated | contention_delay_th23_1 (fs_sf_1p08V_m40C): 1.038 against max 1; kit_delay_th23_1 (typ_1p20V_25C): 1.343 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.334 against max 1 |
| ys_th23_k16 | keeper | 0.15/0.43 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.26 | 1.27 | 0.838 | 0.831 | 496.7 | 10.87 | 12.36 | 0.666 | 5.29 | non-dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.261 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.268 against max 1 |
| ys_th23_k17 | keeper | 0.15/0.53 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.23 | 1.24 | 0.825 | 0.821 | 481.4 | 10.44 | 12.44 | 0.551 | 5.30 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.226 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.243 against max 1 |
| ys_th23_k18 | keeper | 0.15/0.63 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.2 | 1.23 | 0.817 | 0.815 | 471.2 | 10.06 | 12.49 | 0.493 | 5.30 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.202 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.227 against max 1 |
| ys_th23_k19 | keeper | 0.15/0.73 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 29.03 | 1.21 | 1.24 | 0.822 | 0.822 | 472.5 | 9.894 | 12.61 | 0.464 | 5.39 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.213 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.244 against max 1 |
| ys_th23_k20 | keeper | 0.15/0.83 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 31.45 | 1.21 | 1.25 | 0.821 | 0.822 | 470.1 | 9.696 | 12.7 | 0.444 | 5.45 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.21 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.246 against max 1 |
| ys_th23_k21 | keeper | 0.15/0.93 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 31.45 | 1.21 | 1.25 | 0.822 | 0.825 | 469.2 | 9.566 | 12.74 | 0.431 | 5.51 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.211 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.25 against max 1 |
| ys_th23_k22 | keeper | 0.15/1 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 31.45 | 1.21 | 1.25 | 0.822 | 0.825 | 469.2 | 9.501 | 12.83 | 0.424 | 5.50 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.214 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.254 against max 1 |
| ys_th23_s01 | stack | 0.15/0.63 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.07 | 1.1 | 0.815 | 0.815 | 429.1 | 9.961 | 12.28 | 0.394 | 5.38 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.075 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.101 against max 1 |
| ys_th23_s02 | stack | 0.15/0.63 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.02 | 1.05 | 0.824 | 0.825 | 409.3 | 10.2 | 12.4 | 0.34 | 5.35 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.019 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.049 against max 1 |
| ys_th23_s03 | stack | 0.15/0.63 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th23_s03: no routing found between the rows for this placement with up to 2 Metal2 trunks (Y and Z cross; Y and ns1 cross on Metal1) | - |
| ys_th23_s04 | stack | 0.15/0.63 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th23_s04: no routing found between the rows for this placement with up to 2 Metal2 trunks (Y and Z cross; Y and ns1 cross on Metal1) | - |
| ys_th23_s05 | stack | 0.15/0.53 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.09 | 1.11 | 0.82 | 0.819 | 435.4 | 10.3 | 12.24 | 0.424 | 5.36 | dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.088 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.11 against max 1 |
| ys_th23_s06 | stack | 0.15/0.53 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 29.03 | 1.03 | 1.05 | 0.828 | 0.828 | 413.5 | 10.55 | 12.36 | 0.358 | 5.33 | non-dominated | kit_delay_th23_1 (typ_1p20V_25C): 1.027 against max 1; kit_delay_th23_1 (slow_1p08V_125C): 1.054 against max 1 |
| ys_th23_s07 | stack | 0.15/0.53 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th23_s07: no routing found between the rows for this placement with up to 2 Metal2 trunks (Y and Z cross; Y and ns1 cross on Metal1) | - |
| ys_th23_s08 | stack | 0.15/0.53 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | - | - | - | - | - | - | - | - | - | - | - | failed: layout: ys_th23_s08: no routing found between the rows for this placement with up to 2 Metal2 trunks (Y and Z cross; Y and ns1 cross on Metal1) | - |
| ys_th23_s09 | keeper pmos | 0.15/0.63 | 0.15/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 29.03 | 0.983 | 0.999 | 0.797 | 0.788 | 395.4 | 10.13 | 10.98 | 0.338 | 5.36 | non-dominated | none |
| ys_th23_s10 | keeper pmos | 0.15/0.53 | 0.15/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 29.03 | 0.991 | 1 | 0.801 | 0.791 | 399.4 | 10.48 | 10.95 | 0.356 | 5.34 | non-dominated | kit_delay_th23_1 (slow_1p08V_125C): 1.003 against max 1 |

## ys_th23w2_1

Chosen: ys_th23w2_s10, the closest point; it misses kit_delay_th23w2_1 (typ_1p20V_25C): 1.018 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.027 against max 1.

| point | axis | keeper N | keeper P | reset P | output N/P | placed by | area um2 | delay typ_1p20V_25C | delay slow_1p08V_125C | energy typ_1p20V_25C | energy slow_1p08V_125C | cycle 20 fF ps | Qc Y=0 fC | Qc Y=1 fC | cold edge ns | wiring fF | mark | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ys_th23w2_k01 | keeper | 0.74/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.49 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k02 | keeper | 0.69/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | 28.92 | 11.63 | - | 3.49 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k03 | keeper | 0.64/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.50 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k04 | keeper | 0.59/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.50 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k05 | keeper | 0.54/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.50 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k06 | keeper | 0.49/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.50 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k07 | keeper | 0.44/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.51 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k08 | keeper | 0.39/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.51 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k09 | keeper | 0.34/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.51 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k10 | keeper | 0.29/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.51 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k11 | keeper | 0.24/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | - | - | - | 3.52 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k12 | keeper | 0.19/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | 13.45 | 11.25 | - | 3.52 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k13 | keeper | 0.15/0.13 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | - | - | - | - | - | 13.36 | 11.21 | - | 3.52 | failed: typ_1p20V_25C@-40C: fabc, step 0 (every input rises): Z did not cross 0.6 V within its 3 ns window | - |
| ys_th23w2_k14 | keeper | 0.15/0.23 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | 1.61 | 1.53 | 1.04 | 1.01 | 546.5 | 11.52 | 11.17 | - | 3.54 | failed: fs_sf_1p08V_m40C: fs: pa, step 1 (A fall): Z at 1.079 V at the end of its 5 ns window, not within 10% of 0 V | - |
| ys_th23w2_k15 | keeper | 0.15/0.33 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | 1.4 | 1.37 | 0.969 | 0.952 | 474.2 | 10.55 | 11.17 | 0.95 | 3.57 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.399 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.366 against max 1 |
| ys_th23w2_k16 | keeper | 0.15/0.43 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 19.35 | 1.31 | 1.3 | 0.94 | 0.929 | 444.5 | 9.927 | 11.21 | 0.604 | 3.60 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.315 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.3 against max 1 |
| ys_th23w2_k17 | keeper | 0.15/0.53 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.27 | 1.27 | 0.925 | 0.918 | 428.8 | 9.469 | 11.25 | 0.494 | 3.65 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.271 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.267 against max 1 |
| ys_th23w2_k18 | keeper | 0.15/0.63 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.25 | 1.25 | 0.917 | 0.913 | 420.2 | 9.155 | 11.32 | 0.441 | 3.67 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.249 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.251 against max 1 |
| ys_th23w2_k19 | keeper | 0.15/0.73 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.24 | 1.24 | 0.914 | 0.911 | 415.3 | 8.942 | 11.36 | 0.411 | 3.69 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.237 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.244 against max 1 |
| ys_th23w2_k20 | keeper | 0.15/0.83 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.23 | 1.24 | 0.913 | 0.911 | 412.7 | 8.762 | 11.44 | 0.392 | 3.72 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.233 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.243 against max 1; qcrit_th23w2_1 (typ_1p20V_25C): 8.762 against min 8.8 |
| ys_th23w2_k21 | keeper | 0.15/0.93 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.23 | 1.25 | 0.914 | 0.912 | 411.6 | 8.645 | 11.52 | 0.379 | 3.75 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.233 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.246 against max 1; qcrit_th23w2_1 (typ_1p20V_25C): 8.645 against min 8.8 |
| ys_th23w2_k22 | keeper | 0.15/1 | 0.3/0.13 | 1.12/0.13 | 0.74/1.12 | Euler order | 24.19 | 1.24 | 1.25 | 0.915 | 0.914 | 411.4 | 8.558 | 11.55 | 0.373 | 3.79 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.235 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.249 against max 1; qcrit_th23w2_1 (typ_1p20V_25C): 8.558 against min 8.8 |
| ys_th23w2_s01 | stack | 0.15/0.73 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.16 | 1.18 | 0.924 | 0.923 | 393.7 | 9.124 | 11.52 | 0.35 | 3.65 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.165 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.178 against max 1 |
| ys_th23w2_s02 | stack | 0.15/0.73 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.11 | 1.13 | 0.938 | 0.938 | 377.7 | 9.342 | 11.67 | 0.308 | 3.62 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.111 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.13 against max 1 |
| ys_th23w2_s03 | stack | 0.15/0.73 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.09 | 1.11 | 0.962 | 0.962 | 370.2 | 9.63 | 11.95 | 0.282 | 3.75 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.087 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.11 against max 1 |
| ys_th23w2_s04 | stack | 0.15/0.73 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.06 | 1.09 | 0.977 | 0.978 | 362.1 | 9.827 | 12.11 | 0.261 | 3.70 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.06 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.086 against max 1 |
| ys_th23w2_s05 | stack | 0.15/0.63 | 0.3/0.13 | 1.3/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.17 | 1.18 | 0.926 | 0.924 | 396.4 | 9.342 | 11.44 | 0.367 | 3.63 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.169 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.18 against max 1 |
| ys_th23w2_s06 | stack | 0.15/0.63 | 0.3/0.13 | 1.5/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.11 | 1.13 | 0.939 | 0.938 | 379 | 9.566 | 11.59 | 0.318 | 3.60 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.112 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.128 against max 1 |
| ys_th23w2_s07 | stack | 0.15/0.63 | 0.3/0.13 | 1.7/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.09 | 1.11 | 0.962 | 0.962 | 370.6 | 9.86 | 11.87 | 0.289 | 3.73 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.085 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.106 against max 1 |
| ys_th23w2_s08 | stack | 0.15/0.63 | 0.3/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.06 | 1.08 | 0.976 | 0.977 | 361.9 | 10.06 | 12.03 | 0.265 | 3.68 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.056 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.08 against max 1 |
| ys_th23w2_s09 | keeper pmos | 0.15/0.73 | 0.15/0.13 | 1.9/0.13 | 0.74/1.12 | Euler order | 21.77 | 1.02 | 1.03 | 0.947 | 0.938 | 350 | 9.794 | 10.66 | 0.259 | 3.71 | dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.021 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.032 against max 1 |
| ys_th23w2_s10 | keeper pmos | 0.15/0.63 | 0.15/0.13 | 1.9/0.13 | 0.74/1.12 | lclayout | 21.77 | 1.02 | 1.03 | 0.946 | 0.936 | 349.8 | 9.994 | 10.58 | 0.263 | 3.69 | non-dominated | kit_delay_th23w2_1 (typ_1p20V_25C): 1.018 against max 1; kit_delay_th23w2_1 (slow_1p08V_125C): 1.027 against max 1 |

The plot doc/keeper_pareto.png was drawn by the same `make keeper` run (`yardsizer keeper`).
