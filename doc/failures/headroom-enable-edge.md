# Headroom detector: string cascode at the rising edge of EN

With EN low the VDDH string floats to VDDH and the cascode XHSC holds the switch drain HSW near
VDD less 0.2 V. When EN rises, the switch XHS pulls HSW down within tens of ps, while the string's
own capacitance keeps HS near VDDH until XHSC has discharged it. In `signoff sim
signoff/led_driver.toml enable_high --corner tt,slow,fast --schematic` at VDDH 3.6 V, XHSC saw
3.22 V at tt and 3.35 V at the slow process from drain to source, and XHY 3.09 V at fast, each for
about 0.1 ns. The rows enable_edge_vds to enable_edge_vgb print this edge. The rows enable_high_vds
to enable_high_vgb judge the run from 0.8 us after EN, where no hv device exceeds 2.85 V.

Three fixes in the headroom block did not work and were taken out again: a weak pull-up on the
switch gate, a capacitor on that gate, and a detector that held the decision low until the string
bottom had fallen. Each is recorded in `doc/failures/attempts/enable_edge_1.md` to
`enable_edge_3.md`.

A fix needs the string bottom held at an intermediate level with EN low without drawing current
from VDDH, or a switch gate that ramps without delaying VDDH_OK.

The cascode conducts only once the switch drain has fallen below VDD less the hv threshold, and
the string bottom cannot move before that, so the cascode sees about VDDH less VDD plus the hv
threshold at the edge, however slowly the switch turns on. At VDDH 3.6 V that is near 3.0 V before
any dynamic overshoot. A lower peak needs a cascode gate above VDD while the string discharges, or
a second stacked device with a gate level between VDD and VDDH, and each needs a level that draws
no current from VDDH with EN low. Until then the rows enable_edge_vds to enable_edge_vgb are
listed as not met.
