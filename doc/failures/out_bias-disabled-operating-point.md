# Operating point of the disabled driver at ss and -20 C

After the hv copies and the VCAS follower got their cascodes, `make crossings` ended link50 with
"Transient op failed, timestep too small" at the three ss crossings at -20 C (slow_cold,
ss_bcs_cold and ss_high_vdd_low_vddh), before any time step. The slow corner of the sign-off is the
same process, supply and temperature. The same deck with SPEED high, and with the earlier out_bias,
found its operating point.

With EN low the drains of the hv copies (GP, KP, ZP), the follower's shield gate VFS, its clamp
node FS1 and the follower drain FD carry no bias current and sit between VDD and VDDH on leakage
alone, which is femtoamperes at ss and -20 C. Gmin and source stepping both failed from the
default guess of 0 V. An operating point run of that deck with 1 Tohm from every node to ground
converged and put these nodes at 1.4 to 1.9 V with VDDH 3.0 V.

The driver benches' shared fixture now gives these six nodes a `.nodeset` near those levels. A
nodeset only starts the Newton iteration and does not hold the node, so the circuit and the
figures are unchanged, and the operating point of the failing deck converged with it in the first
gmin stepping.
