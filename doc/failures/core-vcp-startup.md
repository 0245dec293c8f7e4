# Core: zero-current state of the PMOS cascode bias

In the third cut the sink that sets the PMOS cascode gate vcp was first a copy of the tail gate
gn. The tail reference stack draws its current through a replica of the same PMOS cascode, so
with vcp high no current reached gn, gn stayed low and the sink stayed off. The operating point
found with X held by a source had the whole stage off. The sink now copies the V_G branch (an
lvt replica of M1g over its own copy of R_S), which has no such loop.
