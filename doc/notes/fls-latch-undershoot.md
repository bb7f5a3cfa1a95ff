# FLS: falling latch node undershoot and slow rising node

Symptom. With the level-driven branches alone, a branch strong enough for a 3 ns flip drew 120 to 280 uA from VDD3, and the falling latch node still dropped 0.5 to 0.8 V below VDD3, which put the latch PMOS and the first buffer stage at 3.8 to 4.1 V (FLS bench, tt and ff_cold).

Cause. The opposite node rose late, so its clamp NMOS, which needs about VDD3 + 1.3 V on its gate, engaged only after the falling node had overshot.

Fix. A kick path was added on each side: a NAND in the low domain makes a pulse of about 1.3 ns after each edge, coupled through 50 fF onto a PMOS gate restored to VHV through 0.6 MOhm. That PMOS pulls the rising node to VHV and never above it, and the clamp it turns on then pulls the other node to VDD3. The level branches were made weak (0.35/1.2 um input device, 72 uA at tt) and only hold the state and set it at power-up. The FLS bench then gave 2.04 and 2.21 ns at tt with 0.17 ns of skew.
