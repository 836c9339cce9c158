# Cell: cascode out of saturation at ss_cold with narrow switch fingers

With 0.5 um switch fingers the switch source X sat at 0.51 V at ss_cold, so the cascode kept 55 mV above
V_DSAT before the 60 mV excursion of X and none after it (cell_ac bench at ss_cold, 4 mA, with the slice's
switches at W=0.5). The narrow
minimum-length switch has a threshold near 0.96 V there with its body effect, which takes most of the
1.62 V gate drive. Fingers of 1.0 um lower V_GS by about 0.11 V, which puts X at 0.63 V and the cascode
margin at 100 mV after the excursion, with the switched impedance still 440 kohm at 100 MHz
(cell_ac bench at ss_cold, 4 mA, with the present switches).
