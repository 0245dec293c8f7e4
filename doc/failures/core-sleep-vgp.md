# Core: power-down current through the class-AB bias resistor

In power down the first clamp on the rectifier's PMOS bias node vgp pulled it to VDD. The
resistor that sets vgp returns to VSS, so the core drew 27 uA at ff, 1.98 V and 85 C with PD_N
low. The clamp now pulls vgp to VSS through an NMOS driven by the local inverse of PD_N. Both
common-gate devices then sit without a current source and no static path is left. The core draws
0.11 uA in the same case.
