# comp2: input pair capacitance bends the ramp

A W 100, L 1 lvt input pair was chosen for offset. On RAMP its gate capacitance changed with the ramp level, because the pair runs near triode at low common mode, and the first segment ratio measured with the comparator attached became 2.023 instead of 2.000 (U also fell by 8 %). The pair is now W 20, L 1. With it the ratios with the comparator attached stay within 0.2 % of 2 at tt and the offset sigma over five mismatch samples is 2.7 mV.
