# Finger-level netlist slowed the driver's benches

Magic extracts every finger of the drawn array as its own device, 2205 in all, of which 1080 are
the dummy ring's fingers shorted to PGND. With that netlist in the driver's benches, one run of the
trim bench at the typical corner took 255 s against 52 s on the schematic, and the compliance bench
at the slow corner took 62 s against 12 s (`signoff sim signoff/led_driver.toml trim --corner tt
--samples 0`, and compliance at slow, each with and without `--schematic`). By that ratio the link
benches, already near their 30-minute limit on the schematic, would need well over an hour (they
were not run).

The driver's configuration now takes the array through `extracted` from `make pex`, which keeps
Magic's netlist and every wiring capacitor but merges parallel fingers into one device and drops
the devices shorted to one net, leaving 98 transistors and the resistor. The same trim run takes 61
s and gives the figures of Magic's netlist within 0.001 percentage points, and the compliance run
takes 13 s with the same figures. The array's own configuration still signs off on Magic's netlist
as it is.
