# The schematic tran figure at tt that xschem/bobtau_ring_tb.sch, netlisted by xschem and run by
# ngspice, must reach within the tolerance. Printed by the command below (the row line of
# freq_tt) on the ring of designs/ring.yaml sized for 18.86 MHz, on 2026-12-26; run again and
# update when the ring is sized again.
command: signoff sim signoff/ring.toml tran --corner tt --schematic
freq_mhz: 20.4161
tolerance: 0.01
