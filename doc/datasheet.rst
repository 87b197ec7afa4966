===================
argent-dq datasheet
===================

1  Description
==============

argent-dq is one DQ slice of an LPDDR5-class controller PHY on ASAP7 LVT FinFETs.
It carries one single-ended, ground-terminated data bit at 8 Gb/s with a
differential strobe. One 0.7 V supply serves as VDD and VDDQ. A high level is a
current from VDDQ through an NMOS pull-up into 40 ohm to ground, so the pad swings
from 0 V to about VDDQ/2.

On a write, a 4:1 serialiser on four 2 GHz phases drives six 240 ohm segments. On
a read, the pull-down legs of the segments stay on as ODT, and the SEN comparator
compares the pad with Vref from a resistor DAC. The strobe passes through an
identical comparator, a CMOS buffer, a clock select, two matched 8-stage delay
lines and a clock driver sized for eight slices, and clocks a StrongARM sampler on
each edge. A 1:2 demultiplexer hands four bits at 2 GHz to the logic.

Every figure in this datasheet comes from transistor simulation of the schematic
netlists in ngspice, with junction areas from the fin count and an estimated
wire load of {cwire} on every local net. Nothing is drawn yet.

2  Operating conditions
=======================

The slice is judged at the five corners below. On-chip resistors and capacitors
are ideal elements scaled by rscale and cscale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - rscale, cscale
   * - tt
     - tt
     - 0.700
     - 25
     - 1.0
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.2
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.2
   * - ff_hot
     - ff
     - 0.735
     - 125
     - 0.8
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.8

3  Leaf cells
=============

Each leaf cell is one xschem schematic under cells/. The table gives the port
order of each subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 45 43

   * - Cell
     - Ports
     - Function
   * - ser4
     - d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
     - d0 to d3 are captured on ck90 and leave dout in the order d0, d1, d2, d3,
       d0 in the UI after ck0
   * - predrv
     - din oe odt pu[6:0] pd[5:0] pug[7:0] pdg[6:0] vdd vss
     - gates one segment's fingers; pug[0] and pdg[0] are the base fingers
   * - drv_leg
     - pug[7:0] pdg[6:0] pad vddq vss
     - one 240 ohm segment with NMOS pull-up and pull-down fingers and series
       resistors on the pad side
   * - pad_esd
     - pad vss
     - 200 fF pad and ESD
   * - rx_comp
     - inp inn vcal cal trim[5:0] outp outn vdd vss
     - SEN comparator; outp - outn is positive when inp is above inn
   * - sampler
     - inp inn clk q qb vdd vss
     - StrongARM with a PMOS input pair and an SR latch; evaluates on clk rising
   * - demux2
     - de do clk2 q[3:0] rclk vdd vss
     - q[0] is the earliest bit; q is read on the rising edge of rclk
   * - div2
     - clk rst clk2 vdd vss
     - divides the even sampler's clock by two; rst is asynchronous and active
       high
   * - dqs_buf
     - inp inn out outb vdd vss
     - comparator output to CMOS
   * - clk_sel
     - in inb ck_cal cal inv out outb vdd vss
     - passes the strobe, its inverse (inv high) or ck_cal (cal high)
   * - dly_stage
     - in code[4:0] out vdd vss
     - buffer with switched loads split between its inner node and its output
   * - clk_buf
     - in inb clk clkb vdd vss
     - drives the sampler and divider clocks of eight slices
   * - vref_dac
     - code[5:0] vref vcal vddq vss
     - 17 to 36 % of VDDQ in 64 steps; vcal is VDDQ/4
   * - zq_sense
     - zq zq_half ref_quarter vddq vss
     - halves the ZQ node and gives VDDQ/4

4  Codes
========

The codes below are set by the logic. The table gives the encoding of each one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Code
     - Encoding
   * - pu[6:0]
     - binary weight of the pull-up fingers beside the base finger; 0 is the base
       alone
   * - pd[5:0]
     - binary weight of the pull-down fingers beside the base finger; the same
       code sets the ODT
   * - trim[5:0]
     - two's complement, -32 to +31. A positive code raises the input threshold,
       so inp must rise further above inn before outp goes high
   * - vref code[5:0]
     - binary, code 0 is the lowest Vref
   * - dqs_rx code[10:0]
     - code[3:0] are the binary loads of the first delay stage and code[10:4] the
       thermometer of the upper three bits of the 7-bit delay code; a load is in
       while its line is low, so a 7-bit code c sets code[3:0] to the inverse of
       its four low bits and code[4 + k] low for every k below c / 16
   * - inv, cal
     - inv high selects the inverted strobe (1 UI later); cal high opens the
       comparator inputs, ties them to vcal and selects ck_cal

5  Results
==========

5.1  Lane
---------

The lane bench carries PRBS7 through the channel on transistors at each corner.
On a read, a 40 ohm DRAM driver with 40 ps edges and a 250 fF pad sends the bit and
an edge-aligned strobe. Two neighbouring bits carry PRBS7 from other start states
through the coupled channel. The pads carry pad_esd and six ODT legs, and the
strobe clocks the DQ slice's own samplers and divider together with the pin load
of seven more slices and their route. On a write, ser4 runs on four 2 GHz phases
through 100 ohm sources with 30 ps edges, and the DRAM pad is terminated in 40 ohm.
The lane prints the codes that it used.

The lane finds its own codes at each corner. The ZQ codes are the ones whose
replica segment lies nearest 240 ohm at the pad's VDDQ/2. A training read, with
the delay code stepping through nine values, gives the pad eye, whose middle
sets the Vref code, and the strobe delay against code, from which the code that
puts the clock at the centre of the comparator's eye is interpolated. The final
read then runs with those codes. A later landing takes the codes from the logic
running on the model.

The next table gives the codes of the clean-clone run of commit fce2b38.

.. list-table::
   :header-rows: 1

   * - Corner
     - pu code
     - pd code
     - Vref code (mV)
     - Delay code
   * - tt
     - 43
     - 22
     - 17 (154.9)
     - 7
   * - ss_hot
     - 59
     - 39
     - 16 (145.2)
     - 55
   * - ss_cold
     - 106
     - 31
     - 16 (145.2)
     - 102
   * - ff_hot
     - 18
     - 16
     - 17 (162.7)
     - 40
   * - ff_cold
     - 25
     - 11
     - 18 (164.9)
     - 70

That run swept seventeen delay codes for 8 UI each. The sweep was then changed
to nine codes held for 20 UI, as section 5.3 of the design failures describes,
and scratch lane runs with the change at ss_cold and ss_hot chose delay codes 33
and 119, with the other codes unchanged. The figures of the clean-clone run are
given in the README. The read eye at the comparator output and the write eye
at the DRAM pad of its tt corner are plotted in doc/plots/eyes_tt.png, made from
that run's waveforms by bench/eye_plot.py. Every row of the lane is met
at every corner: no read or write error, a read eye of at least 302 mV and
0.74 UI at the comparator output, a write eye of at least 179 mV and 0.90 UI at
the DRAM pad, and the sampling instant within 4.9 ps of the eye centre.

5.2  Driver segments
--------------------

The pull-up of a segment has a base of 72 fins and seven binary fingers of 4.5
fins a weight, and the pull-down a base of 24 fins and six binary fingers of one
fin a weight, each finger with its series resistor on the pad side. The DC
sweep recorded in runs/r6_pullup_span gives 204.8 ohm a segment at full code at
ss_cold (34.1 ohm for six) and 504.0 ohm for the base alone at ff_hot (84.0 ohm
for six), so the pull-up spans 8.9 times.

5.3  Channel
------------

The channel is the project's own model of a controller package, a 40 mm board
stripline and a DRAM package with a stub, as coupled RLGC ladders with skin and
dielectric loss. The channel bench gives 5.154 dB of loss at 4 GHz and a pulse
error of 2.28 % between the SPICE ladder and the FFT of its S21. Each neighbour
gives -30.8 dB of near-end and -35.8 dB of far-end crosstalk at 4 GHz. No
compliance with a standard is claimed.

5.4  Not yet measured
---------------------

The pad, comparator, offset and strobe benches, the model, the IBIS file, the
logic and its flow are not built yet. Their rows stand in signoff/pending.
