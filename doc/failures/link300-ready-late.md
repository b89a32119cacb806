# Judged bits before READY at the slow corner

With the data of the link benches moved to start at 4.26 us, the judged period began at 4.32 us. At
the slow corner READY rose at 4.35 us, so the first bits of the judged period were held at the zero
level, and link300 on the schematic (`signoff sim signoff/led_driver.toml link300 --corner slow`) gave
an eye of -30% with 6 bits wrong. The tt and fast runs, with READY at 4.25 us and 4.15 us, were
not affected. The data now starts at 4.4 us, and the link run fails if READY rises after the data
starts.

The search later gained a four-cycle filter on its headroom conditions, which moved READY to
4.35 us at tt and fast and 4.45 us at slow. The first code sweep of link300 at the slow corner
(`signoff sim signoff/led_driver.toml link300 --corner slow --schematic --at dly_code=0`) then
stopped on that check. The data now starts at 4.6 us, and the bias line bench's first edge moved
from 4.5 us to 4.7 us for the same reason.
