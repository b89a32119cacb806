# Crossings of the specification's ranges

This page is written by `measure/crossings.py` from the sign-off tables of the crossing run, so
edit the configuration or the benches, not the page. Every figure comes from the schematic
netlists with the kit's models, simulated by `signoff sim` as CI simulates them. The crossing
corners pair each process with the other end of a passive, temperature or supply range than the
locked corners do, and each block's shortest bench runs once at every crossing.

You can make the page again with `make crossings`, which ran these commands:

```
signoff sim signoff/crossings/led_driver_crossings.toml rx_cml pulse_gen predriver comparator trim_dac trim compliance compliance_full stability startup headroom enable_low -j 3 --out build/crossings/blocks
signoff sim signoff/crossings/led_driver_crossings.toml link50 -j 3 --out build/crossings/link50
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
| Fastest 20 to 80% rise of the group gates | at least 150 ps | 34.551 ps | ff_wcs_cold | missed on the schematic |
| Fastest 80 to 20% fall of the group gates | at least 150 ps | 38.707 ps | ff_wcs_cold | missed on the schematic |
| Largest drain-source voltage of any hv device with EN low | at most 3 V | 3.6023 V | ff_wcs_hot | missed on the schematic |
| Largest gate-drain voltage of any hv device with EN low | at most 3 V | 3.2071 V | ff_wcs_hot | missed on the schematic |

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
| Window at DLY code 0, below half a bit | ns | 1.24785 | 0.70589 | 1.05356 | 1.11014 | 0.69304 | 0.69587 | 0.74077 | 0.93037 | 0.60619 | at most 1.67 | slow_cold | met on the schematic |
| Window at DLY code 1 (printed) | ns | 1.6238 | 0.90703 | 1.32806 | 1.41323 | 0.95028 | 0.94981 | 0.98926 | 1.25316 | 0.80654 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 2 (printed) | ns | 2.01612 | 1.12034 | 1.61322 | 1.72901 | 1.22947 | 1.22422 | 1.25723 | 1.59842 | 1.02284 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 3 (printed) | ns | 2.41715 | 1.341 | 1.90335 | 2.05158 | 1.52603 | 1.5135 | 1.53896 | 1.9586 | 1.25015 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 4 (printed) | ns | 2.83119 | 1.57048 | 2.20328 | 2.38522 | 1.83945 | 1.81819 | 1.8349 | 2.33464 | 1.48996 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 5 (printed) | ns | 3.24561 | 1.80282 | 2.50332 | 2.71957 | 2.16206 | 2.1317 | 2.13793 | 2.71621 | 1.73641 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 6 (printed) | ns | 3.66581 | 2.04055 | 2.80879 | 3.05968 | 2.49555 | 2.45574 | 2.44982 | 3.10655 | 1.99124 | no limit | slow_cold | measured on the schematic (stretch) |
| Window at DLY code 7, above half a bit | ns | 4.08727 | 2.28153 | 3.11604 | 3.40107 | 2.83618 | 2.78734 | 2.76758 | 3.50117 | 2.25216 | at least 1.67 | ff_high_vdd_low_vddh | met on the schematic |
| WIN against DM at the rising edge, DLY code 4 | ps | 1.1 | 0.46 | 0.9 | 1.08 | 0.27 | 0.28 | 0.34 | 0.44 | 0.27 | at most 80 | slow_cold | met on the schematic |
| Highest WIN at 50 Mb/s, where the window is held low | V | 0.00131476 | 0.001375 | 0.00139671 | 0.00131475 | 0.00131803 | 0.00129078 | 0.0014322 | 0.00134319 | 0.00129076 | at most 0.1 | tt_high_vdd_low_vddh | met on the schematic |
| DM swing at 50 Mb/s, lowest VDD less 10% | V | 1.13171 | 1.11053 | 1.11567 | 1.13171 | 1.35645 | 1.35238 | 1.36113 | 1.36836 | 1.35238 | at least 0.97 | fast_hot_low_supply | met on the schematic |
| Pulse generator current at 300 Mb/s against its typical budget | mA | 0.0347653 | 0.0344592 | 0.0334558 | 0.0333438 | 0.0399604 | 0.0408233 | 0.0383013 | 0.0384809 | 0.0387753 | at most 0.5 | ff_wcs_hot | met on the schematic (stretch) |
| Pulse generator current at 50 Mb/s, the bias sink alone (printed) | mA | 0.0103438 | 0.0104038 | 0.0103441 | 0.0103438 | 0.0104503 | 0.010497 | 0.0104377 | 0.0104234 | 0.010497 | no limit | slow_cold | measured on the schematic (stretch) |

## predriver

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Slowest 20 to 80% rise of the group gates | ps | 83.1737 | 61.9767 | 88.1163 | 83.1737 | 42.8012 | 47.5692 | 52.1944 | 56.045 | 47.5692 | at most 300 | ss_bcs_hot | met on the schematic |
| Fastest 20 to 80% rise of the group gates | ps | 62.1476 | 49.1847 | 66.9822 | 62.1476 | 34.5515 | 38.401 | 41.48 | 43.7716 | 38.401 | at least 150 | ff_wcs_cold | missed on the schematic |
| Slowest 80 to 20% fall of the group gates | ps | 98.4028 | 74.4965 | 103.41 | 98.4028 | 50.4338 | 57.4026 | 60.0024 | 66.2045 | 57.4026 | at most 300 | ss_bcs_hot | met on the schematic |
| Fastest 80 to 20% fall of the group gates | ps | 70.8908 | 56.6067 | 75.5612 | 70.8908 | 38.7072 | 44.3371 | 45.5058 | 49.1205 | 44.3371 | at least 150 | ff_wcs_cold | missed on the schematic |
| Skew between the groups of one segment | ps | 20.87 | 13.14 | 18.17 | 20.87 | 8.98 | 9.66 | 10.39 | 11.16 | 9.66 | at most 50 | slow_cold | met on the schematic |
| Predriver current at 300 Mb/s against its typical budget | mA | 0.162247 | 0.175748 | 0.161512 | 0.162247 | 0.219569 | 0.221127 | 0.210274 | 0.203064 | 0.221127 | at most 0.4 | ff_wcs_hot | met on the schematic (stretch) |
| Predriver current at 50 Mb/s against its typical budget | mA | 0.0134858 | 0.0151549 | 0.0134271 | 0.0134858 | 0.0183338 | 0.0190999 | 0.0175188 | 0.0168965 | 0.0190999 | at most 0.07 | ff_wcs_hot | met on the schematic (stretch) |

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
| Zero-level current after trim, error against 1 mA | % | 0.828 | 1.0 | 0.094 | -0.592 | 0.774 | 0.508 | 1.025 | 0.323 | 1.015 | at least -4, at most 4 | tt_high_vdd_low_vddh | met on the schematic |
| Zero-level current before trim, error against 1 mA (printed) | % | -11.794 | 15.363 | 14.395 | 16.082 | -11.793 | -10.594 | 1.031 | -9.383 | 17.758 | no limit | slow_cold | measured on the schematic (stretch) |
| Trim code found, strictly inside the range |  | 22.0 | 7.0 | 7.0 | 6.0 | 22.0 | 21.0 | 14.0 | 20.0 | 6.0 | at least 1, at most 30 | ss_bcs_cold | met on the schematic |
| LIMIT after the search |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | at most 0 | slow_cold | met on the schematic |
| Enable to zero-level current within 2% of final, trim included | us | 4.2572 | 4.1571 | 4.1573 | 4.1571 | 4.1573 | 4.1569 | 4.1581 | 4.1584 | 4.1583 | at most 5 | slow_cold | met on the schematic |
| READY after the start of the run, EN at 0.2 us (printed) | us | 4.4528 | 4.35278 | 4.3528 | 4.3528 | 4.35277 | 4.35277 | 4.35278 | 4.35279 | 4.35277 | no limit | slow_cold | measured on the schematic (stretch) |
| Zero-level current after trim at each end of both supplies, vdd=1.08 vddh=3.0 | % |  |  |  | -0.592 |  | -0.064 |  |  |  | at least -4, at most 4 | ss_bcs_cold vdd=1.08 vddh=3.6 | met on the schematic |
| Zero-level current after trim at each end of both supplies, vdd=1.08 vddh=3.6 | % |  |  |  | -0.595 |  | -0.066 |  |  |  | at least -4, at most 4 | ss_bcs_cold vdd=1.08 vddh=3.6 | met on the schematic |
| Zero-level current after trim at each end of both supplies, vdd=1.32 vddh=3.0 | % |  |  |  | 0.059 |  | 0.51 |  |  |  | at least -4, at most 4 | ss_bcs_cold vdd=1.08 vddh=3.6 | met on the schematic |
| Zero-level current after trim at each end of both supplies, vdd=1.32 vddh=3.6 | % |  |  |  | 0.057 |  | 0.508 |  |  |  | at least -4, at most 4 | ss_bcs_cold vdd=1.08 vddh=3.6 | met on the schematic |
| Zero-level current before trim at each end of both supplies (printed), vdd=1.08 vddh=3.0 | % |  |  |  | 16.082 |  | -12.494 |  |  |  | no limit | ff_wcs_hot vdd=1.08 vddh=3.0 | measured on the schematic (stretch) |
| Zero-level current before trim at each end of both supplies (printed), vdd=1.08 vddh=3.6 | % |  |  |  | 16.078 |  | -12.495 |  |  |  | no limit | ff_wcs_hot vdd=1.08 vddh=3.0 | measured on the schematic (stretch) |
| Zero-level current before trim at each end of both supplies (printed), vdd=1.32 vddh=3.0 | % |  |  |  | 19.3 |  | -10.593 |  |  |  | no limit | ff_wcs_hot vdd=1.08 vddh=3.0 | measured on the schematic (stretch) |
| Zero-level current before trim at each end of both supplies (printed), vdd=1.32 vddh=3.6 | % |  |  |  | 19.296 |  | -10.594 |  |  |  | no limit | ff_wcs_hot vdd=1.08 vddh=3.0 | measured on the schematic (stretch) |
| Trim code at each end of both supplies, strictly inside the range, vdd=1.08 vddh=3.0 |  |  |  |  | 6.0 |  | 22.0 |  |  |  | at least 1, at most 30 | ss_bcs_cold vdd=1.32 vddh=3.0 | met on the schematic |
| Trim code at each end of both supplies, strictly inside the range, vdd=1.08 vddh=3.6 |  |  |  |  | 6.0 |  | 22.0 |  |  |  | at least 1, at most 30 | ss_bcs_cold vdd=1.32 vddh=3.0 | met on the schematic |
| Trim code at each end of both supplies, strictly inside the range, vdd=1.32 vddh=3.0 |  |  |  |  | 5.0 |  | 21.0 |  |  |  | at least 1, at most 30 | ss_bcs_cold vdd=1.32 vddh=3.0 | met on the schematic |
| Trim code at each end of both supplies, strictly inside the range, vdd=1.32 vddh=3.6 |  |  |  |  | 5.0 |  | 21.0 |  |  |  | at least 1, at most 30 | ss_bcs_cold vdd=1.32 vddh=3.0 | met on the schematic |
| LIMIT at each end of both supplies, vdd=1.08 vddh=3.0 |  |  |  |  | 0.0 |  | 0.0 |  |  |  | at most 0 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| LIMIT at each end of both supplies, vdd=1.08 vddh=3.6 |  |  |  |  | 0.0 |  | 0.0 |  |  |  | at most 0 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| LIMIT at each end of both supplies, vdd=1.32 vddh=3.0 |  |  |  |  | 0.0 |  | 0.0 |  |  |  | at most 0 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| LIMIT at each end of both supplies, vdd=1.32 vddh=3.6 |  |  |  |  | 0.0 |  | 0.0 |  |  |  | at most 0 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| Enable to zero level within 2% at each end of both supplies, vdd=1.08 vddh=3.0 | us |  |  |  | 4.1571 |  | 4.1579 |  |  |  | at most 5 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| Enable to zero level within 2% at each end of both supplies, vdd=1.08 vddh=3.6 | us |  |  |  | 4.157 |  | 4.1578 |  |  |  | at most 5 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| Enable to zero level within 2% at each end of both supplies, vdd=1.32 vddh=3.0 | us |  |  |  | 4.1576 |  | 4.157 |  |  |  | at most 5 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |
| Enable to zero level within 2% at each end of both supplies, vdd=1.32 vddh=3.6 | us |  |  |  | 4.1575 |  | 4.1569 |  |  |  | at most 5 | ff_wcs_hot vdd=1.08 vddh=3.0 | met on the schematic |

## compliance

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| One-level current change from 1.0 V to 0.6 V, main code 12 | % | 0.369 | 0.539 | 0.488 | 0.324 | 0.462 | 0.519 | 0.478 | 0.455 | 0.6 | at most 5 | ff_high_vdd_low_vddh | met on the schematic |
| ZG at 0.6 V output, main code 12 (printed) | V | 0.63034375707 | 0.5855920691 | 0.68219753644 | 0.64877716101 | 0.53433709607 | 0.56721450546 | 0.60633700361 | 0.63673364719 | 0.59240069279 | no limit | slow_cold | measured on the schematic (stretch) |

## compliance_full

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| One-level current change from 1.0 V to 0.6 V, full codes and trim at its top | % | 0.24 | 0.773 | 0.484 | 0.21 | 0.574 | 0.874 | 0.732 | 0.566 | 1.199 | at most 5 | ff_high_vdd_low_vddh | met on the schematic |
| One-level current at 1.0 V output, full codes and trim at its top (printed) | mA | 19.2982 | 27.2102 | 25.203 | 24.9639 | 21.4559 | 22.1512 | 24.0659 | 21.0736 | 28.8707 | no limit | slow_cold | measured on the schematic (stretch) |
| VDD less ZG at 0.6 V output, full codes and trim at its top | V | 0.37675351116 | 0.38945679511 | 0.29240273504 | 0.3563574525 | 0.7134195014 | 0.64980140969 | 0.62719896229 | 0.60870710305 | 0.62019528494 | at least 0.15 | ss_bcs_hot | met on the schematic |

## stability

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Zero-level regulator phase margin, output at 0.6 V and 2.0 V, vout=0.6 | deg | 90.80392 | 85.88697 | 85.40795 | 89.00345 | 91.4368 | 88.11196 | 88.90268 | 91.34793 | 86.20133 | at least 55 | ss_bcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator phase margin, output at 0.6 V and 2.0 V, vout=2.0 | deg | 91.53335 | 87.30261 | 87.02073 | 89.89981 | 92.02126 | 89.15107 | 89.78545 | 91.98812 | 87.57366 | at least 55 | ss_bcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator unity-gain frequency, output at 0.6 V and 2.0 V, vout=0.6 | MHz | 10.86261 | 11.91113 | 11.14808 | 15.05051 | 11.55836 | 8.937219 | 11.86222 | 11.45605 | 12.39439 | at least 8 | ff_wcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator unity-gain frequency, output at 0.6 V and 2.0 V, vout=2.0 | MHz | 11.11191 | 12.68701 | 12.0596 | 15.4867 | 11.75081 | 9.317128 | 12.21927 | 11.67802 | 13.18632 | at least 8 | ff_wcs_hot vout=0.6 | met on the schematic |
| Zero-level regulator gain margin (printed), vout=0.6 | dB | 32.37605 | 37.33267 | 38.70723 | 32.98639 | 31.06956 | 36.03497 | 33.83154 | 31.42817 | 36.58738 | no limit | slow_cold vout=0.6 | measured on the schematic (stretch) |
| Zero-level regulator gain margin (printed), vout=2.0 | dB | 31.12333 | 35.62562 | 36.55642 | 31.65643 | 30.17105 | 34.70511 | 32.61423 | 30.39308 | 35.01829 | no limit | slow_cold vout=0.6 | measured on the schematic (stretch) |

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
| Light-node eye at 50 Mb/s, pre-emphasis off | % | 99.976 | 99.978 | 99.981 | 99.984 | 99.98 | 99.968 | 99.984 | 99.98 | 99.978 | at least 90 | ff_wcs_hot | met on the schematic |
| Bits decided wrong at the best sampling phase, 50 Mb/s |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | at most 0 | slow_cold | met on the schematic |
| Core current at 50 Mb/s against the typical limit | mA | 0.357533 | 0.48678 | 0.453739 | 0.445543 | 0.414896 | 0.425199 | 0.447456 | 0.394105 | 0.5273 | at most 2.5 | ff_high_vdd_low_vddh | met on the schematic (stretch) |

## enable_low

| Figure | Unit | slow_cold | fast_hot_low_supply | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot | tt_high_vdd_low_vddh | ss_high_vdd_low_vddh | ff_high_vdd_low_vddh | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Current into OUT with EN low and every unit off | uA | 7.92809e-07 | 0.031485 | 0.00138597 | 7.92669e-07 | 3.41152e-05 | 0.0393083 | 0.00015446 | 7.92775e-07 | 0.0314552 | at most 3 | ff_wcs_hot | met on the schematic |
| Largest drain-source voltage of any hv device with EN low | V | 3.0013 | 3.002 | 3.0014 | 3.0013 | 3.6022 | 3.6023 | 3.0018 | 3.0014 | 3.0021 | at most 3 | ff_wcs_hot | missed on the schematic |
| Largest gate-source voltage of any hv device with EN low | V | 1.9207 | 1.921 | 1.9207 | 1.9206 | 2.2816 | 2.2817 | 1.6813 | 1.6811 | 1.6816 | at most 3 | ff_wcs_hot | met on the schematic |
| Largest gate-drain voltage of any hv device with EN low | V | 2.6048 | 2.6081 | 2.6261 | 2.6048 | 3.1916 | 3.2071 | 2.6029 | 2.6026 | 2.6071 | at most 3 | ff_wcs_hot | missed on the schematic |
| Largest gate-bulk voltage of any hv device with EN low | V | 1.9203 | 1.9205 | 1.9204 | 1.9203 | 2.2806 | 2.2808 | 1.6805 | 1.6805 | 1.6807 | at most 3 | ff_wcs_hot | met on the schematic |
