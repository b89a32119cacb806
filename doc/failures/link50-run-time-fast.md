# link50 run time at the fast corner with the faster output edges

After the switch gates were driven from weak devices at both rails, link50 at the fast corner (`signoff sim signoff/led_driver.toml link50 --corner fast -j 1`) took 886 s on an otherwise quiet machine, against 222 s with the previous predriver, while its time points only rose from 7,556 to 8,548 and its eye stayed at 99.96%. The same change left link50 at tt and at the slow corner near 200 s and link300 at 427 to 575 s. The output current edges at the fast corner are now 92 ps rising and 151 ps falling. The cost per time point has not been traced yet, and no fix has been made.
