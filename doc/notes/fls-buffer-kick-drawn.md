# FLS: buffer node kicked above VHV in the drawn block

Symptom. With the drawn FLS and driver joined in the pulse bench at ff_cold, the FLS's last buffer NMOS saw 3.6046 V gate to drain at 2388.9 ns, against the 3.6 V limit (`signoff sim signoff/kistack.toml pulse --corner ff_cold --out build/y/pulse_ff_cold`). The FLS bench gave 3.6052 V on the same device at ff_cold (`--out build/y/fls_ff_cold`), and the driver bench 3.6045 V. At that instant GP was at VDD3 (3.467 V) and buf2 at 7.070 V, 140 mV above VHV, while qb was rising.

Cause. buf2 is held high by a 1 um PMOS, made weak so that its edge kicks GP little. In the drawn block its track runs beside that of the latch node qb, whose rise couples into it, and the weak PMOS cannot hold it. The schematic has no such coupling, and buf2 stayed within 57 mV of VHV there.

Fix. Not made yet. A MIM load from buf2 to VHV, or a VSS shield between the qb and buf2 tracks, would hold it. Either slows the buf2 edge that starts the rising output, whose delay at ss_hot is 29.73 ns against 30 ns on the drawn blocks, so the cost must be measured with the fix. The three rows that miss are listed in signoff/pending.
