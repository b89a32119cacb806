# Pre-emphasis and delay codes at the slow and fast corners

This page is written by `measure/code_sweep.py` from the sign-off tables of the runs below, so
make it again rather than edit it. It shows which pre-emphasis (PE) and window delay (DLY)
codes give the widest 300 Mb/s eye at each corner, with the main code at 12, on the schematic netlists.
A pair is wanted that gives at least 68% at each corner, a margin over the
specification's 65%.

```
signoff sim signoff/led_driver.toml link300 --corner slow,fast --schematic --at dly_code=0,1,2,3,4,5,6,7 -j 3 --out build/sweep/dly
signoff sim signoff/led_driver.toml link300 --corner fast --schematic --at dly_code=3 --at pe_code=10,11,12,14,15 -j 2 --out build/sweep/pe_fast
signoff sim signoff/led_driver.toml link300 --corner slow --schematic --at dly_code=2 --at pe_code=11,12,14,15 -j 3 --out build/sweep/pe_slow
```

## Delay code at PE 13

| DLY | slow (PE 13) | fast (PE 13) |
|---|---|---|
| 0 | 60.1% | 56.6% |
| 1 | 68.8% | 60.2% |
| 2 | 72.5% | 63.4% |
| 3 | 69.4% | 66.6% |
| 4 | 65.9% | 65.4% |
| 5 | 63.1% | 64.1% |
| 6 | 63.1% | 62.7% |
| 7 | 63.1% | 61.0% |

## Pre-emphasis code at the best delay code

| PE | slow (DLY 2) | fast (DLY 3) |
|---|---|---|
| 10 | | 62.7% |
| 11 | 72.5% | 63.9% |
| 12 | 73.1% | 65.3% |
| 13 | 72.5% | 66.6% |
| 14 | 71.8% | 66.1% |
| 15 | 71.2% | 65.6% |

## Best pair

| Corner | DLY | PE | Eye | Wanted |
|---|---|---|---|---|
| slow | 2 | 12 | 73.1% | reached |
| fast | 3 | 13 | 66.6% | not reached |
