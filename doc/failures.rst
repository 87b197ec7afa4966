=========================
argent-dq design failures
=========================

Each design failure met while building the slice is kept here with its cause,
its fix and the figure before and after. Figures name the run that made them.

1  Channel
==========

1.1  Ladder too slow for the lane
---------------------------------

Cause: every cell of the first ladder carried a full set of skin-effect and
dielectric branches, 3262 elements for the coupled channel and 1016 for each
strobe line, and a 40 ns transient of the channel alone took 106 s.

Fix: one skin branch a cell and one dielectric branch a node, taken in turn
along the line. The coupled channel now has 1443 elements and takes 16.3 s for
40 ns (scratch run of the channel alone, one ngspice thread).

1.2  Skin-effect fit rippled
----------------------------

Cause: corner frequencies fixed at one a decade gave a resistance ripple of up
to 10 %, a loss 0.17 dB low at 4 GHz and a pulse error of 4.25 %.

Fix: corner frequencies are placed by least squares with absolute error
weighting. The ripple is about 2 % and the pulse error 2.28 % (channel bench).

1.3  Incomplete coupling set
----------------------------

Cause: with no coupling between the two neighbours, ngspice warned of an
incomplete set of K couplings in every cell.

Fix: the second neighbour couples by the square of the adjacent coefficient,
in both inductance and capacitance.

1.4  Cells too long
-------------------

Cause: 8 ps cells alone gave a pulse error of 4.15 %.

Fix: 6 ps cells, which give 2.28 %.

2  Read back end
================

2.1  demux2 operating point failed when cold
--------------------------------------------

Cause: the clocked-inverter keepers of the first demux2 left NMOS stack nodes
between two devices that were both off, and the operating point went to NaN at
-40 °C at ss and ff, with gmin and source stepping failing.

Fix: each keeper is an inverter and a transmission gate. The operating point
converges at all five corners with no options (scratch decks of demux2).

2.2  Hold race on the even stream
---------------------------------

Cause: de switches after the same clk edge that moves clk2. The sampler's clock
to q was 30 ps against div2's 24 ps at ff_cold, and with two delay stages de
changed only 6.3 ps (tt) and 7.8 ps (ss_cold) after the capturing edge.

Fix: eight one-fin inverter stages on de. Hold is 34 ps at ff_cold and 49 ps at
tt, with no PRBS errors (scratch PRBS7 bench of two samplers, div2 and demux2).

3  Receiver comparator
======================

3.1  Loop gain spread over the corners
--------------------------------------

Cause: with the feedback pair cross-fed straight into load resistors to
ground, gm·RL ran from only 1.1 to 1.7 over the corners, so an Rx safe from
hysteresis at ff_cold left ss_hot with a gain of 0.8 to 1.5.

Fix: NMOS sinks take about half the input-pair current off the summation
nodes, so RL can be larger for the same output common mode. The gain at a
0.17 V input is 2.5 to 7.9 over the corners (scratch DC sweeps of rx_comp).

3.2  Too slow
-------------

Cause: positive feedback divides the gain-bandwidth product, and the first
sizing (a 256-fin feedback pair, Rx of 700 ohm) gave a 79 ps rise at tt.

Fix: a 48-fin feedback pair together with the current diversion of 3.1. The
rise is 22.8 ps at tt and at most 28.7 ps at any corner (scratch rise decks,
40 mVpp input with 30 ps edges).

3.3  Constant-gm bias spread the output common mode
---------------------------------------------------

Cause: short-channel effects in the mirrors of a constant-gm bias moved the
output common mode over 31 to 78 mV across the corners.

Fix: a diode-connected PMOS with a resistor to ground sets the tail. The output
common mode is 84 to 120 mV.

3.4  Output common mode fell with the input common mode
-------------------------------------------------------

Cause: the tail loses current as the input rises while the sinks stayed fixed,
which gave 63 mV of output common mode at ss_cold with a 0.22 V input.

Fix: a replica PMOS on the reference gate sits in the sink's reference branch,
so the sinks follow the tail. The output common mode stays within 80 to 121 mV
over all corners and inputs from 0.13 to 0.22 V.

3.5  Input pair in triode at a low input
----------------------------------------

Cause: the 96-fin input pair had about 0.06 V across it at a 0.13 V input, so
the tt fall took 60 ps and ff_cold turned bistable near 0.127 V.

Fix: a 64-fin pair with the replica of 3.4. The fall at a 0.13 V Vref is
41.5 ps at tt and the bistable onset at ff_cold is 0.110 V.

3.6  Wrong bulk net in vref_dac
-------------------------------

Cause: the PMOS bulks of the tap switches were tied to a vdd net that the cell
does not have, and xschem stopped with an error.

Fix: the bulks are tied to vddq, the cell's own supply.
