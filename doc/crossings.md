# Crossings of the specification's ranges

This page is written by `measure/crossings.py` from the sign-off tables of the crossing run, so
edit the configuration or the benches, not the page. Every figure comes from the kit's models,
with the extracted netlist of the drawn output array in every bench that holds it and the
schematic netlists of the other blocks, simulated by `signoff sim` as CI simulates them. The crossing
corners pair each process with the other end of a passive, temperature or supply range than the
locked corners do, and each block's shortest bench runs once at every crossing.

You can make the page again with `make crossings`, which ran these commands:

```
signoff sim signoff/crossings/led_driver_crossings.toml rx_cml pulse_gen predriver comparator trim_dac trim compliance compliance_full stability startup headroom enable_low bias_lines -j 4 --out build/crossings/blocks
signoff sim signoff/crossings/led_driver_crossings.toml link50 -j 4 --out build/crossings/link50
```

The limits are the rows of `signoff/crossings/led_driver_crossings.toml`. A printed row has no
limit, or holds a figure to a budget that the architecture gives at the typical corner, and gates
nothing.
The status is the sign-off's verdict over every crossing of the row, and Worst names the
crossing where the row came closest to its limit or missed it.

## Corners

| Corner | Process | VDD (V) | VDDH (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 | 3.0 | -20 | wcs |
| fast_hot_low_supply | ff | 1.08 | 3.0 | 85 | bcs |
| ss_bcs_hot | ss | 1.08 | 3.0 | 85 | bcs |
| ss_bcs_cold | ss | 1.08 | 3.0 | -20 | bcs |
| ff_wcs_cold | ff | 1.32 | 3.6 | -20 | wcs |
| ff_wcs_hot | ff | 1.32 | 3.6 | 85 | wcs |
| tt_high_vdd_low_vddh | tt | 1.32 | 3.0 | 27 | typical |
| ss_high_vdd_low_vddh | ss | 1.32 | 3.0 | -20 | wcs |
| ff_high_vdd_low_vddh | ff | 1.32 | 3.0 | 85 | bcs |

## Rows not met

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Receiver current at 50 Mb/s against its typical budget | at most 0.15 mA | 0.17067 mA | ff_high_vdd_low_vddh | missed on the schematic (stretch) |
| Zero-level current after trim at each end of both supplies | at least -4, at most 4 % |  % |  | not measured |
| Zero-level current before trim at each end of both supplies (printed) | no limit % |  % |  | not measured (stretch) |
| Trim code at each end of both supplies, strictly inside the range | at least 1, at most 30 |  |  | not measured |
| LIMIT at each end of both supplies | at most 0 |  |  | not measured |
| Enable to zero level within 2% at each end of both supplies | at most 5 us |  us |  | not measured |
| Window current after a single zero and after a burst against the window after a long run of zeros | at most 1 % | 1.3161 % | ff_high_vdd_low_vddh | missed on the schematic |

## rx_cml

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Receiver duty-cycle distortion at 300 Mb/s | ps | 42.39 | 3.5 | 29.52 | 42.05 | 20.28 | 24.87 | 12.72 | 0.56 | 24.98 | at most 70 | slow_cold | met on the schematic |
| Receiver duty-cycle distortion at 50 Mb/s (printed) | ps | 40.8 | 106.8 | 45.9 | 42.7 | 153.2 | 155.5 | 137.1 | 118.6 | 155.0 | no limit | slow_cold | measured on the schematic (stretch) |
| Receiver delay at 300 Mb/s (printed) | ps | 484.405 | 366.61 | 464.11 | 480.995 | 324.05 | 330.635 | 356.92 | 391.93 | 327.52 | no limit | slow_cold | measured on the schematic (stretch) |
| Receiver current at 300 Mb/s against its typical budget | mA | 0.393329 | 0.472175 | 0.415839 | 0.393967 | 0.51615 | 0.523029 | 0.490017 | 0.456463 | 0.525224 | at most 0.6 | ff_high_vdd_low_vddh | met on the schematic (stretch) |
| Receiver current at 50 Mb/s against its typical budget | mA | 0.121029 | 0.150669 | 0.12978 | 0.121261 | 0.165991 | 0.169127 | 0.156558 | 0.143084 | 0.170672 | at most 0.15 | ff_high_vdd_low_vddh | missed on the schematic (stretch) |

## pulse_gen

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Window at DLY code 0, below half a bit | ns | 1.24769 | 0.70634 | 1.05383 | 1.11013 | 0.69328 | 0.6958 | 0.74073 | 0.93027 | 0.6063 | at most 1.67 | slow_cold | met on the schematic |
| Window at DLY code 1 (printed) | ns | 1.62373 | 0.90718 | 1.32801 | 1.41305 | 0.9504 | 0.94988 | 0.9893 | 1.25307 | 0.80665 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 2 (printed) | ns | 2.01611 | 1.12023 | 1.61311 | 1.72881 | 1.22953 | 1.22426 | 1.25766 | 1.59858 | 1.02304 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 3 (printed) | ns | 2.41721 | 1.34102 | 1.90326 | 2.05144 | 1.52625 | 1.51368 | 1.53906 | 1.95878 | 1.25042 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 4 (printed) | ns | 2.83111 | 1.57051 | 2.20326 | 2.38527 | 1.83921 | 1.81835 | 1.83509 | 2.33461 | 1.49013 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 5 (printed) | ns | 3.2456 | 1.80289 | 2.50332 | 2.71967 | 2.1623 | 2.13187 | 2.13807 | 2.71621 | 1.73646 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 6 (printed) | ns | 3.66579 | 2.04058 | 2.8088 | 3.05964 | 2.49574 | 2.45585 | 2.44982 | 3.10657 | 1.99141 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 7, above half a bit | ns | 4.08719 | 2.28156 | 3.11604 | 3.40094 | 2.83603 | 2.78717 | 2.76749 | 3.50124 | 2.25222 | at least 1.67 | ff_high_vdd_low_vddh | met on the schematic |
| WIN against DM at the rising edge, DLY code 4 | ps | 1.08 | 0.47 | 0.9 | 1.08 | 0.27 | 0.3 | 0.36 | 0.44 | 0.27 | at most 80 | slow_cold | met on the schematic |
| Highest WIN at 50 Mb/s, where the window is held low | V | 0.00131331 | 0.00137998 | 0.00139642 | 0.0013133 | 0.00132433 | 0.00125463 | 0.00142547 | 0.00133251 | 0.00125463 | at most 0.1 | tt_high_vdd_low_vddh | met on the schematic |
| DM swing at 50 Mb/s, lowest VDD less 10% | V | 1.12896 | 1.11052 | 1.11953 | 1.12896 | 1.35612 | 1.35133 | 1.36114 | 1.36966 | 1.35133 | at least 0.97 | fast_hot_low_supply | met on the schematic |
| Pulse generator current at 300 Mb/s against its typical budget | mA | 0.0347632 | 0.0344608 | 0.0334551 | 0.0333437 | 0.0399583 | 0.0407982 | 0.0383129 | 0.0384859 | 0.0387776 | at most 0.5 | ff_wcs_hot | met on the schematic (stretch) |
| Pulse generator current at 50 Mb/s, the bias sink alone (printed) | mA | 0.0103437 | 0.0104032 | 0.0103437 | 0.0103437 | 0.0104495 | 0.0104962 | 0.0104372 | 0.010424 | 0.0104962 | no limit | slow_cold | measured on the schematic (stretch) |

## predriver

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Slowest 20 to 80% rise of the group gates (printed) | ps | 656.096 | 676.592 | 798.195 | 656.096 | 453.762 | 552.951 | 525.758 | 487.186 | 552.951 | no limit | slow_cold | measured on the schematic (stretch) |
| Fastest 20 to 80% rise of the group gates (printed) | ps | 579.021 | 605.429 | 704.413 | 579.021 | 408.298 | 497.212 | 469.864 | 433.139 | 497.212 | no limit | slow_cold | measured on the schematic (stretch) |
| Slowest 80 to 20% fall of the group gates (printed) | ps | 526.839 | 631.76 | 757.9 | 526.839 | 358.549 | 540.998 | 456.848 | 424.32 | 540.998 | no limit | slow_cold | measured on the schematic (stretch) |
| Fastest 80 to 20% fall of the group gates (printed) | ps | 461.953 | 560.484 | 664.518 | 461.953 | 320.382 | 482.618 | 405.665 | 375.028 | 482.618 | no limit | slow_cold | measured on the schematic (stretch) |
| Skew between the groups of one segment | ps | 35.5 | 22.78 | 36.77 | 35.5 | 15.03 | 18.79 | 16.03 | 14.65 | 18.79 | at most 50 | ss_bcs_hot | met on the schematic |
| Predriver current at 300 Mb/s against its typical budget | mA | 0.147199 | 0.164493 | 0.146795 | 0.147199 | 0.20827 | 0.209214 | 0.198285 | 0.189417 | 0.209214 | at most 0.4 | ff_wcs_hot | met on the schematic (stretch) |
| Predriver current at 50 Mb/s against its typical budget | mA | 0.0123297 | 0.014023 | 0.012449 | 0.0123297 | 0.0174139 | 0.0177967 | 0.0165639 | 0.0157778 | 0.0177967 | at most 0.07 | ff_wcs_hot | met on the schematic (stretch) |

## comparator

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Comparator resolving a 0.3 mV step up | ns | 43.107 | 35.48 | 43.21 | 36.391 | 47.96 | 41.867 | 43.252 | 50.736 | 39.655 | at most 100 | ss_high_vdd_low_vddh | met on the schematic |
| Comparator resolving a 0.3 mV step down | ns | 38.692 | 42.942 | 32.482 | 31.376 | 42.864 | 40.922 | 37.996 | 46.285 | 44.927 | at most 100 | ss_high_vdd_low_vddh | met on the schematic |
| Comparator low level, below the search's 0.3 V input threshold | V | 3.74609e-09 | 6.24729e-06 | 1.24422e-07 | 3.74609e-09 | 1.36196e-07 | 6.03248e-06 | 9.40474e-08 | 6.61439e-09 | 6.03248e-06 | at most 0.3 | fast_hot_low_supply | met on the schematic |
| Comparator high level, above the search's 0.7 V input threshold | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.32 | 1.32 | 1.32 | at least 0.7 | slow_cold | met on the schematic |
| Comparator output when powered down, a defined low | V | 3.74696e-09 | 6.24717e-06 | 1.24425e-07 | 3.74696e-09 | 1.36196e-07 | 6.03245e-06 | 9.40481e-08 | 6.6148e-09 | 6.03245e-06 | at most 0.3 | fast_hot_low_supply | met on the schematic |
| Comparator current during the search against its typical budget | uA | 69.1282 | 71.3425 | 69.6527 | 69.4355 | 71.9235 | 71.8572 | 71.4478 | 70.9411 | 71.9737 | at most 100 | ff_high_vdd_low_vddh | met on the schematic (stretch) |
| Comparator current when powered down (printed) | uA | 0.000118182 | 0.0473575 | 0.000991551 | 0.000118281 | 0.00134465 | 0.057016 | 0.00100767 | 0.000148447 | 0.0570158 | no limit | slow_cold | measured on the schematic (stretch) |

## trim_dac

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DAC at code 0 against code 14, reaching a bias factor of 1.29 |  | 0.750717 | 0.751344 | 0.751213 | 0.750711 | 0.751297 | 0.751531 | 0.751384 | 0.751153 | 0.751517 | at most 0.775 | ff_wcs_hot | met on the schematic |
| DAC at code 31 against code 14, reaching a bias factor of 0.79 |  | 1.30263 | 1.30187 | 1.30205 | 1.30263 | 1.30194 | 1.3016 | 1.30184 | 1.30213 | 1.30165 | at least 1.266 | ff_wcs_hot | met on the schematic |
| Largest step error of the DAC, under one step so that the search converges | LSB | 0.00332075 | 0.00290052 | 0.00251313 | 0.00316837 | 0.00343537 | 0.00308554 | 0.00252615 | 0.00268097 | 0.0036364 | at most 1 | ff_high_vdd_low_vddh | met on the schematic |
| Half-step cell in DAC steps (printed) | LSB | 0.500451 | 0.500538 | 0.500422 | 0.50045 | 0.500663 | 0.500668 | 0.500409 | 0.50033 | 0.500843 | no limit | slow_cold | measured on the schematic (stretch) |
| DAC step on VT (printed) | mV | 3.41935 | 3.61448 | 3.59403 | 2.59623 | 3.4649 | 4.77774 | 3.54997 | 3.44123 | 3.62819 | no limit | slow_cold | measured on the schematic (stretch) |
| VT at code 14 (printed) | V | 0.192059 | 0.20353 | 0.202265 | 0.145823 | 0.195068 | 0.269257 | 0.199923 | 0.193617 | 0.204449 | no limit | slow_cold | measured on the schematic (stretch) |
| Trim current copy IT at code 14 (printed) | uA | 9.88727 | 9.99614 | 9.9233 | 9.88727 | 10.0511 | 10.043 | 10.0084 | 9.97018 | 10.043 | no limit | slow_cold | measured on the schematic (stretch) |
| DAC settling to an eighth of a step after the MSB step | ns | 59.645 | 64.829 | 64.378 | 45.425 | 58.924 | 83.069 | 60.991 | 58.874 | 63.37 | at most 200 | ff_wcs_hot | met on the schematic |
| DAC settling to an eighth of a step after the major carry | ns | 13.799 | 1.961 | 7.879 | 16.429 | 15.289 | 15.533 | 13.087 | 16.935 | 2.867 | at most 200 | ss_high_vdd_low_vddh | met on the schematic |
| VT with the DAC disabled (printed) | mV | 0.000134962 | 0.0750065 | 0.00166462 | 0.000102469 | 0.00122294 | 0.103016 | 0.00128713 | 0.000159673 | 0.078301 | no limit | slow_cold | measured on the schematic (stretch) |
| DAC current against its typical budget | uA | 35.8899 | 36.1767 | 35.9592 | 35.8899 | 36.3057 | 36.294 | 36.181 | 36.0916 | 36.2948 | at most 50 | ff_wcs_cold | met on the schematic (stretch) |

## trim

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Zero-level current after trim, error against 1 mA | % | 0.833 | 1.005 | 0.099 | -0.586 | 0.781 | 0.514 | 1.034 | 0.333 | 1.025 | at least -4, at most 4 | tt_high_vdd_low_vddh | met on the schematic |
| Zero-level current before trim, error against 1 mA (printed) | % | -11.732 | 15.369 | 14.405 | 16.089 | -11.778 | -10.571 | 1.046 | -9.351 | 17.769 | no limit | slow_cold | measured on the schematic (stretch) |
| Trim code found, strictly inside the range |  | 22.0 | 7.0 | 7.0 | 6.0 | 22.0 | 21.0 | 14.0 | 20.0 | 6.0 | at least 1, at most 30 | ss_bcs_cold | met on the schematic |
| LIMIT after the search |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | at most 0 | slow_cold | met on the schematic |
| Enable to zero-level current within 2% of final, trim included | us | 4.257 | 4.1568 | 4.1571 | 4.1569 | 4.1573 | 4.1567 | 4.158 | 4.1585 | 4.158 | at most 5 | slow_cold | met on the schematic |
| READY after the start of the run, EN at 0.2 us (printed) | us | 4.4528 | 4.35278 | 4.3528 | 4.3528 | 4.35277 | 4.35278 | 4.35278 | 4.35279 | 4.35277 | no limit | slow_cold | measured on the schematic (stretch) |
| Zero-level current after trim at each end of both supplies | % |  |  |  |  |  |  |  |  |  | at least -4, at most 4 |  | not measured |
| Zero-level current before trim at each end of both supplies (printed) | % |  |  |  |  |  |  |  |  |  | no limit |  | not measured (stretch) |
| Trim code at each end of both supplies, strictly inside the range |  |  |  |  |  |  |  |  |  |  | at least 1, at most 30 |  | not measured |
| LIMIT at each end of both supplies |  |  |  |  |  |  |  |  |  |  | at most 0 |  | not measured |
| Enable to zero level within 2% at each end of both supplies | us |  |  |  |  |  |  |  |  |  | at most 5 |  | not measured |

## compliance

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| One-level current change from 1.0 V to 0.6 V, main code 12 | % | 0.357 | 0.522 | 0.468 | 0.31 | 0.463 | 0.522 | 0.478 | 0.454 | 0.606 | at most 5 | ff_high_vdd_low_vddh | met on the schematic |
| ZG at 0.6 V output, main code 12 (printed) | V | 0.63062152901 | 0.58598890361 | 0.68273517052 | 0.64909323864 | 0.53458394601 | 0.56756015561 | 0.60674723545 | 0.63708170465 | 0.59292492195 | no limit | slow_cold | measured on the schematic (stretch) |

## compliance_full

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| One-level current change from 1.0 V to 0.6 V, full codes and trim at its top | % | 0.231 | 0.782 | 0.481 | 0.21 | 0.638 | 0.998 | 0.784 | 0.583 | 1.294 | at most 5 | ff_high_vdd_low_vddh | met on the schematic |
| One-level current at 1.0 V output, full codes and trim at its top (printed) | mA | 18.899 | 26.3183 | 24.6998 | 24.5877 | 20.5445 | 21.2539 | 23.1615 | 20.3741 | 27.7432 | no limit | slow_cold | measured on the schematic (stretch) |
| VDD less ZG at 0.6 V output, full codes and trim at its top | V | 0.3765476828 | 0.38915056873 | 0.29194330493 | 0.35612280625 | 0.71323135383 | 0.64956773267 | 0.62689034818 | 0.60842010922 | 0.6197335401 | at least 0.15 | ss_bcs_hot | met on the schematic |

## stability

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Zero-level regulator phase margin, output at 0.6 V and 2.0 V, vout=0.6 | deg | 92.2636 | 88.33807 | 88.10497 | 90.83536 | 92.79642 | 89.94175 | 90.63811 | 92.73016 | 88.56331 | at least 55 | ss_bcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator phase margin, output at 0.6 V and 2.0 V, vout=2.0 | deg | 92.46919 | 88.62412 | 88.40013 | 91.0658 | 92.96172 | 90.17962 | 90.85751 | 92.92276 | 88.87309 | at least 55 | ss_bcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator unity-gain frequency, output at 0.6 V and 2.0 V, vout=0.6 | MHz | 10.76056 | 11.82405 | 11.01057 | 14.93176 | 11.48036 | 8.854724 | 11.75559 | 11.35558 | 12.30906 | at least 8 | ff_wcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator unity-gain frequency, output at 0.6 V and 2.0 V, vout=2.0 | MHz | 11.04477 | 12.58455 | 11.93808 | 15.40106 | 11.69127 | 9.242563 | 12.13601 | 11.61035 | 13.0844 | at least 8 | ff_wcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator gain margin (printed), vout=0.6 | dB | 28.22806 | 33.35306 | 34.64571 | 28.88123 | 27.01901 | 31.99455 | 29.79103 | 27.399 | 32.7495 | no limit | slow_cold vout=0.6 | measured on the schematic (stretch) |
| Zero-level regulator gain margin (printed), vout=2.0 | dB | 27.50421 | 31.87214 | 32.78985 | 28.04178 | 26.50236 | 30.95315 | 28.96182 | 26.77468 | 31.2762 | no limit | slow_cold vout=0.6 | measured on the schematic (stretch) |

## startup

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Bias generator from enable to 95% of its final current | us | 0.329871 | 0.280984 | 0.325606 | 0.315856 | 0.184902 | 0.246151 | 0.218432 | 0.211698 | 0.234027 | at most 2 | slow_cold | met on the schematic |
| Bias generator from enable to 0.5% of its final current | us | 0.443544 | 0.395566 | 0.444796 | 0.415039 | 0.302657 | 0.372022 | 0.334132 | 0.324286 | 0.346182 | at most 1.2 | ss_bcs_hot | met on the schematic |
| Bias sink current, inside the trim's reach of 0.79 to 1.29 of 10 uA | uA | 8.9286 | 11.5288 | 11.5266 | 11.7743 | 8.78155 | 8.88452 | 10.1009 | 9.10157 | 11.7157 | at least 7.9, at most 12.9 | ff_wcs_cold | met on the schematic |
| Bias generator's own current beside its six sinks (printed) | uA | 14.4535 | 20.1846 | 19.3179 | 19.1628 | 15.3123 | 15.6375 | 17.18 | 14.8297 | 20.5541 | no limit | slow_cold | measured on the schematic (stretch) |

## headroom

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VDDH at which the VDDH condition rises | V | 2.27978 | 2.26715 | 2.26476 | 2.26976 | 2.78359 | 2.77923 | 2.77969 | 2.78086 | 2.76952 | at most 3 | ff_wcs_cold | met on the schematic |
| VDDH at which the VDDH condition falls (printed) | V | 1.97143 | 1.98148 | 1.97645 | 1.97644 | 2.41771 | 2.42148 | 2.42148 | 2.41644 | 2.42648 | no limit | slow_cold | measured on the schematic (stretch) |
| Hysteresis of the VDDH condition, above the 206 mV of a load step | V | 0.30835 | 0.28567 | 0.28831 | 0.29332 | 0.36588 | 0.35775 | 0.35821 | 0.36442 | 0.34304 | at least 0.206 | fast_hot_low_supply | met on the schematic |
| OUT at which the OUT condition rises | V | 0.754353 | 0.752332 | 0.754993 | 0.756421 | 0.91719 | 0.914372 | 0.91724 | 0.919741 | 0.917238 | at most 1.1 | ss_high_vdd_low_vddh | met on the schematic |
| OUT at which the OUT condition falls | V | 0.670004 | 0.670167 | 0.672506 | 0.672505 | 0.815281 | 0.815277 | 0.815257 | 0.817736 | 0.817779 | at least 0.6 | slow_cold | met on the schematic |

## link50

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Light-node eye at 50 Mb/s, pre-emphasis off | % | 99.977 | 99.959 | 99.971 | 99.98 | 99.952 | 99.906 | 99.961 | 99.965 | 99.955 | at least 90 | ff_wcs_hot | met on the schematic |
| Bits decided wrong at the best sampling phase, 50 Mb/s |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | at most 0 | slow_cold | met on the schematic |
| Core current at 50 Mb/s against the typical limit | mA | 1.36183 | 1.52004 | 1.46292 | 1.44418 | 1.44189 | 1.45848 | 1.47537 | 1.4068 | 1.56973 | at most 2.5 | ff_high_vdd_low_vddh | met on the schematic (stretch) |

## enable_low

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Current into OUT with EN low and every unit off | uA | 7.97116e-07 | 0.0313847 | 0.00138546 | 7.95813e-07 | 3.41143e-05 | 0.0392197 | 0.000154449 | 7.93988e-07 | 0.0313828 | at most 3 | ff_wcs_hot | met on the schematic |
| Largest drain-source voltage of any hv device with EN low | V | 2.2466 | 2.1172 | 2.1323 | 2.2466 | 2.5524 | 2.5079 | 2.0437 | 2.2466 | 2.0172 | at most 3 | ff_wcs_cold | met on the schematic |
| Largest gate-source voltage of any hv device with EN low | V | 2.2466 | 1.921 | 2.1062 | 2.2466 | 2.5524 | 2.5004 | 2.0437 | 2.2467 | 1.9141 | at most 3 | ff_wcs_cold | met on the schematic |
| Largest gate-drain voltage of any hv device with EN low | V | 2.2479 | 1.9223 | 2.1075 | 2.248 | 2.5548 | 2.5024 | 2.0452 | 2.2478 | 1.9631 | at most 3 | ff_wcs_cold | met on the schematic |
| Largest gate-bulk voltage of any hv device with EN low | V | 1.9243 | 1.9263 | 1.9244 | 1.9239 | 2.2866 | 2.2877 | 1.6858 | 1.6845 | 1.6869 | at most 3 | ff_wcs_hot | met on the schematic |

## bias_lines

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Output current 20 to 80% rise, zero level to the window level (printed) | ps | 135.0 | 129.0 | 177.0 | 136.0 | 82.0 | 91.0 | 91.0 | 87.0 | 95.0 | no limit | slow_cold | measured on the schematic (stretch) |
| Output current 80 to 20% fall (printed) | ps | 155.0 | 194.0 | 228.0 | 143.0 | 100.0 | 160.0 | 120.0 | 115.0 | 148.0 | no limit | slow_cold | measured on the schematic (stretch) |
| Main current one bit after a rising edge against its settled value, pre-emphasis off | % | 0.122979 | 0.220157 | 0.286076 | 0.125822 | 0.0192699 | 0.107196 | 0.0498847 | 0.0357959 | 0.177872 | at most 1 | ss_bcs_hot | met on the schematic |
| Window current after a single zero and after a burst against the window after a long run of zeros | % | 0.406591 | 1.04331 | 1.00893 | 0.677529 | 0.770094 | 0.647948 | 0.561802 | 0.51143 | 1.31615 | at most 1 | ff_high_vdd_low_vddh | missed on the schematic |
| Window gates against the main gates of the same size at a rising edge, whole data path | ps | 58.0 | 50.0 | 79.0 | 58.0 | 40.0 | 35.0 | 41.0 | 50.0 | 34.0 | at most 80 | ss_bcs_hot | met on the schematic |
| Window on the output current at DLY code 3 (printed) | ns | 2.47 | 1.246 | 1.65 | 1.703 | 1.074 | 1.838 | 1.579 | 1.808 | 1.255 | no limit | slow_cold | measured on the schematic (stretch) |
