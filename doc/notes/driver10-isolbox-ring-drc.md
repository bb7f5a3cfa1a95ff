# 10 V driver layout: DRC on the isolbox ring

Symptom. The first DRC of the drawn kistack10_driver (`signoff run signoff/kistack10_driver.toml --only drc,lvs,pex`, worktree with the first layout script) failed on two items at the top edge of MN4's isolbox: TGO.f, ThickGateOx narrower than 0.86 um, once along the whole ring, and M2.d, a Metal2 pad of 0.063 um2 under the 0.144 um2 minimum where OUT is taken off the ring.

Cause. The kit's `sg13g2::hvdeep_nwell_draw` paints the ring's n+ 0.31 um wide, and Magic's GDS output grows ThickGateOx around it by 0.27 um on each side, which gives 0.85 um. The Metal2 pad was only the landing of the via stack.

First fix and second failure. The ring's n+ was widened by 10 nm on each edge, and the pad was drawn 0.3 um by 0.485 um as at the gate and ring exits of the transistors. DRC then failed NW.e1 (N-well enclosure of an n+ tie in ThickGateOx, 0.62 um) at eight places around the ring, because the kit's ring has exactly 0.62 um of N-well on both sides of its n+.

Fix. The ring's N-well is widened by 10 nm on both of its edges as well, so the N-well still encloses the n+ by 0.62 um, and the contacts are left as drawn. DRC then passed with no errors (`signoff run signoff/kistack10_driver.toml --only drc,lvs,pex`, run folder signoff3). The isolbox stays 45 um by 12 um, the size of the schematic's xiso4, because the n+ and the N-well of the ring grow outwards and inwards by 10 nm only.
