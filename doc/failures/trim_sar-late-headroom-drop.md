# Trim search completed on a compressed zero cell

The first run of the search's self-checking bench (`make sar_bench`, Icarus, behavioural
comparator) failed 34 checks, all in the headroom cases. When VDDH_OK or OUT_OK fell in the last
three clock cycles or so before the final decision, the search still completed, and READY later
rose with a code up to three steps high, for example code 15 for a target of 12.6 after VDDH_OK
fell 3.6 us after EN. The zero level would then sit about 5% high, outside its 4% band. The
search restarted on a falling flag only once the four-cycle filter had passed it, which is after
the last decision, and the check of the flags during the search applied only to a search that
ended at code 0 or 31. A zero cell that compresses answers low at every later sample, so a late
drop sets the low bits to ones and leaves the code inside the range.

Taking the flags during the search into account at every end, not only at the limits, left 6
failures, for example code 23 for a target of 22.475 after VDDH_OK fell 3.975 us after EN. A flag
that falls less than a cycle before the last comparator sample reaches the synchroniser's output
only one cycle after the last decision.

Every search now confirms for one cycle after its last decision and restarts if either
synchronised flag fell before it, and one that ends at either end still waits out the filter's
time. The bench then passes with no failure. The cost is one cycle of READY. The trim bench at
the slow corner (`signoff sim signoff/led_driver.toml trim --corner slow`, extracted output
array, schematic blocks) gave READY at 4.553 us and 4.357 us from enable to the zero level
within 2%, with the zero level unchanged at 0.83%. Both times are 0.1 us later than the figures
recorded before the change (4.45 us and 4.26 us), because the settling time ends at a short
step of the output current at READY. The link benches start their data at 4.6 us, so READY at
the slow corner now leads them by about 47 ns.
