# Window current against its history on the widened array

With the steering pair drawn, the centre of the array is 1.5 slots wider, and every gate track
that crosses it is 23.4 um longer. On the new extracted array the bias_lines bench gave a window
current history of 1.011% at the fast corner with VDDH at 3.0 V, against 1% and the 0.66% of the
previous array (`signoff sim signoff/led_driver.toml bias_lines -j 2`, extracted array). The
other corners stayed within the row: 0.70% at tt, 0.61% at slow and 0.84% at fast with VDDH at
3.6 V. On the schematic array the same corner gives 0.089% with the new out_bias and 0.163% at
the commit before it, so the figure comes from the drawn array.

The bench reads the window as the mean output current 0.5 to 0.9 ns after the main current's
half step. The output rings there with a period of about 0.4 ns. After a single zero and after a
burst, the data path brings that half step 22 and 28 ps earlier than after a long run of zeros,
on the schematic array as well, so the samples fall on another phase of the ring. Reruns of the
same deck with the extracted array's wiring capacitors on the four PG lines changed gave:

| PG line wiring | Window current history |
|---|---|
| as extracted (326 fF in all) | 1.011% |
| scaled by 0.9 | 1.050% |
| scaled by 0.8 | 0.485% |
| removed | 0.132% |
| NBP and the pre-emphasis reference's inner nodes removed instead | 0.984% |
| zero cell nodes, VCZ, ZG and ZS removed instead | 0.474% |
| VCAS replica resistor at its former 81 um instead of the new 71 um | 1.160% |

The figure follows the phase of the ring rather than the load, so the layout alone gives no
reliable fix. The PG lines grew from 294 fF to 326 fF with the wider centre. The predriver stages
that drive them, which are sized for the schematic's estimated loads, set how fast the window
opens, and the bench's mean over 0.4 ns of a ringing current sets how much that timing counts.
The row is listed in `signoff/pending` until the predriver is sized for its extracted lines.

With the centre widened again to two and a half slots for the 48-finger steering switches, the PG
lines came to 346 fF, and `signoff sim signoff/led_driver.toml bias_lines --corner fast` on the
extracted array gave 0.396% at VDDH 3.0 V and 0.362% at 3.3 V, within the 1%, with the window
gates 42 ps from the main gates. The row is met again, but for the reason above it may move when
the predriver is sized for its extracted lines.
