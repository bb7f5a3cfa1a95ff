# Driver: MP2 overstressed at the start of the rising edge

Symptom. With the real FLS driving GP, MP2 saw 3.74 to 3.79 V source to drain at the start of each rising edge (driver and pulse benches, tt).

Cause. GP falls in under 0.5 ns, so Y1 jumps from VDD3 to about 5.3 V before MP2 has charged Y2, whose node carries MP2's drain, MP3's source and MP3's own well. Y2 rests near G3P, about 1.4 V, so MP2 briefly holds the difference.

Fix. A 0.5 pF MIM capacitor from Y1 to Y2 makes Y2 follow the first jump of Y1, MP1 went from 80 to 60 um to lower the initial current, and MP2 from 200 to 240 um. MP2's peak fell to 3.31 V at tt and 3.48 V at ff_cold. The capacitor couples the falling Y2 into Y1 as well, so MN4 was widened from 1 to 2 um to hold Y1 near VDD3.
