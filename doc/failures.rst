Design failures
===============

Each entry is a failure met while building the modulator, with its cause and the fix that went in.

Plain reference gates at mid-rail
---------------------------------
With REFP = REFN = 0.9 V at ss, 1.62 V, -40 C, an 8/0.15 PMOS measured 327 kOhm and a 4/0.15 NMOS
1.05 MOhm in an operating point, so the bottom plate of the 2 pF sampling capacitor floated through
phase 2 and the offset bench read only a fraction of a real offset. The same PMOS also measured
1.13 kOhm at its own 1.3 V, over the 1 kOhm budget. Each reference gate is now a ``bsw``, which
conducts at any level from 0.5 to 1.3 V.

Bootstrapped gate drooped while held on
---------------------------------------
With the recharge PMOS of ``bsw`` at l = 0.15, its leakage drained the lifted gate at ff, 125 C
while EN stayed high, as RST holds the output shorts. The resistance at 1.3 V rose from 305 Ohm to
2.4 kOhm in 20 us. The recharge device is now l = 0.5, which holds 312 Ohm after 20 us.

Slow gate discharge raised charge injection
-------------------------------------------
A long cascode and a weak pull-down in the gate discharge of ``bsw`` made the gate fall about
0.25 ns late, while the bootstrap capacitor's bottom plate was already grounded and still tied to
the input, which pulled the input down. The output step grew from 3.9 to 11 mV on 2.3 pF. The
2/0.15 cascode and the 2 um pull-down were restored.

Switch bench printed a default value
------------------------------------
When a measure failed, the first switches bench printed ``bsw_ohm = 0`` beside the errors. The
worst value now starts from the first measured one, so a missing measure leaves no number and the
run fails.
