# Window width after a long idle

The pre-emphasis current after a long run of zeros lasted longer than after a single zero. In the bias_lines bench at the fast corner (`signoff sim signoff/led_driver.toml bias_lines --corner fast --at vddh=3.0`, extracted output array), the output window after 4.7 us of zeros was 1.255 ns and after a single zero 1.119 ns, and the window current read 0.5 to 0.9 ns after the edge changed by 1.32%, above the 1% of the row bias_pe_settling_low_vddh. At 3.6 V the same run gave 1.246 and 1.109 ns and 0.84%, and the typical corner 1.616 and 1.485 ns.

The cause was in the delay line. Every switched capacitor had its bottom plate held at VSS by an NMOS switch, also on the second stage, whose node O2 rests high. An unselected plate there floats, and at each fall of O2 it was driven below VSS until the switch's channel clamped it. After that the plate rested near 1.1 V, while its leakage pulled it slowly back toward VSS, so the charge that O2 had to move depended on how long the line had been idle. A pulse_gen deck with DLY 3 at the fast corner gave 1.407 ns for the first edge after the operating point and 1.247 ns for every later edge, whether after one zero or ten.

The second stage's plates are now switched to VDD by PMOS devices twice as wide, driven by the inverted codes. Each unselected plate then rests at the rail that its leakage pulls it to and swings away from its switch's junction, so nothing clamps. The same deck gives 1.259 to 1.260 ns for the first four edges and 1.279 ns after a single one. The bias_lines bench at the fast corner then gives 0.66% at VDDH 3.0 V and 0.14% at 3.6 V, and the pulse_gen bench at the typical corner gives 1.647 ns at DLY 3. The crossing page (make crossings) was recorded before this change.
