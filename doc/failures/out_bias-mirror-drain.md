# IT mirror error from drain voltage

The plain lv NMOS copies of IT delivered 10.9, 12.2 and 13.2 uA for 10 uA at the slow, typical and fast corners (compliance bench, operating point). The lv devices have a gm/gds near 35 even at l=1u, and the copies ran with 0.5 to 0.9 V on their drains against 0.26 to 0.40 V on the IT diode. The IT diode and every copy now sit under lv cascodes biased from one small diode, so all run with about 0.15 to 0.2 V on their drains, and the copies are within 2.5% at every corner.
