Controller logic
================

krail_ctrl_logic is the state logic of the controller. It takes the result of
each conversion from the PPD, the ring and the boost detector, integrates it
in a ten-bit up/down counter and drives the pass array's code with a
proportional term and the dither bit. Its source is rtl/krail_ctrl_logic.v,
written once and used three times: Yosys maps it to sg13g2_stdcell for the
layout, Verilator builds it into the d_cosim model of the mixed circuit, and
Icarus Verilog runs it against vector files written from the loop model's
conversion rules. The PPD, the ring, the boost detector and the delay cell of
CK_ADD are timing circuits and lie outside this module.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CK
     - input
     - 10 MHz clock. The ramps run while CK is low, and the conversion is
       taken at the rising CK.
   * - CK_ADD
     - input
     - CK delayed by a delay cell (about 10 ns). The counter and the code are
       loaded on its rising edge, and the turn counter is cleared while it is
       high.
   * - PHI_CNT
     - input
     - one pulse for each turn of the ring that the error pulse survives
   * - UP
     - input
     - from the PPD, high when PHI_OUT came first (VOUT below VREF)
   * - SEEN_REF, SEEN_OUT
     - input
     - from the PPD, high once PHI_REF or PHI_OUT has come in this conversion
   * - BUSY
     - input
     - from the ring, high while a count can still come (the conversion is
       still running, or an edge is missing)
   * - BOOST
     - input
     - from the boost detector, high when PHI_ERR outlasted tau_D
   * - BOOST_EN
     - input
     - enables boost
   * - RSTN
     - input
     - asynchronous reset, active low, to code 0
   * - OVR_EN, OVR_CODE[8:0]
     - input
     - while OVR_EN is high, every rising CK_ADD loads OVR_CODE into the
       counter and the code and clears the hold-off
   * - SLEEP
     - input
     - takes the main array off (D and D_DITHER low); the counter goes on
   * - D[8:0]
     - output
     - the array's binary code
   * - D_DITHER
     - output
     - the dither unit, the counter's fractional bit while CK is high
   * - CODE[8:0]
     - output
     - the code register, also in sleep, for test and the agree bench

Operation
---------

A period starts when CK falls and the ramps are released. The crossing of
VREF sets SEEN_REF and the crossing of VOUT sets SEEN_OUT, the error pulse
PHI_ERR runs between the two, and the ring sends one PHI_CNT pulse for every
turn that the pulse survives. PHI_CNT shifts a one into the turn counter,
a thermometer of N_max flip-flops, which saturates at N_max by its length.
A count pulse that arrives as CK rises changes a single bit of the
thermometer, so it is taken whole or not at all.

At the rising CK the taken registers hold the turn counter and the PPD's
levels. The conversion is then decided by the rules below, and a
combinational sum forms the new counter and the new code. At the rising
CK_ADD the counter and the code register load that sum together, so no
register takes a counter in mid-carry, and the turn counter is cleared while
CK_ADD stays high, which ends before the earliest crossing of the next
period.

.. list-table:: What one conversion does
   :header-rows: 1

   * - Conversion at the rising CK
     - Count
     - Counter step (half LSBs)
     - Proportional term (LSBs)
   * - both edges, finished
     - turns survived, at most N_max
     - count, times 4 in boost, up if UP
     - count, up if UP
   * - both edges, still running (BUSY)
     - N_max
     - 2 N_max, times 4 in boost, up if UP
     - N_max, up if UP
   * - PHI_OUT without PHI_REF
     - N_max
     - 2 N_max up, times 4 in boost
     - N_max up
   * - PHI_REF without PHI_OUT
     - N_max
     - 2 N_max down, times 4 in boost
     - N_max down
   * - neither edge
     - 0
     - 0
     - 0

A conversion is big when BOOST was taken high or it is an overrange. Boost
multiplies the step of a big conversion by K_bst = 4 while BOOST_EN is high
and the hold-off is clear. The hold-off is set when two consecutive big
conversions have opposite signs, and it is cleared once two consecutive
conversions have not been big. A period with neither edge leaves the sign
and size of the last conversion as they were. The counter saturates at 0 and
1023 and never wraps. The code is the counter's nine upper bits plus the
proportional term, saturated at 0 and 511, and it holds for one period. The
dither unit carries the counter's lowest bit while CK is high.

No low detector is built. A collapsed output fires PHI_OUT first at every
signed-off corner (the VTC's row vtc_collapse), so a missing PHI_OUT always
means an output above the ramp's reach and counts down.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Reset
     - Contents
   * - turns
     - N_max
     - PHI_CNT, cleared while CK_ADD is high
     - RSTN
     - thermometer count of the running conversion
   * - taken_turns, taken_up, taken_ref, taken_out, taken_busy, taken_boost
     - N_max + 5
     - rising CK
     - RSTN
     - the conversion as it stood at the rising CK
   * - acc
     - 10
     - rising CK_ADD
     - RSTN, to 0
     - the counter, nine array bits above a fractional bit
   * - code
     - 9
     - rising CK_ADD
     - RSTN, to 0
     - the array code with the proportional term
   * - last_valid, last_up, last_big
     - 3
     - rising CK_ADD
     - RSTN, to 0
     - sign and size of the last conversion
   * - held, quiet
     - 3
     - rising CK_ADD
     - RSTN, to 0 and 2
     - the hold-off and the conversions since the last big one

Every register that holds state across periods is reset by RSTN alone. The
turn counter, which holds only the running conversion, is also cleared by
CK_ADD.

Timing
------

TIMING

Requirements on the timing cells
--------------------------------

The logic fixes what the PPD, the ring and the boost detector must give it.

- SEEN_REF, SEEN_OUT, UP, BUSY and BOOST must hold their values for the hold
  time of the taken registers after CK rises. They are cleared at the rising
  CK, so their clear must come from a delayed edge.
- BUSY must be low at the rising CK when the last count of a finished
  conversion has been sent, and high when a further count could still come.
  The loop model counts a pulse that survives exactly the turns that fit
  as finished.
- No PHI_CNT pulse may come while CK_ADD is high.

Verification
------------

VERIFICATION
