# Bias generator: corner spread and supply pull

The first core had a plain beta multiplier with the sinks mirrored from a simple NMOS diode. In operating-point runs at the slow corner (ss, 1.08 V, -20 C, wcs) and the fast corner (ff, 1.32 V, 85 C, bcs) the sink current came to 0.81 and 1.25 of nominal, outside the 0.85 to 1.18 window, and it moved 3.5% for a 0.12 V supply step. Drain-induced barrier lowering in the ratioed device and the drain mismatch between the sink reference and the cascoded sinks caused most of it, and the start-up injector also stayed half on. A cascode on the ratioed device, a low-voltage cascode reference for the sinks and a stronger start-up sense device brought the startup bench to 0.89 and 1.17 of nominal with a 0.8% supply pull.
