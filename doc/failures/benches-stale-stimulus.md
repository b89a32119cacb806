# Stale stimulus after the data start moved

After the data start of the link benches moved from 4.1 us to 4.5 us, a link300 run at the typical
corner still drove the old data, and the eye measurement failed because the judged window held no
data. The stimulus file depended only on its generator, so make did not rebuild it when the start
time in the Makefile changed. The stimulus now depends on the Makefile too.
