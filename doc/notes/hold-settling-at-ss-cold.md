# Hold settling at ss_cold

After the DAC and output load were changed for reach, the cal run at ss_cold missed the project row hold_settling: the hold difference moved by 1.05 mV between the second strobe and 95 ns later, against 1 mV (`make crossings`, ss_cold cal, drawn core extracted).

Cause: the gain envelope after each code step settled with a time constant of about 19 ns, while VB itself had settled within 30 ns. The slow pole was R_B (5 kohm, about 5.8 kohm with res high at -40 C) into the gate node, which holds C_B and Cgs1. The new DAC calibrates ss_cold at code 5, where the gain is steep in the bias, so the same residual of the gate voltage gives more of the amplitude.

Fix: R_B cut to 3.5 kohm. The residual at ss_cold fell to 0.40 mV (`signoff sim signoff/kuro.toml cal --corner ss_cold --samples 0`). The noise figure at tt rose by 0.05 dB and the gain fell by 0.05 dB in the interstage bench.
