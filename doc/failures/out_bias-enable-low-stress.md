# hv copies and the VCAS follower across VDDH with EN low

With EN low, out_bias pulls VGN, VSK, VCZ and VCAS to 0 V. The hv PMOS copies XPHG, XPHS and XPHZ
then had VDDH across them, and the follower XBF had its drain at VDDH with its gate and source at
0 V. `signoff sim signoff/led_driver.toml enable_low --corner tt,fast --schematic` at VDDH 3.6 V and
85 C gave 3.60 V from drain to source on all four and from gate to drain on XBF, and 3.21 V from
gate to drain on the copies. The kit's hv model allows 3.0 V on each pair.

Each copy now feeds its node through an hv PMOS cascode with its gate at VDD, which holds the copy
drain near VDD plus a threshold while disabled. VGN sits above that level in use, so its cascode
runs in triode and passes the whole 10 uA. The follower drain has an hv cascode XBFC from VDDH. Its
gate VFS is fed 5 uA by a fourth copy and clamped two PMOS diodes above VDD. Because the follower
now runs with about 0.8 V on its drain instead of 2 V, it needed about 26 mV more gate drive, and the
VCAS replica resistor went from 76 um to 81 um to keep VCAS where it was.

Two versions on the way did not work. Both showed in `signoff sim signoff/led_driver.toml
enable_high --corner tt,fast --schematic`, which runs EN, the trim and full-code data at VDDH 3.6 V.

- The VGN copy first went through a switch whose gate went to 0 V in use. At enable it pulled the
  copy drain down with VGN while VGN charged, and XPHG saw 3.21 V at tt and 3.25 V at fast for
  about 0.1 us.
- The first clamp diodes were 1 um by 2 um with their wells at VDDH. They needed about 1.6 V each
  at 5 uA, so VFS rose to VDDH in use. XBFC, with its body at PGND, saw 3.69 to 3.71 V from gate to
  bulk, and at enable FD followed VFS up before VCAS had risen, which put 3.13 to 3.20 V across XBF.
  The diodes are now 10 um by 1 um in their own wells, and XBFC sits in an isolated p-well at its
  source.

The first complete version had no capacitor on VFS or FD. `signoff sim signoff/led_driver.toml trim
--corner slow --schematic --samples 0` stopped with a time step too small at 4.09 us, and at 3.60 us
with VDD at 1.32 V, both during a comparator decision, while VFS was held only by the clamp and
a 5 uA copy. With 2 pF from VFS and from FD to PGND both runs complete, with zero-level errors of
0.83% and 0.33%.

With these changes the largest voltage on any out_bias device is 2.49 V at tt and 2.36 V at fast
with EN low (XNHC, unchanged), and 2.64 V at tt, 2.41 V at fast and 2.83 V at the slow process
with VDDH 3.6 V over the whole enable run.
