# The schematic tran figure at tt that xschem/bobtau_ring_tb.sch, netlisted by xschem and run by
# ngspice, must reach within the tolerance. Printed by the command below at 9959dd1 (the row line
# of freq_tt); run again and update when the ring is sized again.
command: signoff sim signoff/ring.toml tran --corner tt --schematic
freq_mhz: 19.7999
tolerance: 0.01
