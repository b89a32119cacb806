# VDDH flag held low at VDD 1.32 V

The first headroom flag sat in out_bias. It compared 5/11 of VDDH with VDD, a threshold of
2.2 x VDD (2.90 V at VDD 1.32 V) with no hysteresis, and it was gated by the bias-current detector
of out_bias (BIASOK). In `signoff sim signoff/led_driver.toml trim --corner tt --at vdd=1.32
--at vddh=3.0` on the schematic, READY never rose and the code stayed at its wait value 14. Nine of
the ten mismatch samples of that run did the same, and the tenth reached READY at 4.35 us with code
31.

The threshold was not what held the flag in that run. BIASOK settles at 0.58 V at VDD 1.32 V at the
typical and slow corners, because its two 20 um loads with their gates at VDD outgrow the 2 uA copy
of IB, and out_bias then holds VCAS, VCZ and IT at 0 V as well. A scratch run of the first version
with those loads lengthened to 60 um trimmed to 1.03% at the typical corner and 0.32% at the slow
corner at VDD 1.32 V and VDDH 3.0 V. The load is fixed on its own (see the note on the bias
detector load).

The threshold still leaves only 0.1 V at VDDH 3.0 V, and a single threshold on VDDH can't be both
fail-safe and asserted over the whole range. The flag was therefore removed from out_bias. The
headroom block senses two conditions, each a ratio of rhigh units to VDD with hysteresis. VDDH must
exceed 2.10 x VDD (falling at 1.83 x VDD), and OUT, with the data path held at the zero level, must
exceed 0.70 x VDD (falling at 0.62 x VDD). The search filters each flag over four CLK cycles.
