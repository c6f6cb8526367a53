Timing cells of the controller
==============================

krail_tdc contains the parts of the controller whose timing is the
measurement: the phase and polarity detector (PPD), the cyclic TDC, the
boost detector and the delay that makes CK_ADD. It turns the edges PHI_REF
and PHI_OUT of the VTC into the levels and count pulses that the controller's
logic (the document "Controller logic") takes at the rising CK. It is a
structural netlist of sg13g2_stdcell and of the project's skew cell
krail_tdcskew, written by krail/cells/tdc.py from the counts of delay cells
that the sizing puts into size.json.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PHI_REF, PHI_OUT
     - input
     - the comparators' edges, high from the crossing until CK rises
   * - CK
     - input
     - 10 MHz clock; the cells are cleared while CK is high
   * - IBIAS
     - input
     - 1 uA sunk into the skew cell's NMOS diode
   * - PHI_CNT
     - output
     - one pulse for each turn of the ring that the error pulse survives
   * - UP
     - output
     - high when PHI_OUT came first
   * - SEEN_REF, SEEN_OUT
     - output
     - high once PHI_REF or PHI_OUT has come in this conversion
   * - BUSY
     - output
     - high while PHI_ERR is open or the ring holds high
   * - BOOST
     - output
     - high once PHI_ERR has outlasted tau_D
   * - CK_ADD
     - output
     - CK through a chain of delay gates
   * - PHI_ERR
     - output
     - the PPD's error pulse, for test
   * - VIN, VSS
     - supply
     - 1.0 to 1.32 V and ground

Operation
---------

The clear clrb is CK through a buffer and an inverter, so it falls a gate
after CK rises and the logic's registers take the levels first. While clrb is
low every flop of the cell is reset and the ring's entry gate holds the ring
empty.

The PPD is a three-state detector. Two flops are set by PHI_REF and PHI_OUT,
and both are reset as soon as both are set, so PHI_ERR, their OR, is high
for |dt| + tau, where tau is the reset loop (an AND, a NOR and the flops'
reset). A third flop takes PHI_OUT at the rising PHI_REF, which gives UP. Two
more flops record each edge as SEEN_REF and SEEN_OUT. An edge that never
comes leaves PHI_ERR open until the clear.

The ring has eight cells: an o21ai that takes the trimmed PHI_ERR, an
inverter, the skew cell, a delay gate, an inverter, a delay gate, an
inverter and a buffer. The pulse passes the two delay gates in opposite
senses, so their unequal rise and fall delays cancel, and the skew cell
delays the pulse's rising edge by T_res more than its falling edge, so the
pulse is T_res shorter on every turn. A buffer on the last node gives one
PHI_CNT pulse per turn. A pulse narrower than the ring's death width dies in
the skew cell. A pulse as long as the ring period meets its own tail and the
ring holds high until the clear.

PHI_ERR is the reset loop tau longer than the error, and the ring drops a
pulse narrower than its death width, so the ring's entry trims PHI_ERR by a
chain of buffers (an AND of PHI_ERR and its delayed copy). With the trim the
count is floor((|dt| + e) / T_res), where e, the entry error, is tau less the
offset of the ring and the trim. The sizing picks the trim that keeps e
nearest zero at every point.

A flop clocked by the last ring node takes the entry's level: when a turn
ends while the entry is still open, the ring holds high and the flop sets.
BUSY is that flop OR PHI_ERR. A conversion that has counted N_max turns and
still runs is taken as N_max counts, since the logic's turn counter holds
N_max flops.

The boost detector sets a flop when PHI_ERR is still high after a chain of
delay gates (tau_D), so BOOST is set by an error of about tau_D less tau.
CK_ADD is CK through a chain of delay gates.

The skew cell
-------------

krail_tdcskew holds an NMOS diode on IBIAS and a mirror of it. While IN is
low its ramp node x is held at VIN. When IN rises the mirror's sink units
discharge x, which carries a MIM capacitor, and a PMOS detector on x trips
once x has fallen a fixed gate drive below VIN, against one load unit of the
mirror. IN falling resets the detector's output at once and restores x. The
rising edge therefore takes C V / I of the ramp node and the falling edge a
few gate delays, so T_res follows the C/I of a mirrored IBIAS current into a
MIM capacitor, as the VTC's ramps do. When IN rises, x first shares its charge
with the sink's drain, by a fraction of VIN, so T_res falls as VIN rises as
the VTC's end-to-end time gain does. Two long inverters in the output delay
both edges alike and lengthen the ring.

The sizing fixes the detector, the MIM and the unit of the mirror, and picks
the number of sink units from turns of the closed ring at 24, 32 and 40
units at every point, so that V_res, T_res over the VTC's end-to-end time
gain, sits in the middle of its window on a log scale. The window is the
loop's V_res of 6.4 mV plus or minus 20 %, 5.12 to 7.68 mV. The sizing's
runs give every device the drain and source stripes of the drawn cell and
put the drawn cell's wiring capacitance on its nets, as the extraction of
the cell at 24 sink units gave it (30 fF on s, 1.25 fF per sink unit, and 6
to 32 fF on the others), because the charge that x shares with s when IN
rises sets much of the slow edge and the schematic alone leaves it out.

Characterisation
----------------

``krail size dldo`` runs the cells at transistor level, with the drawn
cell's diffusion and wiring, at every signed-off corner at its own VIN, and
the closed ring alone at VIN 1.0 and 1.32 V where the corner's own VIN is
not one of them. The loop study's corners outside sign-off (ff_hot, sf and
fs) are run the same way at their own VIN only, with the sink units and the
delay counts that the signed-off corners chose, into tdc.study_corners, and
their misses are listed with the others. The runs start from the operating
point, since the bias node carries the mirror's gates and settles over
microseconds from 1 uA.
The figures go into the tdc section of size.json, and size.md prints them
against their windows. T_res is the shrink of one turn of the closed ring,
and the ring period the time between two turns. The offset is the PHI_ERR
width that gives one turn, with the entry's trim, less T_res, found on a
train of pulses whose step is three eighths of T_res, so a PHI_ERR of
width W gives floor((W - offset) / T_res) turns. tau is PHI_ERR at dt = 0,
and the dead zone the least |dt| that gives one turn. V_tauD is the sizing's
estimate of the error at which BOOST sets, taken as the rise delay of the
boost delay gates less tau, over the time gain. The turns that fit are those
whose count pulse arrives before CK rises, less the logic's count window,
after the latest crossing of VREF in the VTC's schematic runs
(vtc.end_to_end). The drawn VTC crosses later (the document "Voltage-to-time
converter", section Sign-off on the extracted cells). No run of the project
measures where BOOST sets or the turns after the drawn VTC's crossing. A
review's run of krail_tdc on the extracted skew cell, not repeated by the
project, gives two results at ss_cold and ss_hot with VIN 1.0 V. BOOST stays
low for an error of 1.25 times V_tauD, and after the drawn VTC's crossing
the N_max-th count can arrive inside the turn counter's window. The time
gain and the crossing at VIN 1.2 V are interpolated between the VTC's
schematic runs at 1.0 and 1.32 V.

.. list-table:: The timing cells at the signed-off corners (krail size dldo on the tree that landed the timing cells: 32 sink units, no entry trim, tau_D of 4 delay gates, CK_ADD of 19 delay gates)
   :header-rows: 1

   * - Corner
     - VIN (V)
     - T_res (ps)
     - V_res (mV)
     - Ring period (ns)
     - tau (ps)
     - Entry error (turns)
     - V_tauD, estimated (mV)
     - CK_ADD rise (ns)
     - Turns that fit after the schematic's crossing
   * - tt
     - 1.2
     - 189
     - 6.61
     - 2.14
     - 426
     - -0.41
     - 33.8
     - 6.61
     - 12
   * - ss_cold
     - 1.0
     - 242
     - 6.25
     - 3.48
     - 890
     - +0.57
     - 29.6
     - 9.67
     - 5
   * - ss_hot
     - 1.0
     - 302
     - 7.52
     - 3.88
     - 811
     - -0.30
     - 41.0
     - 11.68
     - 5
   * - ff_cold
     - 1.32
     - 108
     - 4.72 (outside)
     - 1.43
     - 331
     - -0.14
     - 28.0
     - 4.63
     - 21

.. list-table:: The closed ring at the other ends of the VIN range (the same run)
   :header-rows: 1

   * - Corner
     - VIN (V)
     - T_res (ps)
     - V_res (mV)
     - Ring period (ns)
   * - tt
     - 1.0
     - 222
     - 6.45
     - 2.99
   * - tt
     - 1.32
     - 151
     - 6.00
     - 1.84
   * - ss_cold
     - 1.32
     - 148
     - 5.01 (outside)
     - 1.90
   * - ss_hot
     - 1.32
     - 214
     - 7.95 (outside)
     - 2.39
   * - ff_cold
     - 1.0
     - 160
     - 5.28
     - 2.30

At the loop study's corners outside sign-off the same cells give T_res of
137, 181 and 193 ps and V_res of 6.14, 6.69 and 7.41 mV at ff_hot (VIN
1.32 V), sf and fs (VIN 1.2 V), inside the window, with an entry error of
-0.94, -0.35 and -0.07 turns (the sizing of the tree that landed the
measured loop section). ff_hot's entry error lies close to its limit of one
turn.

V_res spreads 1.68 times over the nine points, against the 1.5 times of its
window, and falls outside it at ff_cold (1.32 V), ss_cold at 1.32 V and
ss_hot at 1.32 V. Without the drawn cell's diffusion and wiring the same
detector spread 1.33 times and met the window at every point, which is how
it was chosen; the charge that x shares with s grows with VIN and with the
parasitic capacitance of s, and it dominates once that is counted. The
logic needs CK_ADD 8.22 ns after CK at ss_cold and 7.51 ns at ss_hot, and
the chain gives 9.67 and 11.68 ns. N_max is the loop's 4, and 5 turns fit at
the slow corners after the schematic's crossing. That sizing did not yet run
the sf and fs corners or ff at 125 C.

The tdcrange bench
------------------

benches/tdcrange.sp runs krail_tdc, with the extracted skew cell and the
extracted standard cells that sign-off supplies, over one period per case:
an error of 0.3 ns with PHI_REF first, errors of 0.5 and 1 ns with PHI_OUT
first, errors of 35 ns in both senses, a missing PHI_REF, a missing
PHI_OUT, and a late case whose edges come 3 ns before CK rises, so that its
second count lands about when CK rises. CK is high for 15 ns of its 65 ns period in the bench, which
still covers CK_ADD, to keep the run short. A thermometer of N_max flops at
transistor level, cleared while CK_ADD is high and taken at the rising CK,
counts PHI_CNT as the logic does, and an XSPICE thermometer without delay
counts it as the d_cosim model does. benches/tdcrange_post.py compares the
counts with floor(|dt| / T_res) from the characterised T_res of the run's
corner and prints the rows' figures.

The rows saturated and v_res are stretch rows until they are met, and they
stand on the pending list with their figures.

.. list-table:: Rows of the tdcrange bench (tt, ss_cold and ff_cold)
   :header-rows: 1

   * - Figure
     - Holds
   * - count_error
     - at most 1: the largest difference from floor(|dt| / T_res) where that
       is below N_max
   * - saturated
     - 1: every error of N_max counts or more gives N_max or BUSY
   * - v_res
     - 5.12 to 7.68 mV: the shrink of the first turn of the 1 ns error,
       measured after the extracted skew cell, over the characterised time
       gain
   * - direction
     - 1: UP follows the sense of every counted error, and SEEN_REF and
       SEEN_OUT name the edge that came
   * - late_agree
     - 1: the late cases are counted alike by the thermometer at transistor
       level and by the one without delay
   * - boost_agree
     - 1: for the bench's errors (0.3, 0.5, 1 and 35 ns), BOOST is set
       exactly for those beyond the estimated threshold (the boost gates'
       rise delay less tau, V_tauD in time). An error within 20 % of the
       threshold is not judged.

.. list-table:: The tdcrange bench on the extracted skew cell (signoff run signoff/dldo.toml on the tree that landed the timing cells)
   :header-rows: 1

   * - Corner
     - count_error
     - saturated
     - direction
     - late_agree
     - boost_agree
     - v_res (mV)
   * - tt
     - 0
     - 1
     - 1
     - 1
     - 1
     - 4.26
   * - ss_cold
     - 0
     - 1
     - 1
     - 1
     - 1
     - 4.27
   * - ff_cold
     - 1
     - 0
     - 1
     - 1
     - 1
     - not read

The extracted ring shrinks a pulse by 122 ps a turn at tt and 165 ps at
ss_cold, about two thirds of what the sizing's runs with the drawn cell's
estimated parasitics give, so V_res lies below its window and at ff_cold the
errors of 0.5 and 1 ns give fewer than N_max turns. The counts follow
floor(|dt| / T_res) with the extracted T_res at every corner.
