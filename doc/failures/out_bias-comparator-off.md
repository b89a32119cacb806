# VDDH comparator current with EN low

With EN low the divider tap rises to VDDH, and the first version pulled the comparator output to VSS. That completed a path from the PMOS load through both hv input devices to the pulldown, and out_bias drew 88 uA from VDD at the typical corner with EN low. The output is now pulled up to VDD and the tail bias is pulled down when disabled, which leaves only the 16 uA that an ideal bench sink forces through the IB diode and its copies.
