<!-- written by layout/sky130/ota.tcl from designs/sky130/ota.sizes.tcl; make layout-commit copies it -->
# ota on SKY130: rows and pins

The block is 96.61 um wide and 99.81 um high. The x axis of mirror symmetry is x = 0, and y
runs up from the bottom edge. Row y is the bottom of the row.

| row | y (um) | width (um) | height (um) | devices or nets |
|---|---|---|---|---|
| nmos_bias | 5.085 | 95.390 | 3.815 | M6, MSP4, MSP3, MSP2, MSP1, MSP0, MIN4, MIN3, MIN2, MB1, MB4, MB2, MCN, MCIN, MIN1, MIN0, MSN0, MSN1, MSN2, MSN3, MSN4, M6B |
| pmos_stage | 11.945 | 88.380 | 4.040 | MET1, M7, M5, M7B, MET2 |
| pmos_long_a | 16.385 | 28.010 | 4.040 | MCR1, MU3, MCR2 |
| pmos_long_b | 20.825 | 28.010 | 4.040 | MCR1, MU3, MCR2 |
| pmos_long_c | 25.390 | 92.020 | 4.040 | MB3, MU4, MU2 |
| pmos_long_d | 29.955 | 88.890 | 4.040 | MIP4, MIP3, MIP2, MDR, MU0, MU1, MIP1, MIP0, MCIP, MCP |
| error_pair | 35.495 | 69.340 | 4.040 | ME1, ME2 |
| ring_bottom | 41.035 | 82.640 | 0.370 | vss |
| pair_a | 42.905 | 78.900 | 4.040 | dummy, M1, M2 |
| pair_b | 47.935 | 78.900 | 4.040 | dummy, M2, M1 |
| ring_top | 53.475 | 82.640 | 0.370 | vss |
| nmos_long_0 | 54.245 | 84.980 | 3.815 | M3, MD1, MD2, M4 |
| nmos_long_1 | 58.460 | 84.980 | 3.815 | M3, MD1, MD2, M4 |
| nmos_long_2 | 62.675 | 84.980 | 3.815 | M3, MD1, MD2, M4 |
| passives | 69.080 | 96.610 | 28.440 | CCM1, CC1, RCM1, RZ1, RDEG, CC2, RZ2, RCM2, CCM2 |

| pin | edge | x (um) |
|---|---|---|
| inp | top | -22.600 |
| inn | top | 22.600 |
| outp | top | -21.095 |
| outn | top | 21.095 |
| senp | top | -40.115 |
| senn | top | 40.115 |
| vcm | top | 18.175 |
| ibias | bottom | -4.065 |
| trim[4] | bottom | -40.455 |
| trim[3] | bottom | -36.795 |
| trim[2] | bottom | -34.535 |
| trim[1] | bottom | 27.240 |
| trim[0] | bottom | 29.470 |
| cal | bottom | 26.010 |
| vdd | top | -1.300, 1.300 |
| vss | bottom | -1.750 |
