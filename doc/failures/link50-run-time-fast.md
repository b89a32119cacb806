# link50 run time at the fast corner with the faster output edges

After the switch gates were driven from weak devices at both rails, link50 at the fast corner
(`signoff sim signoff/led_driver.toml link50 --corner fast -j 1`) took 886 s, against 222 s with
the previous predriver, while its time points only rose from 7,556 to 8,548 and its eye stayed at
99.96%. The same change left link50 at tt and at the slow corner near 200 s.

The time went into the operating point before the first step. Its log shows a singular matrix,
then dynamic and true gmin stepping failing, and source stepping finding the point at last. The
nodes that float on leakage in the disabled out_bias caused it, as in the note on the disabled
operating point. With the `.nodeset` of the shared fixture, the same run found its operating point
in the first gmin stepping and took 231 s and 8,548 time points.
