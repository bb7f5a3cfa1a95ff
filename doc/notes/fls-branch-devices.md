# FLS: top-gate ratio and branch device stress

Symptoms. In the FLS bench the top branch device followed its latch node at k = 0.44 instead of 0.6, and reached 3.7 to 3.9 V at the start of an edge. A 0.5/2 um input device put 4.48 V on itself at ff_hot, and a long cascode used as the current limit reached 4.1 V.

Causes. About 30 fF of rhigh body capacitance sits on the bias node and acted as an unplanned lower-arm capacitor. The 0.8 um top device was too weak to hold the cascode node near 3 V as its drain started to fall. The long input device's gate charge lifted its small source-side node, and the long cascode could not follow its source down.

Fixes. The lower-arm MIM capacitor was removed and the upper one set to 45 fF, giving a ratio near 0.6 through the edges. The top device was widened to 2 um, the input device became 0.35/1.2 um and the cascode 1/0.6 um, so the current is set at the bottom of the branch. Peaks at ff_hot then stayed at or under 3.06 V on the top devices and 2.62 V on the cascodes.
