Voltage-to-time converter
=========================

krail_vtc turns VREF and VOUT into the edges PHI_REF and PHI_OUT once per
clock period. While CK is low, the mirror currents IM2 and IM3 charge the MIM
capacitors C1 and C2 from 0 V. Two NMOS-input comparators fire when the ramps
pass VREF and VOUT. While CK is high, NMOS switches hold both capacitors at VSS
and a NOR gate holds both outputs low. With C1 = C2 the balance point is
Eq. (1) of the paper, VOUT = VREF IM3/IM2.

The circuit is sized and netlisted. Its layout, the benches on the extracted
cell, the mismatch run and the noise analysis are not done yet, so the cell
stays on the pending list.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN, VSS
     - supply
     - 1.0 to 1.32 V and ground
   * - VREF, VOUT
     - input
     - the levels compared with the ramps
   * - IBIAS
     - input
     - 1 uA sunk into an NMOS diode
   * - CK
     - input
     - high resets the ramps and holds the outputs low
   * - SLEEP
     - input
     - high cuts the bias to 1/20 for the 500 kHz clock
   * - TRIM[4:0]
     - input
     - trim code, 16 gives IM3/IM2 = 1
   * - PHI_REF, PHI_OUT
     - output
     - rise when the ramp of C1 passes VREF and that of C2 passes VOUT

Circuit
-------

IBIAS is mirrored three times into a PMOS diode (PB), whose four units set
0.75 uA per unit. IM2 is 16 units (12 uA). IM3 is a base of 12 units and five
binary legs of 1/4 to 4 units, so one trim step is 1/64 of IM2 and the range
is 0.75 to 1.23 of IM2. The units are W = 2 um, L = 4 um, a size set by the
mismatch of the ratio and by the headroom at VIN = 1.0 V. The legs are
switched at their gates, between PB (on) and VIN (off), so no switch sits in
the path of the ramp current. A transmission gate carries PB to each leg,
because an NMOS pass gate alone, nearly off with PB above half of VIN, let the
reset edges pull the leg gates under PB and moved the balance point at
ff_cold in a probe of an earlier netlist. The legs that are off
at the mid code are copied, off, on the ramp of C1, so both ramps carry the
same drains. In sleep an NMOS switch opens the main reference leg and a
1/20 leg stays on.

The comparators are an NMOS pair of W = 4 um, L = 2 um with a tail of 4 uA and
a PMOS mirror load of W = 8 um, L = 2 um, followed by an inverter and the NOR
with CK. C1 and C2 are cap_cmim of 18 um by 18 um (0.49 pF).

Sizing
------

``krail size dldo`` writes the sizes into size.json and checks them on
simulated ramps of the schematic. At every signed-off corner it runs the VTC
with VOUT at VREF and the mid trim code, and at ss_hot (VIN = 1.0 V, the
slow MIM corner) it runs every trim code. The ramp must pass 0.9 V before CK
rises, the balance points must rise with the code and span 0.7 to 0.9 V, and
the 3 sigma output error that the kit's mismatch coefficients predict must
stay under 13 mV. size.json carries the slope, the crossing time, V_res and
V_tauD (Eq. (2)) of each corner, and the balance point of each trim code.

One run of ``krail size dldo`` gave these figures at the mid code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing of 0.8 V (ns)
     - Crossing of 0.9 V (ns)
     - Balance (mV)
     - V_res (mV)
   * - tt
     - 29.8
     - 33.6
     - 799.8
     - 7.2
   * - ss_cold
     - 39.7
     - 45.8
     - 799.2
     - 5.4
   * - ss_hot
     - 36.0
     - 43.2
     - 799.9
     - 5.9
   * - ff_cold
     - 24.6
     - 27.7
     - 799.9
     - 8.7

The slope is 20 to 32 mV/ns over the corners, against 24.5 mV/ns from IM2
over C1 alone. V_res in the table holds T_res at its nominal 267 ps, so it
spreads by the same amount. The loop study assumed a spread of plus or minus
20 %, so the skew cell must track C_C/I_C to hold V_res within 5 to 8 mV.

At ss_hot the trim spans 0.609 to 0.908 V and rises at every code. The top is
compressed from the 0.987 V of Eq. (1), because the legs lose headroom near
the top of the ramp at VIN = 1.0 V. The predicted 3 sigma output error is
8.7 mV from the comparators, 8.0 mV from the mirror ratio and 1.9 mV from the
capacitors, 11.9 mV in all, within the budget of 13 mV. The prediction uses
the kit's coefficients (A_VT of 2.2 mV um for the PMOS and 3.9 mV um for the
NMOS) and a g_m/I_D of 12 per volt for the mirror. It is not a Monte Carlo
run.
