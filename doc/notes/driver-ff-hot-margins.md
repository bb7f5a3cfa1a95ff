# Driver: MP1 stress and MN1_ON kick at ff_hot

Symptom. On the extracted driver and FLS at ff_hot (`signoff sim signoff/kistack.toml pulse --corner ff_hot`), hv_stress_pulsing reads 3.604 V against its 3.6 V limit, and MN1_ON is kicked 60.2 mV past its rail at the start of a rising edge, against the 60 mV kick rule. The same MP1 stress gives the driver bench 3.6038 V at ff_hot (`signoff sim signoff/kistack.toml driver --corner ff_hot`) and the driver's own configuration 3.6035 V (`signoff run signoff/kistack_driver.toml --only spec`). Both read the same with the delay line's earlier 180 fF loads (3.6038 and 3.6036 V), and the earlier extracted driver bench already gave MN1_ON 60.3 mV at ff_hot.

Cause. The worst stress is MP1 drain to source at the end of the falling edge (801.9 ns in that run). XCY12 couples the falling Y2 into Y1, which dips under VDD3 while MN4 is still pulling it back, so MP1 holds a little more than VHV minus VDD3. MN1_ON rests high, held only by the weak XMP_ON, when INB falls and PM steps up to VDD3 through XMP_PA, and the overlap of XMP_PB couples that step into MN1_ON.

Fix. None yet. Both miss by under 0.5 % and were left as they are, because each lever (XCY12, MN4, XCON, XMP_PB) also moves the rising delay or another kick. They are recorded here so that the next change to the Y1 hold or the PCMD gate is checked against them at ff_hot.

## MN4 widened

On the extracted driver at ff_hot, MP1's drain-source peak of 3.6039 V (driver bench) comes from Y1 dipping 138 mV under VDD3 at the start of the falling output edge, as Y2 falls with OUT and pulls Y1 through XCY12 while MN4 holds it. MN4 went from 4 to 6 um, in the schematic and in the layout. The driver bench on the extracted driver then gave 3.5843 V for the driver's own devices at ff_hot and 3.5719 V at ff_cold, with the junction forward bias unchanged at 0.080 V (`signoff sim signoff/kistack.toml driver --corner ff_hot --out build/x/t_driver_ff_hot`, and the same at ff_cold), and the drawn driver passed DRC, LVS and extraction. MN4 stays well under the 10 um at which the design review puts the backward current from OUT that forward-biases MP3's well.

At ff_cold the bench-wide figure of the same run is 3.6045 V, on the FLS's last buffer NMOS (gate to drain as GP rises), which is not a driver device.
