.. ---------------------------------------------------------------------------
.. datasheet.rst : dormant_rms_monitor datasheet
.. ---------------------------------------------------------------------------

=========================================================
dormant_rms_monitor: 2.4 GHz RF power monitor on SKY130
=========================================================

1 Description
=============

The dormant_rms_monitor measures the 2.4 GHz power at one tapped node of a Bluetooth Low Energy
radio (LNA input, LNA output or PA output) and hands the tester a 7-bit code. A capacitively coupled
common-source stage turns the tap voltage into a current, a class-AB common-gate pair rectifies it,
and a res_high_po and cap_mim_m3_1 filter turns the mean current into the detector voltage DET. A
single-slope converter (ramp, two-stage comparator and counter) digitises DET. The ramp current
doubles every 16 counts above count 64, so the code step stays near 3 % of the reading at high
power and stays fine at low power. A transmission-gate mux can put DET on the ATEST pad or drive
the converter input from it.

The monitor sleeps in mission mode and draws only leakage. It wakes when the tester raises TM and
then converts continuously from a 32 MHz test clock. Each part is calibrated by three conversions
(no RF, -20 dBm and -4 dBm at the tap), after which the specification requires the power to read
within 1 dB from -24 to -4 dBm at every corner. The circuit is built for SKY130 (sky130A) at 1.8 V.

2 Block diagram
===============

The channel is shown below. The logic ``rms_ctrl`` runs the conversion, sets the ramp slope
(SEG) from its own count and gates the mux.

.. code-block:: text

    RFIN -|Cc|-+- rms_vi -X- rms_rect -> rms_filt - DET -+- TG - VIN -> comp2 - CMP -+
               |     ^           |                       |                ^          |
          R_G to V_G +-- TRIM ---+                       +- TG - ATEST   RAMP        v
    IBIAS -> bias_gen (mirrors, I_P, V_R0) -----------------> ramp_gen <-- SEG - rms_ctrl <- CLK, TM
                                                                                 +-> CODE[6:0], VALID

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - rms_vi
     - Common-source nfet stage with a bypassed current-source degeneration, MIM coupling from
       RFIN and a cascode onto node X. A slow servo (TRIM) trims the tail so that no DC is left on X.
   * - rms_rect
     - Complementary common-gate pair at X, each side biased by its own replica. Mirrors carry 4/7
       of each half's current into DET less a fixed offset sink.
   * - rms_filt
     - R_f (res_high_po segments) in parallel with C_f (MIM) from DET to VSS, with the pedestal
       current I_P.
   * - bias_gen
     - IBIAS diode, mirrors to every block, I_P and the ramp's reset level V_R0. The IBIAS pin is
       opened in sleep.
   * - tmux
     - Transmission gates from DET to VIN and from VIN to ATEST.
   * - ramp_gen
     - C_R (MIM) charged by a 16-unit cascoded current DAC in one common-centroid array, with a
       reset switch to V_R0.
   * - comp2
     - Two-stage continuous-time comparator with a PMOS input pair, followed by a kit hd inverter.
   * - rms_ctrl
     - TM, CMP, OBS and FORCE synchronisers, wake counter, 7-bit counter, SEG decode, code
       register, VALID and break-before-make mux gating in sky130_fd_sc_hd cells.

The detector core (rms_vi, rms_rect and rms_filt) is the drawn cell ``rms_core``, and the logic
is placed and routed by the kit's OpenROAD flow. The other blocks exist as schematics only.

3 Ports
=======

The top cell ``rms_monitor`` has the pins below. Digital levels are those of the sky130_fd_sc_hd
cells on the same supply.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 16 54

   * - Pin
     - Type
     - Direction
     - Voltage range
     - Description
   * - VDD
     - power
     - input
     - 1.62 to 1.98 V
     - Single supply, shared by the analog blocks and the logic.
   * - VSS
     - ground
     - input
     - 0 V
     - Ground of every block.
   * - RFIN
     - signal
     - input
     - DC level 0 to VDD
     - Tapped radio node, AC coupled inside. The tone is read from -24 to -4 dBm (0.020 to 0.200 V
       peak at 50 ohm).
   * - IBIAS
     - signal
     - input
     - 0 to VDD
     - 10 uA sourced into the pin by the SoC. The pin sits at 0.68 to 0.76 V in test mode (acc
       bench operating points, section 4). It is opened in sleep, so the source collapses and no
       bias current flows.
   * - CLK
     - digital
     - input
     - 0 to VDD
     - 32 MHz test clock. Held low in mission mode.
   * - TM
     - digital
     - input
     - 0 to VDD
     - Test mode, asynchronous. Low puts the monitor to sleep and resets the logic.
   * - OBS
     - digital
     - input
     - 0 to VDD
     - Puts DET on ATEST. Synchronised to CLK and ignored while TM is low.
   * - FORCE
     - digital
     - input
     - 0 to VDD
     - Opens DET from the converter and drives VIN from ATEST. Synchronised to CLK and ignored
       while TM is low.
   * - ATEST
     - signal
     - inout
     - 0.05 to 0.75 V
     - Analog test pad. Carries DET with OBS, or drives the converter input with FORCE. The range
       is the comparator's common-mode range. A load on the pad lowers DET while OBS is high
       (section 5.1).
   * - CODE[6:0]
     - digital
     - output
     - 0 to VDD
     - Code of the last completed conversion. Reset to 0 while TM is low.
   * - VALID
     - digital
     - output
     - 0 to VDD
     - High once a conversion has completed since TM rose.

4 Electrical characteristics
============================

Every figure in sections 4.1 to 4.4 comes from the whole run of ``signoff run`` on
``signoff/rms_monitor.toml`` and ``signoff/rms_core.toml`` made by ``.ci/run`` on a clean clone
of commit "Datasheet, README and model notes from the whole run with the core's RF runs at
10 ps", which took 25 minutes 6 seconds. The model's records
of section 4.5 come from a separate run named there. The View column gives the netlist that was
simulated:

- **extracted** is Magic's C-only extraction of the drawn core with the converter, mux and bias
  as schematics, and with the logic as gates mapped from the RTL by Yosys behind kit hd cells at
  transistor level on every crossing. The sign-off's own table labels these rows "on the
  schematic", and its notes list the blocks that stayed schematics.
- **schematic** is the blocks' hand-written netlists with estimated wire loads.
- **schematic, wiring** is the core's schematic with the drawn wiring of node X from the
  extraction added.
- **Liberty** is the routed logic's current from the kit's Liberty tables, with its extracted
  parasitics and, for the switching current, the activity of one whole conversion at 32 MHz.
- **routed** is the logic as placed and routed by OpenROAD, timed with its extracted RC.
- **RTL** is the logic's RTL and its Yosys mapping in Icarus, around the real-number model of
  section 4.5 with an ideal converter's parameters (tests/rtl/ideal_params.txt).
- **model** is the real-number model of section 4.5 with its parameters from block runs at the
  same corner.

The runs of the core alone with the tone (the acc, rfstep and core_rf benches and the model's block
runs) integrate it at a 10 ps maximum step with reltol 1e-4, which the DET shift row of section 4.2
holds against a quarter of that step. The whole-circuit runs with the tone (whole-circuit reading,
supply ripple and test current) use 40 ps, which that row does not hold. The whole-circuit reading
is therefore calibrated by core runs at the same 40 ps, so the step's error falls on calibration
and reading alike.

The rows were simulated at the corners below that their Conditions name ("3 corners" is all three),
and where the Conditions name samples, in a fixed-seed run of five mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 17 17

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - typical
   * - ss_1v62_m20C
     - ss
     - 1.62 V
     - -20 C
     - high
     - high
   * - ff_1v98_85C
     - ff
     - 1.98 V
     - 85 C
     - low
     - low

Min and Max are the extremes over the corners and samples that the Conditions name, and Typ is
the figure at tt. A dash marks a column that the run did not measure. Status is the sign-off's
verdict against the Limit. Every unmet row other than a stretch row is listed with its cause in
``signoff/pending``.

4.1 Channel
-----------

The rows of the specification are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 24 7 7 7 8 6 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - View
   * - Reading error after calibration
     - -24 to -4 dBm at 11 powers, settled DET forced into the converter, no device noise, 3
       corners and 5 samples
     - 0.308
     - 0.354
     - 0.872
     - ≤ 1
     - dB
     - met
     - extracted
   * - Reading error, whole circuit
     - -14 dBm from TM, calibrated by its own forced conversions, no device noise, 3 corners
     - 0.194
     - 0.297
     - 0.578
     - ≤ 1
     - dB
     - met
     - extracted
   * - Reading error, whole circuit
     - -24 and -4 dBm from TM, no device noise, tt
     - 0.000
     - \-
     - 0.355
     - ≤ 1
     - dB
     - met
     - extracted
   * - Input capacitance, powered up
     - 2.4 GHz, 3 corners
     - 9.35
     - 9.81
     - 10.37
     - ≤ 40
     - fF
     - met
     - extracted
   * - Input capacitance, powered down
     - 2.4 GHz, 3 corners
     - 7.94
     - 8.31
     - 8.72
     - ≤ 40
     - fF
     - met
     - extracted
   * - Code movement under supply ripple
     - -14 dBm, 50 mVpp 1 MHz square with 1 ns edges through 1 ohm, 3 corners
     - 1
     - 2
     - 2
     - ≤ 1
     - LSB
     - unmet
     - extracted
   * - Wake time to the first valid code
     - TM rising with -14 dBm present, 3 corners
     - 5.888
     - 5.888
     - 5.888
     - ≤ 8
     - us
     - met
     - extracted
   * - Supply current in test mode
     - -4 dBm, 32 MHz, tt, analog blocks 0.680 mA and routed logic 0.045 mA (tt Liberty)
     - \-
     - 0.725
     - \-
     - ≤ 1.0
     - mA
     - met
     - extracted, Liberty
   * - Supply current asleep
     - ff_1v98_85C, RF off and at 0 dBm, analog blocks 0.519 uA and routed logic leakage
       1.232 uA (ff_100C_1v95 Liberty)
     - \-
     - \-
     - 1.751
     - ≤ 2
     - uA
     - met
     - extracted, Liberty
   * - Model code against transistors
     - -24, -19, -14, -9 and -4 dBm, forced conversions of the core's DET, tt
     - \-
     - 1
     - \-
     - ≤ 1.5
     - LSB
     - met
     - model, extracted
   * - Phase margin of every loop
     - 16 loops, each opened at one point, 3 corners
     - 73.9
     - 76.7
     - 76.9
     - ≥ 45
     - deg
     - met
     - schematic
   * - Start-up of every bias to 1 %
     - every node at zero, TM rising, 3 corners
     - 1.188
     - 1.188
     - 1.219
     - ≤ 1.5
     - us
     - met
     - extracted
   * - Logic bench failures
     - self-checking bench, RTL and mapped netlist
     - \-
     - 0
     - \-
     - 0
     - count
     - met
     - RTL
   * - Unknown outputs after reset
     - reset test, RTL and mapped netlist
     - \-
     - 0
     - \-
     - 0
     - count
     - met
     - RTL
   * - Setup slack of the routed logic
     - ss_100C_1v60 with the maximum RC and ff_n40C_1v95 with the minimum, 5 % derate
     - 3.655
     - \-
     - 4.451
     - ≥ 0
     - ns
     - met
     - routed
   * - Hold slack of the routed logic
     - the same two corners
     - 0.168
     - \-
     - 0.655
     - ≥ 0
     - ns
     - met
     - routed
   * - Violations left in the routed logic
     - routing, antenna, DRC and electrical
     - \-
     - 0
     - \-
     - 0
     - count
     - met
     - routed
   * - DET supply rejection (stretch)
     - 1 MHz, 3 corners
     - 23.9
     - 29.1
     - 32.1
     - ≥ 40
     - dB
     - unmet, stretch
     - extracted
   * - Reading error to 0 dBm (stretch)
     - -24 to 0 dBm at 13 powers, 3 corners
     - 0.609
     - 0.609
     - 0.934
     - ≤ 1
     - dB
     - met, stretch
     - extracted

The reading errors are those of the settled transfer, without device noise. Section 6.2 gives
what that means for a single conversion and how the tester reads its codes.

4.2 Detector core
-----------------

The table below gives the detector core's own budgets. The pedestal and DET rows come from the acc
bench and the DET shift from the rfstep bench (both extracted core). The supply current,
saturation margin and law rows come from the core's settled DET runs (core_rf), the others from
the core bench.

.. list-table::
   :header-rows: 1
   :widths: 20 24 7 7 7 8 6 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - View
   * - Class-A current of the V-I stage
     - no RF, 3 corners
     - 312
     - 393
     - 475
     - 280 to 500
     - uA
     - met
     - schematic
   * - Core supply current
     - -4 dBm, reference included, 3 corners
     - 0.475
     - 0.591
     - 0.696
     - ≤ 0.7
     - mA
     - met
     - schematic
   * - Change of V-I stage G
     - -24 to -4 dBm, X held, 3 corners
     - 4.00
     - 5.04
     - 6.99
     - ≤ 3
     - \%
     - unmet
     - schematic
   * - Capacitance at X (C_X)
     - 2.4 GHz, no RF, both sides, 3 corners
     - 43.9
     - 45.5
     - 48.7
     - ≤ 16
     - fF
     - unmet
     - schematic, wiring
   * - Conductance at X (g_X)
     - 2.4 GHz, no RF, less the pair's own, 3 corners
     - 183
     - 229
     - 304
     - ≤ 60
     - uS
     - unmet
     - schematic, wiring
   * - DC left on X
     - no RF, over the smaller pair current, 3 corners and 5 samples
     - 0.001
     - 0.224
     - 0.382
     - ≤ 1
     - Ib
     - met
     - schematic
   * - Smaller pair current Ib
     - no RF, 3 corners
     - 1.83
     - 3.32
     - 4.97
     - ≥ 3
     - uA
     - unmet
     - schematic
   * - Smaller pair current Ib
     - no RF, 5 samples
     - 2.88
     - \-
     - 3.83
     - ≥ 3
     - uA
     - unmet
     - schematic
   * - Larger pair current Ib
     - no RF, 3 corners
     - 2.53
     - 4.06
     - 5.57
     - ≤ 5
     - uA
     - unmet
     - schematic
   * - Larger pair current Ib
     - no RF, 5 samples
     - 3.40
     - \-
     - 4.73
     - ≤ 5
     - uA
     - met
     - schematic
   * - Crossing figure F
     - i_pk(-24 dBm) / (2 pi f C_X n Ut), n = 1.3, ff_1v98_85C
     - 0.923
     - \-
     - \-
     - ≥ 2.4
     - \-
     - unmet
     - schematic, wiring
   * - Saturation margin
     - every conducting core device at the -4 dBm peaks, ss_1v62_m20C
     - -84.8
     - \-
     - \-
     - ≥ 50
     - mV
     - unmet
     - schematic
   * - Core error through the law
     - -24 to -4 dBm, before quantisation, 3 corners
     - 0.098
     - 0.098
     - 0.186
     - ≤ 0.3
     - dB
     - met
     - schematic, wiring
   * - DET shift, 10 ps against 2.5 ps
     - -20 and -14 dBm, in code steps at that level, 3 corners
     - 0.228
     - 0.352
     - 0.352
     - ≤ 0.5
     - step
     - met
     - extracted
   * - Pedestal
     - no RF, DET less V_R0 with the comparator offset, 3 corners
     - 14.0
     - 32.0
     - 49.3
     - 2 to 18
     - mV
     - unmet
     - extracted
   * - Pedestal
     - the same, 5 samples
     - 27.3
     - \-
     - 42.3
     - 2 to 18
     - mV
     - unmet
     - extracted
   * - DET with no RF
     - acc bench, 3 corners and 5 samples
     - 0.1085
     - 0.1183
     - 0.1282
     - \-
     - V
     - \-
     - extracted
   * - DET at -4 dBm
     - acc bench, 3 corners and 5 samples
     - 0.2800
     - 0.3089
     - 0.3331
     - \-
     - V
     - \-
     - extracted

4.3 Converter and mux
---------------------

The table below gives the converter's and the mux's budgets. The comparator recovery, code repeat
and second reset rows come from forced conversions in the top bench (extracted core), the others
from the block benches.

.. list-table::
   :header-rows: 1
   :widths: 20 24 7 7 7 8 6 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - View
   * - First-segment step U
     - per 31.25 ns clock, 3 corners
     - 0.973
     - 1.070
     - 1.165
     - 0.952 to 1.192
     - mV
     - met
     - schematic
   * - Segment ratio deviation from 2
     - worst of four ratios, comparator on RAMP, 3 corners
     - 0.150
     - 0.201
     - 0.415
     - ≤ 0.5
     - \%
     - met
     - schematic
   * - Segment ratio deviation from 2
     - the same, 5 samples
     - 0.729
     - \-
     - 1.652
     - ≤ 0.5
     - \%
     - unmet
     - schematic
   * - Step of the first conversion after wake
     - against the second conversion, 3 corners
     - 0.00001
     - 0.00004
     - 0.00028
     - ≤ 0.5
     - \%
     - met
     - schematic
   * - Ramp reset time constant
     - (R_R0 + R_on) C_R after a full ramp, 3 corners
     - 18.3
     - 22.7
     - 27.6
     - ≤ 30
     - ns
     - met
     - schematic
   * - Ramp reset residual
     - end of the 8-clock reset after a full ramp, 3 corners
     - 0.002
     - 0.013
     - 0.085
     - ≤ 0.1
     - U
     - met
     - schematic
   * - Ramp leakage
     - RAMP at 0.1 and 0.7 V, every unit off, of one unit's slope, 3 corners
     - 0.028
     - 0.029
     - 0.230
     - ≤ 1
     - \%
     - met
     - schematic
   * - Ramp generator supply current
     - every unit on, 3 corners
     - 3.74
     - 3.77
     - 3.77
     - ≤ 5
     - uA
     - met
     - schematic
   * - V_P less V_R0
     - ramp held in reset, 3 corners and 5 samples
     - 7.50
     - 9.20
     - 11.30
     - 7 to 13
     - mV
     - met
     - schematic
   * - Bias generator supply current
     - IBIAS pin current and V_R0 branch included, 3 corners
     - 30.2
     - 30.8
     - 31.2
     - ≤ 50
     - uA
     - met
     - schematic
   * - Comparator delay, slowest slope
     - first-segment slope, worst of three common modes, 3 corners
     - 4.02
     - 4.38
     - 4.88
     - ≤ 5
     - ns
     - met
     - schematic
   * - Comparator delay, fastest slope
     - every group on, worst of three common modes, 3 corners
     - 3.28
     - 3.55
     - 3.90
     - ≤ 5
     - ns
     - met
     - schematic
   * - Comparator common modes
     - 0.05, 0.09 and 0.75 V, stays low in reset and trips on both slopes, 3 corners
     - 3
     - 3
     - 3
     - ≥ 3
     - modes
     - met
     - schematic
   * - Comparator offset, sigma
     - 0.09 V common mode, 5 samples at tt
     - \-
     - 7.13
     - \-
     - ≤ 3
     - mV
     - unmet
     - schematic
   * - Comparator supply current
     - before the trip, bias diode included, worst common mode, 3 corners
     - 50.6
     - 53.8
     - 56.9
     - ≤ 60
     - uA
     - met
     - schematic
   * - Mux on resistance
     - either gate, 0.05 to 0.75 V, 3 corners
     - 0.630
     - 0.752
     - 1.371
     - ≤ 5
     - kohm
     - met
     - schematic
   * - Mux off leakage
     - into VIN or DET, both gates open, 3 corners
     - 0.003
     - 0.005
     - 0.202
     - ≤ 1
     - nA
     - met
     - schematic
   * - Comparator recovery
     - CMP falls after a trip and a full ramp, 3 corners
     - 25.3
     - 26.9
     - 32.6
     - ≤ 187.5
     - ns
     - met
     - extracted
   * - Code repeat
     - two forced conversions of the same DET, the second after a full ramp, 3 corners
     - 0
     - 0
     - 0
     - ≤ 1
     - count
     - met
     - extracted
   * - Second reset residual
     - RAMP at the end of the second conversion's reset, 3 corners
     - 0.002
     - 0.014
     - 0.087
     - ≤ 0.1
     - U
     - met
     - extracted

4.4 Transfer
------------

The acc bench of the same run forces the extracted core's settled DET through ATEST into the
converter at 13 powers. Its codes at the three corners are given below, with the reading error
after the three-reading calibration of section 6 (read less applied, in dB). Codes at -20 and
-4 dBm are calibration points and read without error. The production tool of section 6 gives the
same readings from these codes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Tap power (dBm)
     - Code, tt
     - Error, tt
     - Code, ss_1v62_m20C
     - Error, ss_1v62_m20C
     - Code, ff_1v98_85C
     - Error, ff_1v98_85C
   * - no RF
     - 30
     - \-
     - 14
     - \-
     - 43
     - \-
   * - -24
     - 34
     - 0.354
     - 18
     - 0.383
     - 45
     - -0.872
   * - -22
     - 36
     - 0.165
     - 20
     - 0.182
     - 47
     - 0.189
   * - -20
     - 39
     - 0.000
     - 23
     - 0.000
     - 49
     - 0.000
   * - -18
     - 44
     - 0.040
     - 28
     - 0.012
     - 52
     - -0.165
   * - -16
     - 51
     - -0.035
     - 35
     - -0.101
     - 57
     - -0.125
   * - -14
     - 62
     - 0.039
     - 46
     - -0.080
     - 64
     - -0.087
   * - -12
     - 70
     - -0.034
     - 63
     - 0.052
     - 69
     - -0.205
   * - -10
     - 80
     - -0.010
     - 75
     - 0.114
     - 77
     - -0.086
   * - -8
     - 87
     - -0.015
     - 85
     - 0.093
     - 84
     - 0.070
   * - -6
     - 96
     - 0.025
     - 96
     - 0.264
     - 91
     - 0.004
   * - -4
     - 102
     - 0.000
     - 102
     - 0.000
     - 98
     - 0.000
   * - -2
     - 109
     - -0.187
     - 109
     - -0.372
     - 103
     - -0.348
   * - 0
     - 114
     - -0.609
     - 114
     - -0.934
     - 110
     - -0.497

At ff_1v98_85C code 45 spans 2.2 dB, from -26.1 to -23.9 dBm, because -24 dBm lies only two
codes above the no-RF code. -24 dBm falls near the top of that code and reads 0.87 dB low, the
largest error of the range. The worst reading error from -24 to -4 dBm at each corner and in each
mismatch sample of the same run is plotted below against the specification's 1 dB.

.. figure:: signoff_accuracy.png
   :width: 60 %

   Worst reading error from -24 to -4 dBm after the three-reading calibration, from the
   sign-off's ``spec/values.csv`` of the run named above (extracted core, schematic converter).
   Made by ``doc/plots.py``.

4.5 Model records
-----------------

The records in this section are too long for transistor runs and come from the model. The
real-number model ``rms_analog`` stands for the analog blocks around the logic's RTL in Icarus,
with its parameters fitted to ngspice block runs of the extracted core and the schematic converter
at each corner and mismatch sample. Its agreement with the transistors is the model row of
section 4.1. The parameter files come from the ``model_corners`` and ``model_samples`` runs of
``model/records.toml``, and every figure below was written from them by ``python3
model/records.py --corners build/records/corners --samples build/records/samples --expect 100
--out doc/records``, the last step of ``make records``. These runs are outside CI and were made on
the same circuit and benches as the run of section 4.1. ``make records JOBS=6`` took 55 minutes on
six cores.

Each corner is calibrated by the three-reading law from its own no-RF, -20 and -4 dBm codes and
read from -30 to +2 dBm in 0.5 dB steps. The table below gives the model's results (reading less
applied power).

.. list-table::
   :header-rows: 1
   :widths: 18 18 22 22 20

   * - Corner
     - Codes at no RF, -20 and -4 dBm
     - Worst error at the 11 powers, -24 to -4 dBm (dB)
     - Worst error in 0.5 dB steps, -24 to -4 dBm (dB)
     - Error at +2 dBm (dB)
   * - tt
     - 30, 39, 102
     - 0.354 at -24 dBm
     - 0.359 at -21.5 dBm
     - -1.204
   * - ss_1v62_m20C
     - 15, 23, 102
     - 0.337 at -10 dBm
     - -0.832 at -23.5 dBm
     - -1.822
   * - ff_1v98_85C
     - 44, 50, 98
     - -1.088 at -22 dBm
     - -1.375 at -23.5 dBm
     - -1.049

At the low end one code spans up to 1.5 dB, because -24 dBm lies only two to four codes above the
no-RF code. At ff codes 46 and 47 each cover more than 1 dB of tap power, so the model reads
-22 dBm, one of the 11 powers at which the specification's row is judged, 1.09 dB low, and
-23.5 dBm 1.38 dB low. The
model is compared with the transistors at tt alone, and the specification's accuracy figures are
the transistor converter's of section 4.1. From -30 to -29 dBm the ff code equals the no-RF code
and has no reading. Above -4 dBm the readings fall low, because the core loses gain with level and
the law cannot follow it.

The model's DET and code against tap power at the three corners are plotted below, with the
specification's range shaded.

.. figure:: det_power.png
   :width: 60 %

   DET against tap power (model, ``doc/records/transfer.csv``). Made by ``doc/plots.py``.

.. figure:: code_power.png
   :width: 60 %

   Code against tap power (model, ``doc/records/transfer.csv``). Made by ``doc/plots.py``.

Each of 100 fixed-seed mismatch samples at tt is calibrated by its own no-RF, -20 and -4 dBm
codes and read at the 11 powers from -24 to -4 dBm. All 100 samples were run, and each gave a
calibration. The table below gives the model's results.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Worst error
     - -0.943 dB, sample 38 at -24 dBm
   * - Median of the samples' worst errors
     - 0.39 dB
   * - Samples over 1 dB
     - 0

Sample 38 reads every power from -22 dBm up within 0.16 dB. The reading error of every sample
and corner is plotted below against the specification's 1 dB.

.. figure:: error_power.png
   :width: 60 %

   Reading error after the three-reading calibration at the three corners and in the 100
   mismatch samples (model, ``doc/records/transfer.csv`` and
   ``doc/records/calibration_mismatch.csv``). Made by ``doc/plots.py``.

The code histogram steps the tap amplitude of the tt parameter set once a conversion, linearly
from that of -30 dBm to that of +2 dBm, over 6000 conversions. In the model every code from 31 to
118 is hit and none between them is missing. Code 30 is the no-RF code, and +2 dBm does not reach
full scale at tt. The hits of the four codes above each segment start, over those of the four
below, are given in the table below. They differ from 2 because DET is not linear in the
amplitude.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Segment start (code)
     - Hit ratio
   * - 64
     - 1.86
   * - 80
     - 1.90
   * - 96
     - 1.98
   * - 112
     - 2.25

5 Operating modes and timing
============================

5.1 Modes
---------

The monitor has the modes below. OBS and FORCE act only while TM is high, and each passes a
two-flop synchroniser of its own before it moves a mux gate.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 60

   * - Mode
     - TM
     - OBS
     - FORCE
     - Behaviour
   * - Sleep
     - 0
     - x
     - x
     - Logic held in reset, every switch open, every mirror off and the IBIAS pin open. CODE reads
       0 and VALID is low.
   * - Conversion
     - 1
     - 0
     - 0
     - DET drives the converter input VIN, and conversions repeat every 138 clocks.
   * - Observe
     - 1
     - 1
     - 0
     - As Conversion, and DET is also on ATEST. A load on ATEST draws its current out of R_f and
       lowers DET, so codes converted while observing are read only through a calibration made
       in the same mode with the same load on the pad.
   * - Forced input
     - 1
     - x
     - 1
     - DET is opened from VIN and ATEST drives VIN, so the tester can convert a known voltage.

5.2 Timing
----------

The sequence runs from CLK, and the table below gives its phases at 32 MHz. TM passes a two-flop
synchroniser before it powers the blocks up, and the ramp is held at V_R0 during the wake.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Phase
     - Clocks
     - Time at 32 MHz
   * - Wake, ramp held at V_R0
     - 48
     - 1.500 us
   * - Reset of each conversion
     - 8
     - 0.250 us
   * - Counting window
     - 130
     - 4.0625 us
   * - Conversion period
     - 138
     - 4.3125 us
   * - TM rising to the first CODE and VALID
     - 189, plus up to one for the phase of TM
     - 5.906 us
   * - OBS or FORCE changing to the first mux gate moving
     - 3, plus up to one for the phase of the input
     - 0.094 us

The wake time measured from TM with -14 dBm present is 5.888 us at every corner (section 4.1).
CODE and VALID are loaded together at the end of the first reset clock of a conversion, and CODE
then holds for 138 clocks. The code is the count at which the synchronised
rising edge of CMP arrived, less the synchroniser's two clocks of latency. A comparator that is
already high in the last reset clock gives code 0 (underflow), and a conversion with no trip gives
code 127 (overflow).

The mux gates are break-before-make. When FORCE changes, the gate that opens moves on the third
rising edge of CLK that follows, and the gate that closes moves one edge later, so DET never drives
ATEST while the tester does. OBS moves only the ATEST gate, on the third edge. Lowering TM opens
both gates at once.

5.3 Code law
------------

The ramp slope doubles every 16 counts above count 64, so the code maps onto a fine value x in
first-segment steps U (about 1.07 mV at tt) as given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Code
     - Step
     - Fine value x at the start of the code
   * - 0 to 63
     - U
     - code
   * - 64 to 79
     - 2U
     - 64 + 2 (code - 64)
   * - 80 to 95
     - 4U
     - 96 + 4 (code - 80)
   * - 96 to 111
     - 8U
     - 160 + 8 (code - 96)
   * - 112 to 127
     - 16U
     - 288 + 16 (code - 112)

A code is decoded to the middle of its step (x = start + step / 2), because start-of-step values
leave a bias that differs from segment to segment.

6 Calibration procedure
=======================

6.1 Law
-------

The detector is not linear near zero, so each part and tap is calibrated by three conversions.
The decoded fine value x follows

.. code-block:: text

    x = x0 + b (sqrt(A^2 + c^2) - c)

where A is the peak voltage of the tone at the tap (A = sqrt(2 * 50 ohm * P)). x0 is the decoded
no-RF code, and b and c are solved from the codes at -20 and -4 dBm. A measured code is decoded,
the law is inverted for A, and A is read as dBm. No constant depends on the corner or the tap.

6.2 Tester sequence
-------------------

Each tapped node is calibrated as follows.

1. Raise TM and wait for VALID.
2. With no RF at the tap, read CODE. This is the no-RF code.
3. Apply -20 dBm at the tap and read CODE, then apply -4 dBm and read CODE.
4. Read CODE at every power to be measured.
5. Convert the codes with ``python3 -m cal codes.csv -o dbm.csv``.

The accuracy of section 4.1 is that of the settled transfer without device noise, because the
transient runs behind it carry none. Near -24 dBm, where one code spans more than 1 dB, a single
conversion can read more than 1 dB off, and a calibration code that is one code off moves every
later reading of the part. The tester therefore reads several conversions for each calibration
reading and for each measured one, and gives the tool their median, which stays a whole code for
an odd number of conversions.

The three calibration readings hold only at the supply and temperature at which they were made,
and are taken again when either changes.

After each change of power, the code must come from a whole conversion made on the new power.
CODE is therefore read at least 277 clocks (8.7 us) after the change, which covers the conversion
in progress and one whole conversion after it.

6.3 Input file
--------------

The tool reads a CSV file with a header line and one row per device and tap. Its columns are given
below, in any order.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Content
   * - device
     - Device name, not empty.
   * - tap
     - ``lna_in``, ``lna_out`` or ``pa_out``.
   * - cal_no_rf
     - Code with no RF at the tap.
   * - cal_m20dbm
     - Code at -20 dBm.
   * - cal_m4dbm
     - Code at -4 dBm.
   * - code_<label>
     - A measured code. Any number of such columns may follow, each with its own label of
       letters, digits and underscores (``code_1``, ``code_gain``). A cell may be left empty.

Codes are whole numbers from 0 to 127.

6.4 Output file
---------------

The tool writes one row per input row, in the same order, with the columns below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Content
   * - device, tap
     - As in the input.
   * - dbm_<label>
     - Power read from ``code_<label>``, in dBm with three decimals.
   * - status_<label>
     - Status of the reading, from the table below.

The statuses are given below. Both are empty where the input cell is empty.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Status
     - dbm_<label>
     - Meaning
   * - ok
     - written
     - The reading lies from -24 to -4 dBm, the range that the specification holds to 1 dB.
   * - below_range
     - written or empty
     - The reading lies below -24 dBm. The power is left empty where the code is at or below the
       no-RF code.
   * - above_range
     - written
     - The reading lies above -4 dBm.
   * - underflow
     - empty
     - The code is 0.
   * - overflow
     - empty
     - The code is 127.

The status judges the printed reading. A part driven at exactly -24 or -4 dBm can therefore read
just outside the range and be flagged, since only the settled transfer is held to within 1 dB.

6.5 Errors
----------

The tool stops with exit status 1, writes nothing, and prints the file and line for any of the
following:

- a missing, repeated or unknown column, or no ``code_<label>`` column;
- a row whose number of fields differs from the header's;
- an empty device, or a tap other than the three above;
- a code that is not a whole number, or that lies outside 0 to 127;
- a no-RF code of 0 (underflow), which leaves the offset unknown;
- a calibration code of 127 (overflow);
- calibration codes that do not rise from no RF through -20 dBm to -4 dBm;
- calibration codes whose rises the law cannot fit.

6.6 Example
-----------

The input below holds the tt codes of the acc bench of section 4.4, with the codes at -14 and
-24 dBm as measurements.

.. code-block:: text

    device,tap,cal_no_rf,cal_m20dbm,cal_m4dbm,code_a,code_b
    P1,lna_in,30,39,102,62,34

The tool writes the following.

.. code-block:: text

    device,tap,dbm_a,status_a,dbm_b,status_b
    P1,lna_in,-13.961,ok,-23.646,ok

7 Layout
========

The detector core ``rms_core`` is drawn with gdstk by ``layout/rms_core.py`` from its schematic.
The common-gate pair sits beside its two replicas, the tail and DC source arrays have their
replicas in the middle and a dummy at each end, the rectifier's mirrors are common-centroid with
dummies, and R_f's five segments have a dummy at each end. The logic is placed and routed by the
kit's OpenROAD flow, and its slack and violations are given in section 4.1. The converter, mux and
bias generator are not drawn yet, and the routed logic is not yet placed beside the core.

The checks of the drawn core in the run named in section 4 are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Item
     - Result
     - Source
   * - Cell size
     - 126.08 x 197.84 um
     - GDS of the run
   * - Area
     - 24,943 um2
     - sign-off report
   * - Magic DRC
     - 0 errors
     - sign-off report
   * - KLayout DRC
     - 0 errors
     - sign-off report
   * - netgen LVS
     - 93 devices and 6 ports match
     - sign-off report
   * - Extraction
     - C only, 1720 fF of wiring, no resistors
     - sign-off report
   * - Input capacitance of the extraction
     - 10.37 fF worst (ss_1v62_m20C)
     - sign-off report
   * - Planted layout fault (missing via1)
     - caught by LVS
     - sign-off report

The drawn core is shown below.

.. figure:: rms_core_layout.png
   :width: 50 %

   The drawn ``rms_core`` cell (``layout/rms_core.py``).
