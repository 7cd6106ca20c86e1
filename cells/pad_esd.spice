* pad_esd: bond pad with 2 kV ESD diodes, 150 fF at PAD near 0.9 V
.subckt pad_esd PAD CORE VCC VSS

* The kit's bondpad model is empty, so the pad metal is a plain capacitor.
Cpad PAD VSS 104f                              ; brings PAD to 150 fF with the diodes at 0.9 V

* ESD clamps
Xdvdd VCC PAD VSS diodevdd_2kv                 ; about 20 fF at 1.6 V reverse
Xdvss VCC PAD VSS diodevss_2kv                 ; about 26 fF at 0.9 V reverse

* No series rppd, because its thermal noise would add straight to the
* input HBT's base resistance noise.
Xstrap PAD CORE VSS rsil w=4u l=0.5u           ; about 3 ohm strap to the core
.ends pad_esd
