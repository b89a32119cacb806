# Steering skew, attempt 3

One of the three attempts at the row fall_steer_skew, after attempts 1 and 2.

To take the bond wire's ring out of the timing, both crossings were read on the current into the
array's OUT pin, through a 0 V source between the pad node and the array, on a copy of the bench.
The unchanged design gave -19.5 ps at tt, 154.8 ps at slow and -110.4 ps at fast (99.2 ps at slow
with `--schematic`); the design of attempt 2 gave -63.6, 94.8 and -155.5 ps. Either way the zero
current's departure spreads 250 to 265 ps over the corners against a window of 200 ps, so no common
shift of the request meets the row.

The times of that run show where the spread comes from. From FWIN opening to the zero current's
departure the predriver and the switches take 510, 740 and 410 ps at tt, slow and fast, and from
DM falling to the main current's fall the main path takes 577, 647 and 567 ps. The main path is flat
because its slew-limited gate falls through the unit switch's own turn-off level, which is high at
slow and low at fast; the zero request crosses a CMOS threshold early on a lightly loaded node and
then passes four logic stages, so its delay follows the corner as logic does. A request that
tracks the main path needs a replica of group 0's loaded gate line and a detector with the unit
switch's threshold, which is not built. The bench and the design were left as they were, and the
row is listed in `signoff/pending`.
