# Driver10: rising dead time and the chain into the larger MN1

Symptom. With the 6.6 V chain and detector, the driver bench at ss_hot took 6.47 ns from IN3 to PCMD and 20.73 ns from IN3 to OUT on the rising edge, against 20.5 ns budgeted on the schematic, and GN fell 2.006 ns after NCMD, over the chain's 2 ns. PCMD rose 3.27 ns after GN crossed MN1's threshold.

Cause. The chain's last NMOS (1.6 um) discharges a 54 um MN1 and the X1 helper, and the MN1-off detector trips only once GN is within a few millivolts of VSS (gn_trip_v 3 to 9 mV at every corner), so the slow tail of GN counts in full. The climb of MN1_OFF through the weak XMP_SA and PCMD's rise through the series PMOS pair are the rest.

Fix. kistack10_nchain is kistack_nchain with the last NMOS at 4 um and the last PMOS at 3.6 um, which keeps the rise of GN, and with it MN1's initial current on the falling edge, limited. XMP_SA and XMP_SF went up four times together (the trip ratio stays at 32), XMN_ON from 3 to 4 um and the PCMD gate's PMOS pair from 3 to 5 um. At ss_hot the detector and PCMD gate now answer 2.30 ns after GN crosses MN1's threshold, IN3 to PCMD takes 4.77 ns, the rising delay is 17.57 ns, and the chain takes 1.60 ns (fall) and 1.97 ns (rise). The 1 ns aim for the detector is not met. A trip nearer 0.3 V, still under MN1's threshold at every corner (0.43 V at ff_hot), would remove most of what is left, because most of it is the wait for GN's tail.
