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
