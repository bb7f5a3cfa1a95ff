# Extracted blocks: islands that only capacitors touch

Symptom. With the driver and the FLS drawn, the SLS bench, which loads the SLS with three driver instances, stopped at ss_cold and ff_hot with "Transient op failed, timestep too small" and printed no figure (`signoff sim signoff/kistack.toml sls parked -j 4 --out build/x/pre1`, extracted blocks). The other benches warned of a singular matrix at nodes such as xr7/a_n50_n1350# of the drawn driver and went on only through ngspice's transient fallback.

Cause. Each rhigh unit that the generator draws leaves a small conductor at its far end that no terminal reaches, and the extraction gives it as a node with only coupling capacitors (0.006 to 0.2 fF) to its neighbours. Such a node has no DC path, so the operating-point matrix is singular.

Fix. Every configuration sets ngspice's rshunt to 1 TOhm, which puts that resistance from every node to ground (3.5 pA at VDD3) and gives the islands a DC path. The SLS bench at ss_cold then ran and met its rows (3.72 and 3.00 ns, `signoff sim signoff/kistack.toml sls --corner ss_cold --out build/x/sls_rshunt`).
