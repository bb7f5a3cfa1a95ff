Kick budget of the low domain
=============================

Every node of the low domain (VSS to VDD3) and of the floating domain (VDD3 to VHV) sits on a rail when its driver is at rest. At the fast corners the rails are at their maxima, so an on device and an off device at the bottom of a stack see VDD3 itself, 3.465 V, and only 135 mV remain below the 3.6 V limit of the hv devices. Every transient excursion of a node past its rail comes straight off that margin.

A fast edge couples charge into a node through the channel and overlap capacitance of the device that is turning off, and the node holds it back only with its own capacitance and the device that is turning on. The rule is the same for every node of the pulser:

- the worst excursion of each node past either rail of its domain stays under 60 mV at ff_cold and ff_hot, which leaves 75 mV of the margin to the drops of the rails and to extraction;
- it is met by sizing each gate for its load, so that no wide device drives a small node, by putting the input that switches while the other is off on the rail side of a series pair, and by a MIM load where a node is held weakly, sized on the charge that the node receives;
- the FLS kick gates are left out, because any capacitance there divides the kick that sets the latch, and they are judged by the stress of the kick PMOS alone. So are the nodes of the stacks (X1, X2, Y1, Y2, G3N, G3P), which follow OUT by design and are judged by the stress rows.

The plot below gives each node's worst excursion in the pulse bench at both fast corners, and is redrawn by ``make kicks`` (which runs the pulse bench at ff_cold and ff_hot and then ``doc/plots/plot_kicks.py``). It uses ``kistack.kicks``, which takes a node's domain from its waveform and leaves out every node that spans both domains.

.. image:: plots/kicks_ff.png

.. kicks: begin
.. kicks: end

Some nodes are known to exceed the budget, as the table shows. The FLS latch's low node rests 66 to 71 mV below VDD3, which is the static drop of its clamp NMOS carrying the level branch current and is within the 0.1 V that the architecture allows the clamp. In the drawn FLS, buf2 is kicked above VHV by buf1 through 8 fF of wiring (115 mV at ff_cold after its PMOS was widened to 2 um, note on the buffer kick in the drawn FLS), and kick_q rises 66 mV above VDD3. These excursions stay within the stress rows, which are met, but they are over the rule and are left for the next revision of the FLS layout. The trigger phases a and ab are lv nodes on VDDL and are held by the lv row instead, whose analysis is in the note on the trigger phases.
