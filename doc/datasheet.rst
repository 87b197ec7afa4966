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
wire load of {cwire} on every local net, except where a figure is marked as the
model's. Nothing is drawn yet.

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
     - in inb ck_cal cal inv gate out outb vdd vss
     - passes the strobe, its inverse (inv high) or ck_cal (cal high); with gate
       low and cal low it holds out and outb at the levels of a strobe resting in
       its preamble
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

Every code below is set by the logic. The table gives the encoding of each one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Code
     - Encoding
   * - pu[6:0]
     - binary weight of the pull-up fingers beside the base finger; 0 is the base
       alone, and a higher code is always stronger
   * - pd[5:0]
     - binary weight of the pull-down fingers beside the base finger; the same
       code sets the ODT, and a higher code is always stronger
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
   * - gate
     - high passes the strobe; low holds clk low and clkb high (inv low), or the
       reverse (inv high), and is ignored in cal

5  Calibration and training
===========================

The logic (logic/rtl, top argent_dq_logic) serves eight DQ bits and one strobe.
Core words of 16 bits at 500 MHz pass a 16:8 stage at 1 GHz and an 8:4 stage at
2 GHz, on clocks of fixed phase from one source. Read data arrive as four bits
per DQ bit on rclk and cross to the core clock through a four-entry FIFO with
Gray pointers. Each bit has a PRBS7 and a PRBS31 generator and checker.

A training run takes the steps below in order. Every search checks both end
codes first and bisects only when they give opposite results, so an open or
shorted RZQ or an offset beyond the trim range ends with an error flag and no
code is reported as found.

1. The ZQ comparator is trimmed with both inputs at VDDQ/4.
2. One replica pull-up segment is calibrated against RZQ (240 ohm to ground)
   until zq_half crosses ref_quarter.
3. One replica pull-down segment is calibrated against a second pull-up replica
   at that code.
4. The nine receiver comparators are trimmed in cal, read through their
   samplers on ck_cal. The strobe comparator is read through dqs_buf's static
   output and a synchroniser.
5. Read training sends PRBS31 from the DRAM and searches Vref, the strobe
   inversion and the 7-bit delay together. A passing window counts only when
   both its edges lie inside one polarity's scan. The Vref and delay at the
   centre of the widest window common to the eight bits are kept.
6. A marker word (0xB5C3) sets each bit's word boundary.

The strobe gate opens only during the static part of a driven read preamble,
and div_rst holds div2 and the FIFO while it is shut, so an undriven strobe
makes no clock edge past the gate.

The register block sits on a synchronous bus with a 5-bit address. The table
lists its registers.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Address
     - Name
     - Contents
   * - 0
     - control
     - start [0], steps [4:1], polarity [6:5], read pattern [8:7], checker
       PRBS31 [9], write select [11:10], clear counts [12]
   * - 1
     - status
     - busy [0], done [1], pass [2], state [7:4]
   * - 2
     - error
     - ZQ trim end [0], pull-up ends [1], pull-down ends [2], receiver trim end
       [3], read time-out [4], no eye [5], no marker [6]; write 1 to clear
   * - 3
     - trim error
     - one bit per comparator: DQ0 to DQ7, DQS, ZQ
   * - 4
     - ZQ codes
     - pu, pd, zq_trim
   * - 5, 6
     - trims
     - the nine receiver trim codes
   * - 7
     - read codes
     - vref, delay, inv
   * - 8
     - lag
     - word boundary of each bit
   * - 9
     - limits
     - time-out (default 1024 cycles), marker words (default 256)
   * - 10
     - timing
     - gate delay (default 12), settle words (default 8), check words (default
       2), ZQ settle (default 64)
   * - 11
     - Vref range
     - lowest and highest Vref code searched
   * - 12
     - eye width
     - widest common window found, in delay codes
   * - 13 to 16
     - PRBS error counts
     - one count per bit

6  Model
=======

The model (argent_dq/model.py) takes its parameters from block simulations run
at the same corner in the same bench (argent_dq/blocks.py): leg impedance and
the ZQ node against code through zq_sense, Vref against code, the comparator's
large-signal transfer, its pole and its threshold against trim code, the
sampler's clock-to-decision delay, the strobe delay from the DRAM to each
sampler's decision against code and inversion, the strobe path's delay against
VDD, and the write driver's edge. It superposes pulse responses of the channel
and its two neighbours up to the comparator input, applies the comparator's
transfer with its saturation and its pole, and samples at the sampler's decision
instant. It gives the pattern eye for the bits of the transistor run and a
statistical eye at BER 1e-12, and writes the tables on which the logic trains.

The statistical eye assumes 1 mV rms of random noise at the comparator input,
1 ps rms of random jitter, and 10 mV peak of supply noise on the strobe path,
which the measured delay sensitivity turns into jitter. The eight DQ bits differ
by fixed board and package skews, which are stated values, not measurements.

7  Results
==========

@@RESULTS@@
