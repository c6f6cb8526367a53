Voltage-to-time converter
=========================

krail_vtc turns VREF and VOUT into the edges PHI_REF and PHI_OUT once per
clock period. While CK is low, the mirror currents IM2 and IM3 charge the MIM
capacitors C1 and C2 from 0 V. Two comparators fire when the ramps pass VREF
and VOUT. While CK is high, NMOS switches hold both capacitors at VSS and a
NOR gate in each comparator holds its output low. With C1 = C2 the balance
point is Eq. (1) of the paper, VOUT = VREF IM3/IM2. The loop sees the cell end
to end, from VOUT - VREF to the time from PHI_REF to PHI_OUT, so the cell is
sized and signed off on that time and not on the ramps alone.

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
   * - VREF
     - input
     - the level compared with the ramp of C1. VREF must be driven from a
       low-impedance source, such as a buffer; the benches use an ideal
       source. The comparator's input kicks VREF while the ramp rises, so a
       resistive source raises the balance point.
   * - VOUT
     - input
     - the level compared with the ramp of C2
   * - IBIAS
     - input
     - 1 uA sunk into an NMOS diode
   * - CK
     - input
     - high resets the ramps and holds the outputs low
   * - SLEEP
     - input
     - high cuts the mirror reference to the sleep leg
   * - TRIM[4:0]
     - input
     - trim code, 16 gives IM3/IM2 = 1
   * - PHI_REF, PHI_OUT
     - output
     - rise when the ramp of C1 passes VREF and that of C2 passes VOUT

Circuit
-------

IBIAS is mirrored three times into a PMOS diode (PB) of five units. The unit
is W = 6 um, L = 3 um, wide enough to stay near saturation with 0.1 V across
it at VIN = 1.0 V and large enough for the ratio of the two ramps to match.
IM2 is 16 units. IM3 is a base of 12 units and five binary legs of 1/4 to 4
units, so one trim step is 1/64 of IM2 and the nominal ratio runs from 0.75
to 1.23. The legs are switched at their gates, between PB (on) and VIN (off),
through a transmission gate, so no switch sits in the path of the ramp
current. At ss_cold and VIN = 1.0 V PB sits near the threshold of both
devices of the transmission gate; with a 4 um NMOS the gate of the four-unit
leg floated and the ramp lifted it through the leg's gate-drain capacitance,
which put the balance point at the mid code 10 mV high. The NMOS of the gate
is therefore 16 um wide. The legs that are off at the mid code are copied,
off, on the ramp of C1, so both ramps carry the same drains. C1 and C2 are
cap_cmim of 10 um by 10 um (0.15 pF); the mirror drains, the comparator inputs
and the wiring add about as much again.

Each comparator is a folded cascode. The NMOS pair (W = 12 um, L = 1 um) works
into PMOS sources whose drains the cascodes hold about 0.15 V under VIN, so
the pair stays saturated with its gates at 0.9 V and VIN at 1.0 V. A
diode-loaded pair, as in the first netlist, has its drains one PMOS gate
voltage under VIN; there it fell into triode at the top of the level range,
its delay moved by several nanoseconds and the end-to-end time gain spread
from 17 to 86 ps/mV. The fold sources carry 1.2 times the tail current, so
the cascodes never turn off. An NMOS mirror turns the two branches into one
output, and a second stage built from the same NMOS units trips near the
mirror's own balance, so its threshold follows the corner. The NOR with CK
follows.

The comparator bias comes from one PB unit (NB, the NMOS tail bias), so that
the comparators scale with PB in sleep. PF, the gate of the fold sources, is a
PMOS diode fed by two NB units. PC, the cascode gate, is a small PMOS diode fed
by one NB unit, which puts it one large gate voltage under VIN at every
corner.

The supply current of the cell with IBIAS is part of the gain bench and has a
row of its own (vtc_supply, 56 uA at most, the plan's allocation for the
ramps and comparators).

Sizing
------

``krail size dldo`` runs two kinds of simulation of the schematic. The ramp
decks run the ramps alone at every signed-off corner and every trim code at
ss_hot, as before, and are kept for comparison. The end-to-end decks are the
sign-off benches themselves, made runnable on the schematic by putting the
models, the temperature and the netlist in front of them:

- ``benches/vtc_gain.sp`` steps VOUT from 0.7 to 0.9 V in 25 mV steps at the
  mid code, one step a clock period after three periods that settle the bias,
  and then holds VOUT at 0 to 0.5 V. It prints the end-to-end time gain (the
  least-squares slope of the lag of PHI_OUT behind PHI_REF), the ramp's own
  C/I at VREF (from the crossings of C1's ramp 25 mV either side of VREF), the
  lowest and highest gain of the eight steps against that C/I, the time of
  PHI_REF after release, the balance point and its distance from Eq. (1), and
  whether PHI_OUT leads PHI_REF at every collapsed level. The time of an edge
  is read from the high time of PHI up to the rising CK, so a missing edge
  reads as the whole window and no measurement can fail.
- ``benches/vtc_trim.sp`` runs every trim code in Gray order, so that one leg
  switches at a time. Each code settles for one period and is then measured
  with VOUT 60 and 20 mV below and 20 mV above Eq. (1). The balance point is
  the zero of the lag between the two points around it. The deck is written by
  ``krail.cells.vtc.trim_deck`` from the sizes, and a test holds the committed deck
  equal to it.

The gain deck runs at every signed-off corner at VIN 1.0 and 1.32 V, and the
trim deck at every signed-off corner at VIN 1.0 V. The gain deck also runs at
the loop study's corners outside sign-off (ff_hot, sf and fs) at their own VIN
only, into ``vtc.study_end_to_end``, judged against the same limits. size.json
carries the figures of each run under ``vtc.end_to_end`` and
``vtc.trim_end_to_end``, with
V_res and V_tauD from the end-to-end gain, beside the ramp-only figures, and
size.md prints them. A time gain outside 20 % of the ramp's C/I, a balance
point more than 10 mV from Eq. (1) and a trim range that falls or misses 0.7
or 0.9 V are printed as misses.

One cold run of ``krail size dldo`` gave these figures of the schematic. The
step ratio is the lowest and highest gain of the eight steps against the
ramp's C/I, and the supply includes IBIAS.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Time gain (ps/mV)
     - Ramp C/I (ps/mV)
     - Step ratio
     - PHI_REF (ns)
     - Balance (mV)
     - Supply (uA)
   * - tt
     - 1.0
     - 34.4
     - 30.3
     - 0.93 to 1.84
     - 24.9
     - 799.9
     - 44.4
   * - tt
     - 1.32
     - 25.1
     - 25.8
     - 0.93 to 1.03
     - 22.1
     - 800.0
     - 52.5
   * - ss_cold
     - 1.0
     - 38.7
     - 36.2
     - 0.94 to 1.56
     - 29.2
     - 799.5
     - 40.4
   * - ss_cold
     - 1.32
     - 29.6
     - 30.2
     - 0.93 to 1.02
     - 25.1
     - 799.8
     - 49.1
   * - ss_hot
     - 1.0
     - 40.2
     - 32.4
     - 0.94 to 2.11
     - 27.3
     - 799.9
     - 44.4
   * - ss_hot
     - 1.32
     - 27.0
     - 27.7
     - 0.95 to 1.01
     - 24.6
     - 800.0
     - 51.7
   * - ff_cold
     - 1.0
     - 30.2
     - 28.2
     - 0.91 to 1.62
     - 22.4
     - 799.9
     - 45.8
   * - ff_cold
     - 1.32
     - 22.9
     - 23.6
     - 0.92 to 1.02
     - 19.5
     - 800.0
     - 54.9

At VIN = 1.32 V the comparators follow the ramp: every step lies within 9 %
of the ramp's C/I at every corner. At VIN = 1.0 V the steps hold up to a level
of about 0.85 V (0.825 V at ss_hot) and then rise, to 1.56 to 2.11 times the
C/I in the last step from 0.875 to 0.9 V. The comparators are not the cause:
their delay, run alone with an ideal ramp, moves by less than 0.1 ns from 0.7
to 0.9 V at these corners. The ramp of C2 itself slows there, because the
mirror units have only 0.1 V across them, their current falls and their
channel charge moves onto the ramp node as they leave saturation. The
end-to-end gain at VIN = 1.0 V is therefore within 20 % of C/I only up to
about 0.85 V, and the row on the highest step stays on the pending list.
Three designs were run against this step: the first netlist's units
(W = 2 um, L = 4 um), the present units (W = 6 um, L = 3 um), and the present
units with 1.6 pF of gate capacitance on PB to hold it against the ramps'
coupling, which changed the slope near 0.9 V by under 1 %.

The ramp's C/I moves with VIN by about 15 % (30.3 against 25.8 ps/mV at tt),
because the mirror units' current and their drain capacitance depend on the
voltage across them. V_res at the loop's T_res of 267 ps therefore spreads
from 6.6 to 11.6 mV over the corners and both VIN values, and the skew cell
must track the ramp at both ends of VIN.

The trim bench at VIN = 1.0 V gave a balance point rising at every code at
every signed-off corner, from 0.600 to 0.918 V at tt, 0.599 to 0.925 V at
ss_cold, 0.604 to 0.913 V at ss_hot and 0.601 to 0.923 V at ff_cold, with a
smallest step of 3.2 to 4.6 mV. The top is compressed from the 0.987 V of
Eq. (1) for the same reason as the gain. At up to three codes near the top the
balance lay outside the three measured points and was extrapolated from the
nearest two.

Sign-off on the extracted cells
-------------------------------

signoff/dldo.toml runs the same decks on the extracted krail_vtc: vtc_gain at
every signed-off corner at VIN 1.0 and 1.32 V (rows vtc_gain_low,
vtc_gain_high, vtc_eq1, vtc_collapse and vtc_supply), vtc_trim at every
signed-off corner at VIN 1.0 V (rows vtc_trim_monotonic, vtc_trim_low and
vtc_trim_high) and vtc_mc over 40 mismatch samples at tt (row vtc_mismatch).
vtc_gain_high, vtc_trim_monotonic and vtc_mismatch are not met yet; they are
stretch rows until they are, and the pending list gives their figures. The
sign-off run of the final layout, under ``taskset -c 0,1``, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Time gain (ps/mV)
     - Ramp C/I (ps/mV)
     - Step ratio
     - PHI_REF (ns)
     - Balance less VREF (mV)
     - Supply (uA)
   * - tt
     - 1.0
     - 39.1
     - 34.1
     - 0.94 to 1.87
     - 30.0
     - 3.1
     - 45.6
   * - tt
     - 1.32
     - 28.7
     - 29.7
     - 0.94 to 1.01
     - 26.9
     - 2.9
     - 53.9
   * - ss_cold
     - 1.0
     - 42.7
     - 40.1
     - 0.93 to 1.58
     - 34.8
     - 5.6
     - 41.5
   * - ss_cold
     - 1.32
     - 32.9
     - 34.2
     - 0.93 to 1.01
     - 30.2
     - 2.8
     - 50.5
   * - ss_hot
     - 1.0
     - 46.1
     - 36.5
     - 0.95 to 2.16
     - 32.9
     - 3.1
     - 45.7
   * - ss_hot
     - 1.32
     - 30.9
     - 31.8
     - 0.95 to 1.01
     - 29.8
     - 3.1
     - 53.3
   * - ff_cold
     - 1.0
     - 33.9
     - 31.8
     - 0.92 to 1.62
     - 27.0
     - 3.0
     - 46.8
   * - ff_cold
     - 1.32
     - 26.1
     - 27.2
     - 0.93 to 1.01
     - 23.8
     - 2.8
     - 56.0

The wiring adds about 15 % to the ramps' C/I. The balance point lies 2.8 to
5.6 mV above VREF, within the 10 mV of vtc_eq1, and the supply stays at or
under 56 uA (55.96 uA at ff_cold, VIN 1.32 V, which has no margin left).
PHI_OUT leads at every collapsed level at every corner.

The trim bench spans 0.615 to 0.917 V at tt, 0.613 to 0.926 V at ss_cold,
0.618 to 0.912 V at ss_hot and 0.615 to 0.922 V at ff_cold. As in the
schematic run, the balance points of the top codes lie outside the deck's
three levels, so the top of each span is extrapolated and the row
vtc_trim_high stands on the pending list although signoff prints it as met.
The balance point rises at every code except at ss_cold, where it falls
3.2 mV from code 15 to 16 and jumps 26 mV from code 7 to 8. There PB lies
near the threshold of both devices of the transmission gate that connects a
leg's gate to it, and the wiring of the leg gates couples to the ramp, so
the legs of two and four units do not hold their gates. The schematic rises
at every code at every corner. A gate switch that does not pass PB at low
VIN (steering each leg's drain instead) is the candidate fix; it is not
built.

The 40 mismatch samples of vtc_mc gave balance points from 787.9 to
822.1 mV, a mean of 803.8 mV and 3 sigma of 22 mV, against 13 mV about 0.8 V.
The row vtc_mismatch is not met. The comparator noise row comparator_noise
gave 0.15 mV at tt, 0.11 mV at ss_cold, 0.20 mV at ss_hot and 0.12 mV at
ff_cold on the extracted comparator.

Crossings
---------

``krail study vtc`` runs the gain and trim decks once at the crossings that
the specification's ranges allow and that sign-off does not run, on the
extracted netlist of sign-off. It is not part of CI. One run on the netlist of
the final layout gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VIN (V)
     - Time gain (ps/mV)
     - Step ratio
     - PHI_REF (ns)
     - Balance less VREF (mV)
     - PHI_OUT first
     - Trim (V)
     - Smallest step (mV)
   * - ff, 125 C
     - 1.0
     - 39.4
     - 0.95 to 2.19
     - 27.2
     - 2.7
     - yes
     - 0.621 to 0.910
     - 4.2
   * - ss, -40 C
     - 1.32
     - 32.9
     - 0.93 to 1.01
     - 30.2
     - 2.8
     - yes
     - 0.608 to 0.981
     - 7.6
   * - sf, 27 C
     - 1.0
     - 39.9
     - 0.93 to 1.88
     - 30.7
     - 3.0
     - yes
     - 0.614 to 0.917
     - 4.7
   * - fs, 27 C
     - 1.0
     - 38.4
     - 0.93 to 1.86
     - 29.5
     - 3.1
     - yes
     - 0.615 to 0.917
     - 5.0

The crossings behave as the signed-off corners: the trim rises at every code,
Eq. (1) holds within 3.1 mV, and the last step at VIN 1.0 V misses as at the
signed-off corners.

Collapsed output
----------------

With VOUT held at 0, 0.1, 0.2, 0.3, 0.4 and 0.5 V, PHI_OUT led PHI_REF at
every signed-off corner at both VIN values. The folded comparator still fires
with its inputs at 0.2 V; at 0 and 0.1 V the ramp is above VOUT from release,
and PHI_OUT rises at once. A collapsed output therefore counts up without
help, and no low detector is built. The row vtc_collapse holds this on the
extracted cell.

Mismatch
--------

The 3 sigma output error that the kit's mismatch coefficients predict is
11.2 mV from the comparators, 7.5 mV from the mirror ratio and 3.4 mV from the
capacitors, 13.9 mV in all, against the 13 mV of the output budget. The
prediction refers the fold sources and the NMOS mirror to the pair by their
currents and g_m/I_D. Monte Carlo runs of the two comparators alone at tt
(24 samples, exploration runs of the schematic) put the NMOS mirror first
(13 mV at 3 sigma), then the pair (7 mV) and the fold sources (6 mV). A
longer mirror cut its share but made the comparator slower and moved its
delay with the level at the hot corners, so it was not taken. The sign-off row
vtc_mismatch runs the balance point at the mid code over 40 mismatch samples
of the extracted cell.

Noise
-----

``benches/vtc_noise.sp`` runs a .noise analysis of the extracted
krail_vtc_comparator at its trip point, biased by the same devices as in
krail_vtc, and refers the noise at the second stage to RAMP. The row
comparator_noise holds the rms of the difference of the two comparators'
inputs, the value that the long benches inject once per clock period, under
1 mV, the figure that the loop study assumed. On the schematic it was 0.16 mV
at tt, 0.11 mV at ss_cold, 0.22 mV at ss_hot and 0.12 mV at ff_cold, over
1 kHz to 10 GHz, with a bandwidth of 2.6 to 3.7 MHz. A hand calculation from
the shot noise of the weak-inversion pair, fold sources and mirror agrees with
the noise floor within 2 %, and a trrandom transient agrees with the .noise
transfer (tests/test_vtc_noise.py). The .noise figure holds the input still
against the comparator's bandwidth. The ramp passes the comparator's linear
range in well under a nanosecond, so the noise that matters in operation may
be wider in band than this analysis, and it has not been simulated.

trnoise does not repeat under signoff's fixed seed, and trrandom does; the
README gives the source that the long benches use.

Layout
------

``krail tile vtc`` draws krail_vtc and krail_vtc_comparator from the kit's
PCells through klayout.db, one cell per file, with a LEF abstract each. The
rows are taken from the device lists of the netlister, so a change of counts
needs no change of the tiler, and a device that no row places is an error.
The PMOS units of PB, IM2, IM3, the trim legs, the copied legs and the NB
feed are interleaved about one centre in six rows of eight with dummies at
the row ends. C1 and C2 are mirror images over the array on one shared VSS
bottom plate. The two ramp nodes are routed as a mirrored pair of equal
length with their reset devices side by side, and no other track runs within
2 um of a ramp track; VSS shields beside them were tried and dropped, because
they added about 80 fF to each ramp and PHI_REF then came only at the rising
CK at ss_cold. The wiring of RA and RB differs by 0.4 fF. The comparator is
drawn once, as its own signed-off cell, and placed twice; its pair sits
between dummies, and its mirror and fold sources are interleaved. krail_vtc
is 57.86 um by 146.04 um (8450 um2) and the comparator 21.92 um by 35.74 um
(783 um2). The cell is well over the plan's allocation of 3000 um2 for the
VTC: the mirror units that the headroom at VIN = 1.0 V and the ratio's
matching ask for take 2.3 times the gate area of the first netlist, the ramp
nodes keep clear space around them, and the wide pass devices of the trim
widen the bias rows. The macro's row of 30000 um2 is the binding one.
