# Driver10: MP2 at the start of the rising edge

Symptom. With MP2 in MP1's well on VHV10, MP2 carried 3.86 V source to drain at the start of the rising edge at tt and 4.14 V at ff_cold (driver bench).

Cause. Through the first part of the rise, Y1 sits at VHV plus MP2's VSG and Y2 at G3P plus MP3's VSG, so MP2 holds VHV - G3P, which is VDD3, plus the difference of the two VSG. MP2's source is 1 to 2 V under its well at that moment, and its body effect adds about 0.4 V to its VSG. G3P cannot rest higher than VDD3, because the clamp that ties G4P to G3P while OUT is high is gated by OUT and would then see more than 3.6 V while OUT is low.

Fix. MP2 has its own well on Y1, as MP3 and MP4 do on their sources. This brings back the case of the 6.6 V review's R3: on the falling edge the Y1 helper takes Y1 to VHV while Y2 still follows OUT down, so Y2 runs above MP2's well by the voltage MP2 drops conducting backwards into the helper. At 600 um that was 0.313 V at ff_cold. MP2 is 900 um, twice MP3, which gives 0.159 V at ff_cold and leaves MP2 at 3.477 V at ff_cold and 3.528 V at ff_hot.
