# Logic: timestep failure at 20 ps

With a 20 ps maximum step, the wake-and-two-conversions deck of `rms_logic` stopped with "Timestep
too small" at 5.96865 us (timestep 2.5e-23 s), which is the start of the falling clock edge after
edge 190, about 15 ns after the comparator stand-in fell. The logic then ran under d_cosim, and
the same deck ran to the end with a 0.5 ns step. The logic is now made of ngspice's own XSPICE
gates (`flow/xspice_logic.py`), which removes Icarus from the analog time loop.

The native gates did not remove the failure. The variants below were run at 20 ps, and every one
that failed stopped at exactly 5.96865 us with the same timestep, so the problem is not in d_cosim.

| logic  | corner                    | integration       | comparator stand-in                  | result      |
|--------|---------------------------|-------------------|--------------------------------------|-------------|
| native | tt                        | trapezoidal       | PWL through 1 kohm                   | stops       |
| native | tt                        | trapezoidal       | PWL through 1 kohm, 3 ns later       | stops       |
| native | tt                        | trapezoidal, xmu 0.45 | PWL through 1 kohm               | stops       |
| native | tt                        | trapezoidal       | 1 kohm into a kit inverter           | stops       |
| native | tt, ss_1v62_m20C          | trapezoidal       | PWL straight into a kit inverter     | stops       |
| native | tt                        | trapezoidal       | held low through 1 kohm              | runs to end |
| native | tt                        | gear              | PWL through 1 kohm                   | runs to end |
| native | ss_1v62_m20C, ff_1v98_85C | gear              | PWL through 1 kohm                   | stops       |
| cosim  | tt                        | gear              | PWL through 1 kohm                   | stops       |

The same sources and XSPICE gates without the kit buffers (no transistors) ran to the end, so the
failure has only been seen with kit cells at transistor level and a comparator that falls. Before
the stop, the comparator node decayed towards 0 V by a factor of three per step into the
subnormal floating-point range (about 3e-310 V), but a fall 3 ns later did not move the stop, so
that decay does not explain it. The node named by ngspice varied between runs (`vdd#branch`,
`vcmp#branch`, `vtm#branch`). The cause is still open.

The native gates are kept for their cost. The logic alone at a 20 ps step took about 36 s of CPU per
simulated microsecond under d_cosim and about 9 s with the native gates. The whole-monitor benches
run at a 40 ps maximum step, and none of them has stopped on this failure so far.
