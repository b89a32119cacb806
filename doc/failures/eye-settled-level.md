# Eye measured against a step read at a moving edge

The eye is the vertical opening at the best sampling phase as a fraction of the settled one-zero
step. The first eye code read that step at the last bit of the longest runs of ones and zeros, at
the same phase as the opening, and scanned the phase over one bit after the latency that a
correlation at mid-bit had chosen. Two faults came out when the model's light node was measured.

When the light lagged the data by about a whole bit, the correlation chose between two latencies
at random, and the scan then saw only the half of the eye that lay inside the chosen bit. At PE 13
and DLY 1 the model's eye read 49.3% against 60.0% and 68.0% at DLY 0 and 2. The scan now covers
two bits centred on the chosen one, and the same waveform reads 63.7%.

At the best phase, the sample of a run's last bit could already hold the next edge, because the
pre-emphasis brings the rising edge of the light forward. The step then read low and the eye high.
The settled levels are now read at the last bit but one of each run. The link300 run at the
typical corner at PE 9 and DLY 5, with the extracted output array, (`signoff sim signoff/led_driver.toml link300 --corner tt`, the
first run of the model's command bench) read 72.785% with the old code and reads 72.000% from the
same raw file with the new one. The model's eye at the same codes went from 74.189% to 73.257%.
Every eye figure before this change, in the README's earlier results and in the notes on the eye
margin, was read the old way and is high by up to about one point.
