# Driver: MP1 stress and MN1_ON kick at ff_hot

Symptom. On the extracted driver and FLS at ff_hot (`signoff sim signoff/kistack.toml pulse --corner ff_hot`), hv_stress_pulsing reads 3.604 V against its 3.6 V limit, and MN1_ON is kicked 60.2 mV past its rail at the start of a rising edge, against the 60 mV kick rule. The same MP1 stress gives the driver bench 3.6038 V at ff_hot (`signoff sim signoff/kistack.toml driver --corner ff_hot`) and the driver's own configuration 3.6035 V (`signoff run signoff/kistack_driver.toml --only spec`). Both read the same with the delay line's earlier 180 fF loads (3.6038 and 3.6036 V), and the earlier extracted driver bench already gave MN1_ON 60.3 mV at ff_hot.

Cause. The worst stress is MP1 drain to source at the end of the falling edge (801.9 ns in that run). XCY12 couples the falling Y2 into Y1, which dips under VDD3 while MN4 is still pulling it back, so MP1 holds a little more than VHV minus VDD3. MN1_ON rests high, held only by the weak XMP_ON, when INB falls and PM steps up to VDD3 through XMP_PA, and the overlap of XMP_PB couples that step into MN1_ON.

Fix. None yet. Both miss by under 0.5 % and were left as they are, because each lever (XCY12, MN4, XCON, XMP_PB) also moves the rising delay or another kick. They are recorded here so that the next change to the Y1 hold or the PCMD gate is checked against them at ff_hot.
