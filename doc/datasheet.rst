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

3.1  Driver pull-up
-------------------

The pull-up of drv_leg is a set of NMOS source followers from vddq, as the
specification's NMOS pull-up legs require. A follower has about 0.33 V of gate
drive at ss_cold with the pad at VDDQ/2, so a segment needs over 600 fins to
reach 216 ohm there. Those fins are off in a read, and the junctions of their
pad-side diffusions were most of the read pad capacitance. With 644 fins a
segment and every diffusion drawn as an unshared fin, the six segments put
314 fF on the pad, the read pad carried 595 fF at ss_cold, and the return loss
at 4 GHz was 10.4 dB with 44 ohm of ODT.

Four pull-ups were sized on the kit's models at the five corners with short DC
and AC decks (scratch runs, not recorded), with the finger gates on ideal sources and the
ODT set to exactly 44 ohm. Each gives 216 ohm or less a segment at full code at
its weakest corner and 264 ohm or more with the base alone at its strongest,
with the pad at VDDQ/2. Return loss is the worst over 0.1 to 4 GHz and the
five corners. The table compares the candidates.

.. list-table::
   :header-rows: 1
   :widths: 24 8 12 12 9 9 9 17

   * - Pull-up
     - Fins a segment
     - Full code, weakest corner (ohm)
     - Base alone, strongest corner (ohm)
     - Pull-up share at ss_cold (fF)
     - Read pad at ss_cold (fF)
     - Return loss, worst (dB)
     - Outcome
   * - NMOS followers, unshared diffusions
     - 644
     - 204.9 (ss_cold)
     - 503.6 (ff_hot)
     - 314
     - 595
     - 10.4
     - Previous design
   * - NMOS followers, pad-side diffusion shared by finger pairs
     - 644
     - 204.9 (ss_cold)
     - 503.6 (ff_hot)
     - 181
     - 462
     - 12.4
     - Built, trimmed to 626 fins
   * - NMOS with its gates on a regulated 0.735 V rail
     - 227
     - 216.3 (ss_cold)
     - 362.6 (ff_hot)
     - 115
     - 397
     - 13.6
     - Rejected, needs a charge pump
   * - PMOS
     - 144
     - 138.4 (ss_hot)
     - 561.9 (ff_cold)
     - 71
     - 353
     - 14.5
     - Rejected, the specification calls for NMOS legs

The regulated rail needs a charge pump above the 0.665 V supply of the slow
corners, and at 0.735 V it leaves no room for ripple.

Every device of drv_leg is planned as a row of gate fingers whose pad-side
diffusion strips are each shared by two fingers, and the schematic sets the
junction areas and perimeters of every device from its row. The same rule is
applied to the supply side and to the pull-down. This halves the pad-side
junction of the wide fingers. Because full code at ss_cold had 5 % of margin
against 216 ohm, the pull-up was also trimmed from 644 to 626 fins a segment,
with a base of 70 fins and binary fingers of 4, 9, 18, 35, 70, 140 and 280
fins. Every finger exceeds the sum of those below it by 4 or 5 fins. The code
contract is unchanged: pu[6:0] is binary, a higher code is always stronger,
and the segment is a base finger plus binary fingers. The pull-down keeps its
sizes. The rows and strip counts are listed in the drv_leg cell document.
Nothing here draws the leg, so the junction areas rest on those rows and have
not been extracted.

The code span was recorded with the legs' own generator (runs/r6_pullup_span)
at the five corners, one predrv and one drv_leg at DC with the pad held at
VDDQ/2. The table gives one segment.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full code (ohm)
     - Base alone (ohm)
     - Span
     - Code nearest 240 ohm
   * - tt
     - 101.9
     - 911.4
     - 8.94
     - 45
   * - ss_hot
     - 128.6
     - 1151.1
     - 8.95
     - 61
   * - ss_cold
     - 210.7
     - 1884.4
     - 8.94
     - 110
   * - ff_hot
     - 57.9
     - 518.4
     - 8.95
     - 19
   * - ff_cold
     - 71.5
     - 639.0
     - 8.94
     - 27

Both legs are monotonic at every corner, and the step near 240 ohm is at most
3.5 % (ff_hot).

The pad bench was run once at each corner on the schematic netlists of this
design (signoff sim signoff/argent_dq.toml pad --corner NAME). It sets the
codes with the logic's ZQ loop on tables measured in the same run, drives the
finger gates from the real predriver, and takes the impedance as V/I with the
pad held at VDDQ/2. Return loss and C_comp are taken in a read with ODT on and
the pull-up off, against 40 ohm. The row is judged with the pad biased at the
read eye centre (0.175 V), and the bench prints the idle level (0 V) and the
high level (VDDQ/2) beside it. The table gives the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes pu / pd
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Return loss at 0.175 V (dB)
     - At 0 V (dB)
     - At VDDQ/2 (dB)
     - C_comp (fF)
   * - tt
     - 47 / 23
     - 38.53
     - 39.52
     - 13.80
     - 13.41
     - 9.97
     - 424.1
   * - ss_hot
     - 64 / 40
     - 38.35
     - 39.31
     - 12.95
     - 12.68
     - 9.15
     - 472.0
   * - ss_cold
     - 114 / 32
     - 38.63
     - 39.47
     - 13.02
     - 12.68
     - 8.73
     - 465.2
   * - ff_hot
     - 20 / 17
     - 38.27
     - 38.65
     - 14.49
     - 13.84
     - 11.46
     - 390.1
   * - ff_cold
     - 28 / 12
     - 38.63
     - 38.73
     - 14.60
     - 13.99
     - 11.44
     - 384.1

The worst return loss falls at 4 GHz at every corner. At VDDQ/2 it is below
12 dB, because the pull-down nears saturation when the pad rises. There the
six segments have 57 to 68 ohm of incremental resistance against 40 ohm of
V/I, and at VDDQ/4 they have 47.5 to 52.7 ohm (runs/pullup_review, incremental.py
at the five corners, with the codes of the span record). A pad resting at
VDDQ/2 during a long run of ones therefore reflects more than the row states.
This is listed as an open design failure.

The six pull-up segments have 6.1 to 12.5 ohm of incremental resistance at
VDDQ/2 over the corners, although their V/I is 40 ohm, so a high driver
returns -0.52 to -0.74 of a reflection and a low one about 0. The impedance
rows are V/I, and the lane simulates the transistors, so no figure here treats
the driver as a resistor.

The ZQ loop is a successive approximation on the replica leg. At ss_hot its
code lands on the major carry (64), where the step is 4 fins. With 15 mV of
threshold sigma on one fin, the step at that carry has a sigma of 2.9 to 7.0
fins over the corners (runs/pullup_review, carry.py), so a reversal there is likely
in some segments. The search then settles within the reversed span, which
costs about 1 to 2 LSB, under 3 % of impedance. Thermometer fingers would
remove the reversal but break the binary code contract, so none are added.

The pull-up in each mode is given below. oe and odt are never high together.

.. list-table::
   :header-rows: 1

   * - Mode
     - Inputs
     - Pull-up gates
     - Pull-down gates
   * - Write
     - oe high, odt low
     - base and code fingers at VDD while din is high
     - base and code fingers at VDD while din is low
   * - Read with ODT
     - oe low, odt high
     - 0 V
     - base and code fingers at VDD
   * - High impedance
     - oe low, odt low
     - 0 V
     - 0 V
   * - Calibration
     - replicas in zq_cal
     - as in a write
     - as in a write
   * - Power-up
     - oe and odt low from reset
     - 0 V
     - 0 V

A follower with its gate at 0 V stays off whatever vddq does, and the
predriver outputs stay at 0 V while VDD is down, so VDDQ rising ahead of VDD
cannot turn the pull-up on.

With oe and odt both high, predrv turns on the pull-down fingers of the code
and the pull-up fingers still follow din, so both legs conduct while din is
high. The logic must therefore raise odt no earlier than oe falls, and raise oe
no earlier than odt falls. It registers both on one core clock edge and masks
odt while a write holds oe, so a write-to-read turnaround can change both on
the same edge. In one segment with din high, that draws the same charge from vddq
as raising odt 500 ps later, and raising odt 200 ps early draws 213 fC more at
ff_cold and 176 fC more at ss_hot (runs/pullup_review, turnaround.py).

Every terminal of the leg sits between vss and VDD, which is also VDDQ, at DC.
In a write, reflections take the pad below ground and the finger gates above
VDDQ for short times. A write of 40 bits through the project's channel, with
the ZQ codes of the span record (runs/pullup_review, write_stress.py), gives the
largest voltages of segment 0 in the table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ff_hot (mV)
     - ff_cold (mV)
   * - Pad, lowest
     - -16.4
     - -17.1
   * - Pad, highest
     - 400.6
     - 391.7
   * - Pull-up \|Vds\| and \|Vgd\|
     - 751.4, 747.7
     - 752.1, 746.7
   * - Pull-up \|Vgs\|
     - 469.1
     - 486.0
   * - Pull-up gate to bulk
     - 747.0
     - 752.1
   * - Pull-down \|Vgd\| and \|Vgs\|
     - 748.7, 743.6
     - 752.4, 748.9
   * - Pull-down \|Vds\|
     - 400.6
     - 391.7

The kit gives no overstress limit. The design holds every terminal pair of a
pad device within VDDQ at DC and within 0.77 V, the nominal 0.7 V plus 10 %, in
transients. The largest pair, 0.752 V, keeps 18 mV of that.

The termination sets 0.38 pJ/bit at half ones. The read pad sheds about 130 fF
at the slow corners, which is estimated at about 8 fJ/bit of pad charge in a
write at half ones, and the switched gate charge falls with the 3 % fewer fins.

The lane was run once at ss_cold with these legs (signoff sim
signoff/argent_dq.toml lane --corner ss_cold, 24.8 CPU minutes), with codes
pu 114 and pd 32 from the logic on the model. The table gives its write and
read rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
   * - Write eye at the DRAM pad
     - 172.7 mV, 0.898 UI
   * - Write errors
     - 0 of 254 bits
   * - Write energy
     - 0.365 pJ/bit
   * - Read eye at the comparator output
     - 334.6 mV, 0.773 UI
   * - Read errors
     - 0 of 254 bits
   * - Sampling offset
     - 9.93 ps

The write eye at ss_cold was 170.0 mV and 0.875 UI with the previous legs (CI
run 24223a8).

Not run for the new legs: a drawn and extracted leg, the lane at the other four
corners, the offset bench with mismatch, the crossed corners, the strobe bench
and the IBIS tables.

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
========

The model (argent_dq/model.py) takes its parameters from block simulations run
at the same corner in the same bench (argent_dq/blocks.py): leg impedance and
the ZQ node against code through zq_sense, Vref against code, the comparator's
large-signal transfer, its pole and its threshold against trim code, the
sampler's clock-to-decision delay, the strobe delay from the DRAM to each
sampler's decision against code and inversion, the strobe path's delay against
VDD, and the write driver's edge. The strobe delay is the whole path from the
DRAM with inv low at codes 71 and 127, plus the change with code and inversion
of the clock half alone (clk_sel, the delay lines and clk_buf) from a bench
clock at codes 0, 71, 112 and 127; the whole path at code 127 checks the sum.
With inv high each sampler is clocked from the pad edge that clocks the other
sampler with inv low, through the same comparator and dqs_buf output, so that
path is the other sampler's less its clock half with inv low plus its own with
inv high. In the CI run of commit 743d334, which ran both inversions whole,
that sum agreed with the whole path to 0.07 ps at every corner. It superposes pulse responses of the channel
and its two neighbours up to the comparator input, applies the comparator's
transfer with its saturation and its pole, and samples at the sampler's decision
instant. It gives the pattern eye for the bits of the transistor run and a
statistical eye at BER 1e-12, and writes the tables on which the logic trains.

The statistical eye assumes 1 mV rms of random noise at the comparator input,
1 ps rms of random jitter, and 10 mV peak of supply noise on the strobe path,
which the measured delay sensitivity turns into jitter. The eight DQ bits differ
by fixed board and package skews, which are stated values, not measurements.

The model bench also repeats, with cwire doubled and in the same run, the block
measurements that the pattern eyes read and a capacitor can move (the
comparator's step, the pad's admittance and the driver's edges), and prints the
read and write eye heights that the model gives on those tables with the codes
trained at the corner's own wire load. The DC tables (Vref, legs, ZQ node and
comparator transfer) carry over, because a capacitor moves no DC solution, and
the strobe and sampler tables are not rerun, because the pattern eyes do not
read them.

7  Results
==========

Every figure in this section comes from the clean-clone CI run of commit
51fd719 (bash .ci/run, recorded in runs/ci), on transistor simulation of the
schematic netlists with wire loads, except the model's figures, which are
marked as such. The whole of signoff/argent_dq.toml ran at the five corners, and
its verdict was SIGNOFF OPEN, with every failure on the pending list.

7.1  Lane
---------

At each corner the lane bench measures the blocks, builds the model, runs the
logic's calibration and training on the model's tables in Icarus with PRBS31, and
then runs the transistor read and write with exactly the codes the logic found.
On a read, a 40 ohm DRAM driver with 40 ps edges and a 250 fF pad sends a static
strobe preamble, idle bits, the marker word and 254 bits of PRBS7, which
training never saw, with an edge-aligned strobe. Two neighbouring bits carry
PRBS7 from other start states through the coupled channel. The read is aligned
on the marker word, and the demultiplexer's outputs are read at rclk less the
setup time and plus the hold time of the kit's DFFHQNx1 flip-flop at the slow
corner (55.7 ps and 69.2 ps), where both readings must agree. After the compared
bits, 32 isolated transitions stepped by 4 ps against the strobe give the
samplers' real sampling instant against the comparator-output eye. On a write,
ser4 runs on four 2 GHz phases through 100 ohm sources with 30 ps edges into the
channel and a 40 ohm termination at the DRAM pad, whose slicer takes its threshold
and phase from a PRBS31 preamble ahead of the compared bits.

The next table gives the lane's figures at each corner, with the model bench's
eyes, the pad bench, and the comparator and strobe benches below them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - PRBS7 read errors, pad to demux2 outputs
     - 0
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - PRBS7 write errors at the DRAM pad
     - 0
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0 of 254
   * - Read eye at the comparator output, mV differential
     - ≥ 120
     - 351
     - 306
     - 331
     - 407
     - 415
   * - Read eye width at the comparator output, UI
     - ≥ 0.55
     - 0.75
     - 0.80
     - 0.79
     - 0.86
     - 0.84
   * - Write eye at the DRAM pad, mV
     - ≥ 100
     - 184
     - 175
     - 173
     - 196
     - 193
   * - Write eye width at the DRAM pad, UI
     - ≥ 0.6
     - 0.91
     - 0.88
     - 0.90
     - 0.91
     - 0.90
   * - Sampling instant from the eye centre, ps (in-deck probes)
     - ≤ 10
     - 1.2
     - 6.6
     - 8.5
     - 4.5
     - 7.4
   * - Model read eye height error, %
     - ≤ 20
     - 7.8
     - 0.9
     - 6.5
     - 2.2
     - 2.1
   * - Model read eye width error, %
     - ≤ 20
     - 1.0
     - 9.7
     - 9.9
     - 1.8
     - 4.7
   * - Model write eye height error, %
     - ≤ 20
     - 9.2
     - 7.7
     - 9.0
     - 7.6
     - 10.0
   * - Model write eye width error, %
     - ≤ 20
     - 3.4
     - 0.9
     - 4.3
     - 2.6
     - 1.7
   * - Read eye at the pad at the trained Vref, mV
     - 
     - 127
     - 151
     - 155
     - 172
     - 177
   * - Read eye width at the pad, UI
     - 
     - 0.75
     - 0.84
     - 0.85
     - 0.85
     - 0.87
   * - Read energy, pJ/bit
     - stretch
     - 0.106
     - 0.086
     - 0.074
     - 0.160
     - 0.139
   * - Write energy, pJ/bit
     - stretch
     - 0.403
     - 0.359
     - 0.365
     - 0.445
     - 0.442
   * - Model read eye (model bench), mV
     - ≥ 120
     - 378
     - 303
     - 352
     - 416
     - 424
   * - Model read eye width (model bench), UI
     - ≥ 0.55
     - 0.76
     - 0.88
     - 0.87
     - 0.88
     - 0.88
   * - Model write eye (model bench), mV
     - ≥ 100
     - 201
     - 188
     - 188
     - 211
     - 213
   * - Model write eye width (model bench), UI
     - ≥ 0.6
     - 0.88
     - 0.88
     - 0.86
     - 0.89
     - 0.88
   * - Model read margin at BER 1e-12, UI (estimate)
     - stretch 0.3
     - 0.20
     - 0.25
     - 0.24
     - 0.29
     - 0.30
   * - Model read eye at twice the wire load, mV
     - stretch
     - 374
     - 306
     - 352
     - 415
     - 430
   * - Model write eye at twice the wire load, mV
     - stretch
     - 200
     - 187
     - 187
     - 211
     - 212
   * - Pull-up after ZQ, pad at VDDQ/2, ohm
     - 36 to 44
     - 38.5
     - 38.4
     - 38.6
     - 38.3
     - 38.6
   * - Pull-down after ZQ, pad at VDDQ/2, ohm
     - 36 to 44
     - 39.5
     - 39.3
     - 39.5
     - 38.7
     - 38.7
   * - Return loss with ODT, 0.1 to 4 GHz, pad at 0.175 V, dB
     - ≥ 12
     - 13.8
     - 13.0
     - 13.0
     - 14.5
     - 14.6
   * - Return loss with the pad at VDDQ/2, dB
     - 
     - 10.0
     - 9.1
     - 8.7
     - 11.5
     - 11.4
   * - C_comp at the DQ pad, fF
     - ≥ 160
     - 424
     - 472
     - 465
     - 390
     - 384
   * - Comparator 20-80 % rise, ps
     - ≤ 35
     - 20.9
     - 24.5
     - 19.1
     - 23.0
     - 16.7
   * - Comparator hysteresis, mV
     - ≤ 1
     - 2e-07
     - 4e-07
     - 2e-07
     - 1e-07
     - 2e-06
   * - Delay line range, UI
     - ≥ 1
     - 1.57
     - 1.72
     - 1.54
     - 1.67
     - 1.52
   * - Largest delay step, ps
     - ≤ 4
     - 2.42
     - 2.58
     - 2.24
     - 2.71
     - 2.54
   * - Delay steps backwards
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Duty-cycle distortion, worst seed, ps
     - ≤ 3
     - 6.2
     - 15.2
     - 8.9
     - 5.2
     - 4.9
   * - Strobe path delay against VDD, ps/mV
     - 
     - -0.71
     - -1.04
     - -1.08
     - -0.49
     - -0.48

The read eye at the comparator output and the write eye at the DRAM pad of the
tt corner are plotted in doc/plots/eyes_tt.png, made from that run's waveforms by
bench/eye_plot.py.

The logic found the codes below, and the lane ran with them.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - pu code
     - 47
     - 64
     - 114
     - 20
     - 28
   * - pd code
     - 23
     - 40
     - 32
     - 17
     - 12
   * - Vref code (mV)
     - 27 (176.1)
     - 18 (149.2)
     - 17 (147.2)
     - 18 (164.9)
     - 17 (162.7)
   * - Delay code, inversion
     - 101, 0
     - 78, 1
     - 49, 0
     - 55, 0
     - 89, 0
   * - DQ0 and DQS trim
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1

7.2  Logic
----------

The logic bench builds its tables from block simulations at tt in the same run
and closes every loop around them in Icarus. It ran 11 scenarios, the reset
test among them, with 0 failed checks. The normal scenario calibrates and
trains, checks 256 ordinary words after training and again after the strobe
stops and restarts with three and with six seeded spurious edges while it is
undriven. The others cover a line short enough that the polarity rule decides the
window, both strobe polarities with ordinary words from both div2 phases,
positive and negative starting offsets, RZQ open and RZQ shorted (error flag, no
success), offsets beyond the trim range, and a strobe that never comes (time-out
flag). The reset test checked 292 output bits after reset and found
0 unknown. Generic
synthesis with Yosys (make logic-synth) gives about 12,600 cells.

7.3  Strobe gate
----------------

The strobe_gate bench at ss_cold stops the strobe, lets ODT pull both pads to
ground and restarts it with a driven preamble, with inv low and high. Over
64 strobe edges it saw 0 spurious and 0
missing sampler clock edges and 0 div2 errors. The same sequence with the
gate held open gives 2 spurious edges.

7.4  Receiver offsets
---------------------

The offset bench runs outside CI (make offset), because it takes about an hour of
CPU a corner. At tt, on 30 named seeds with a threshold sigma of 15 mV on one fin
over the square root of the fin count on every transistor, the untrimmed offset
sigma is 4.24 mV. After the logic's own trim loop the worst DQ receiver keeps
10.96 mV against 10 mV, the worst strobe comparator 6.62 mV against 3 mV, and the
worst ZQ result is 14.85 % from 40 ohm against 10 % (runs/offset/tt.txt). Sections
9.1 to 9.3 of the design failures give the causes. The other corners have not
been run.

7.5  Driver segments and pad
----------------------------

The pull-up of a segment has a base of 70 fins and seven fingers of 4, 9, 18,
35, 70, 140 and 280 fins, and the pull-down a base of 24 fins and six binary
fingers of one fin a weight, each finger with its series resistor on the pad
side (section 3.1). The DC sweep recorded in runs/r6_pullup_span gives 210.7
ohm a segment at full code at ss_cold and 518.4 ohm for the base alone at
ff_hot, so the pull-up spans 8.9 times and the ZQ loop reaches 240 ohm at every
corner.

The pad bench calibrates the driver as the logic does and then measures the DQ
pad. It measures the leg curves, the ZQ node tables and the comparator's trim
table at the corner and runs the ZQ step of the logic's sequence alone in
Icarus on them. The pu and pd codes that the logic leaves are applied to all
six segments of dq_drv, which are solved at DC with the pad held at VDDQ/2.
Return loss and C_comp come from an AC run of the read pad: pad and ESD, six
segments with their pull-down fingers on as ODT and the pull-ups off, and dq_rx
with its comparator input behind the series switch, every wire load included.
The pad is biased at the 0.175 V eye centre of the read. Return loss against 40
ohm is the worst over 0.1 to 4 GHz, which falls at 4 GHz at every corner, and
C_comp is the least-squares slope of the pad's susceptance against angular
frequency from 1 to 4 GHz. The table in section 7.1 gives the figures. Both legs
land at 38.3 to 39.5 ohm, a little below 40 ohm, because the ZQ loop stops at
the first code that lifts the ZQ node above VDDQ/2. Return loss is 12.95 dB at
ss_hot and 13.02 dB at ss_cold, the worst corners, with 465 to 472 fF on the
pad.

The ODT pull-down nears saturation as the pad rises, so with the pad biased at
VDDQ/2 the return loss falls to 8.7 dB at ss_cold and 11.4 dB at the fast
corners (design failures, 4.7). The specification's row is judged at the eye
centre.

7.6  Channel
------------

The channel is the project's own model of a controller package, a 40 mm board
stripline and a DRAM package with a stub, as coupled RLGC ladders with skin and
dielectric loss. An AC run of the SPICE ladder that the lane simulates gives
5.105 dB of loss at 4 GHz (5.154 dB from the scikit-rf model). Against the
FFT of the S-parameters, the SPICE pulse responses differ by 1.29 % on the through
path, 3.43 % near-end and 3.80 % far-end. No compliance with a standard is claimed.

7.7  Crossed corners
--------------------

Each block's shortest bench was run once outside CI at the eight crossings of
the specification's ranges that the locked corners leave out (make crossed,
runs/crossed). The comparator shows 6.1 mV of hysteresis with fast devices at
-40 °C and the resistors at 1.2, and a rise of 41.5 ps at 125 °C with the same
spread. The duty-cycle distortion misses at every crossing as it does at the
locked corners. Every other block meets its rows there. Section 10 of the design
failures gives the details.

7.8  Simulation cost
--------------------

The CI run took 76 minutes of wall time and 286.0 CPU minutes, over its
budget of 180 (design failures, 11.1), with a run of the logic's flow sharing
the machine for its first 35 minutes. The CI run of commit 726f145 before it,
alone on the machine and without the IBIS file and bench, took 242.4. The
table gives the CPU minutes that each corner's lane, model, strobe, pad and
IBIS runs printed, with three benches running side by side. The fault check, whose two model faults
rerun the model bench at eight corners between them, the logic, comparator,
strobe gate and channel benches and the build and tests make up the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Sum
   * - lane
     - 24.9
     - 22.8
     - 24.8
     - 28.8
     - 31.4
     - 132.8
   * - model
     - 5.8
     - 5.3
     - 4.8
     - 4.3
     - 4.7
     - 25.0
   * - strobe
     - 4.7
     - 5.1
     - 5.9
     - 5.3
     - 4.1
     - 25.2
   * - pad
     - 0.7
     - 0.7
     - 1.0
     - 0.7
     - 1.1
     - 4.2
   * - ibis
     - 5.3
     - 5.4
     -
     -
     - 5.3
     - 16.1

7.9  Planted faults
-------------------

Four faults, each a slip that a designer could make, are planted by signoff in
a copy of the project, which it then rebuilds and reruns on the row that the
fault must turn from met to missed. The table lists them with the outcome in
the CI run. runs/faults records each one's trial runs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Outcome
   * - vref_top_decimal
     - vref_dac's top resistor 255.968 ohm in place of 2559.68 ohm
     - model_read_eye_height
     - Missed at tt, ss_cold and ff_cold (about -330 mV); at ss_hot and ff_hot
       the model bench stops in the vref_dac block's own check first, so it
       is not counted as caught and stands in signoff/pending as a listed
       miss
   * - zq_quarter_extra_zero
     - zq_sense's upper reference resistor 3 Mohm in place of 300 kohm
     - model_read_eye_width
     - Caught, the read eye width 0 to 0.46 UI at the five corners
   * - sampler_input_fins
     - The sampler's input pair 80 fins in place of 8
     - comparator_rise
     - Caught
   * - search_top_end_check
     - The code search drops its check at the top code
     - logic_bench
     - Caught

7.10  Not yet measured
----------------------

The logic's OpenROAD flow with its layout fault and the 10 Gb/s read are not
built yet, and the offset bench has run at tt only. Their rows stand in
signoff/pending.

8  Wire-load study
==================

Nothing analog is drawn on this kit, so the layout's wiring is stood in for by
the estimated load {cwire} on every local net, 0.15 fF at each locked corner.
The wire-load study reruns every bench of the configuration at every corner
with that load doubled (make wire2x, recorded in runs/wire2x with its command),
on commit 726f145, against the 1x figures of that commit's CI run. The model
bench at twice the load prints its own doubled-load eyes at four times the load.
Every row printed at both loads. No row that meets its limit at 1x misses it at
2x, and the two rows that miss at 2x, the strobe's duty-cycle distortion and the
model's read margin (a stretch row), miss at 1x too. The largest moves are the
read eye at ss_cold, 51 mV lower and 0.14 UI narrower, and the duty-cycle
distortion at ss_hot, 8 ps larger. The table gives each row's range over its
corners at 1x and 2x, the largest change, and whether it still meets its limit
at 2x.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Range at 1x
     - Range at 2x
     - Largest change
     - Met at 2x
   * - prbs_read_tt
     - <= 0
     - bits
     - 0
     - 0
     - +0
     - every corner
   * - prbs_read
     - <= 0
     - bits
     - 0
     - 0
     - +0
     - every corner
   * - prbs_read_bits
     - >= 254
     - bits
     - 254
     - 254
     - +0
     - every corner
   * - prbs_write
     - <= 0
     - bits
     - 0
     - 0
     - +0
     - every corner
   * - prbs_write_bits
     - >= 254
     - bits
     - 254
     - 254
     - +0
     - every corner
   * - read_eye_height
     - >= 120
     - mV
     - 305.8 to 415.5
     - 279.6 to 414.8
     - -51.1
     - every corner
   * - read_eye_width
     - >= 0.55
     - UI
     - 0.75 to 0.8594
     - 0.6484 to 0.8594
     - -0.141
     - every corner
   * - write_eye_height
     - >= 100
     - mV
     - 172.7 to 196.2
     - 171.3 to 195.8
     - -1.8
     - every corner
   * - write_eye_width
     - >= 0.6
     - UI
     - 0.8828 to 0.9141
     - 0.875 to 0.9062
     - -0.0157
     - every corner
   * - model_read_height
     - <= 20
     - %
     - 0.8637 to 7.783
     - 1.201 to 14.98
     - +8.53
     - every corner
   * - model_read_width
     - <= 20
     - %
     - 1.042 to 9.901
     - 1.818 to 10.78
     - +6.58
     - every corner
   * - model_write_height
     - <= 20
     - %
     - 7.586 to 10
     - 7.962 to 9.907
     - +0.377
     - every corner
   * - model_write_width
     - <= 20
     - %
     - 0.885 to 4.348
     - 0.8929 to 4.386
     - -0.84
     - every corner
   * - read_sample_centring
     - <= 10
     - ps
     - 1.244 to 8.529
     - 1.281 to 7.249
     - -3.26
     - every corner
   * - read_energy
     - none
     - pJ/bit
     - 0.07443 to 0.1604
     - 0.07557 to 0.1617
     - +0.0017
     - no limit
   * - write_energy
     - none
     - pJ/bit
     - 0.3594 to 0.445
     - 0.3613 to 0.4473
     - +0.0039
     - no limit
   * - channel_loss
     - 5 to 5.3
     - dB
     - 5.105
     - 5.105
     - +0
     - every corner
   * - channel_pulse
     - <= 5
     - %
     - 1.295
     - 1.295
     - +0
     - every corner
   * - model_read_eye_height
     - >= 120
     - mV
     - 303.1 to 424.1
     - 306.3 to 430.4
     - -30.5
     - every corner
   * - model_read_eye_width
     - >= 0.55
     - UI
     - 0.7578 to 0.8828
     - 0.6797 to 0.8828
     - -0.188
     - every corner
   * - model_write_eye_height
     - >= 100
     - mV
     - 188.1 to 212.8
     - 186.5 to 211.7
     - -1.6
     - every corner
   * - model_write_eye_width
     - >= 0.6
     - UI
     - 0.8594 to 0.8906
     - 0.8516 to 0.8906
     - -0.0078
     - every corner
   * - model_read_margin
     - >= 0.3
     - UI
     - 0.1995 to 0.2983
     - 0.1265 to 0.297
     - -0.11
     - misses at tt, ss_hot, ss_cold, ff_hot, ff_cold
   * - model_read_eye_wire2x
     - none
     - mV
     - 306.3 to 430.4
     - 304.1 to 429.8
     - -33.7
     - no limit
   * - model_write_eye_wire2x
     - none
     - mV
     - 186.5 to 211.7
     - 184 to 210.4
     - -2.5
     - no limit
   * - comparator_rise
     - <= 35
     - ps
     - 16.66 to 24.54
     - 17.23 to 25.81
     - +1.27
     - every corner
   * - comparator_hysteresis
     - <= 1
     - mV
     - 1.1e-07 to 2.01e-06
     - 1.1e-07 to 2.01e-06
     - +0
     - every corner
   * - strobe_delay_range
     - >= 1
     - UI
     - 1.515 to 1.722
     - 1.516 to 1.704
     - -0.018
     - every corner
   * - strobe_delay_step
     - <= 4
     - ps
     - 2.237 to 2.712
     - 2.367 to 2.797
     - +0.199
     - every corner
   * - strobe_delay_monotonic
     - <= 0
     - steps
     - 0
     - 0
     - +0
     - every corner
   * - strobe_duty
     - <= 3
     - ps
     - 4.874 to 15.16
     - 4.596 to 23.11
     - +7.95
     - misses at tt, ss_hot, ss_cold, ff_hot, ff_cold
   * - logic_bench
     - <= 0
     - checks
     - 0
     - 0
     - +0
     - every corner
   * - logic_scenarios
     - >= 6
     - scenarios
     - 11
     - 11
     - +0
     - every corner
   * - logic_reset
     - <= 0
     - bits
     - 0
     - 0
     - +0
     - every corner
   * - logic_reset_checked
     - >= 1
     - bits
     - 292
     - 292
     - +0
     - every corner
   * - strobe_gate_spurious
     - <= 0
     - edges
     - 0
     - 0
     - +0
     - every corner
   * - strobe_gate_missing
     - <= 0
     - edges
     - 0
     - 0
     - +0
     - every corner
   * - strobe_gate_div2
     - <= 0
     - edges
     - 0
     - 0
     - +0
     - every corner
   * - driver_pullup
     - 36 to 44
     - ohm
     - 38.27 to 38.63
     - 38.27 to 38.63
     - +0
     - every corner
   * - driver_pulldown
     - 36 to 44
     - ohm
     - 38.65 to 39.52
     - 38.65 to 39.52
     - +0
     - every corner
   * - return_loss
     - >= 12
     - dB
     - 12.95 to 14.6
     - 12.73 to 14.34
     - -0.26
     - every corner
   * - pad_capacitance
     - >= 160
     - fF
     - 384.1 to 472
     - 396.9 to 484.8
     - +13.3
     - every corner

9  IBIS model
=============

The IBIS file ibis/argent_dq.ibs describes the DQ pin for board and package
simulation. It is generated by bench/ibis_build.py (make ibis) from transistor
decks of the schematic netlists with wire loads, and is committed with its
generator. The typ, min and max columns come from the tt, ss_hot and ff_cold
corners, and at each corner the driver carries the codes that the logic's ZQ
loop finds on that corner's own leg tables. Values are rounded to four
significant digits, so a rerun writes the same file.

The file holds one component with one DQ pin, whose [Model Selector] offers
two models. argent_dq_drv is the LVSTL driver (Model_type I/O) for writes.
argent_dq_odt is the read state (Model_type Input), with the driver off and the
pull-down legs on as ODT, given as its [GND Clamp] and [POWER Clamp] tables.
Vinl and Vinh are the ends of the Vref DAC's range at tt. The tables are at the
die pad, and the controller package is part of the channel model, so [Package]
is zero.

The table lists how each part of the file is obtained.

.. list-table::
   :header-rows: 1

   * - Keyword
     - Source
   * - [Pullup], [Pulldown]
     - DC sweep of dq_drv from -0.85 to 1.5 V with the driver high and low, less
       the driver off. 97 rows from -0.75 to 1.5 V, 12.5 mV apart from -0.1 to
       0.85 V
   * - [GND Clamp], [POWER Clamp] of argent_dq_drv
     - The same sweep with the driver off. The ground clamp holds its value
       above VDDQ and the power clamp carries the rest
   * - [GND Clamp], [POWER Clamp] of argent_dq_odt
     - The same sweep with ODT on at the ZQ pull-down code
   * - C_comp of argent_dq_drv
     - Least-squares slope of Im(Y) against omega from 1 to 4 GHz, pad at
       0.175 V with the driver low and the comparator in calibration
   * - C_comp of argent_dq_odt
     - The same fit on the read pad of the pad bench, ODT on and dq_rx attached
   * - [Rising Waveform], [Falling Waveform]
     - ser4, dq_tx, pad and ESD and the comparator into 50 ohm to ground and
       to VDDQ, 151 rows 2 ps apart, from 50 ps ahead of the bit boundary at
       the pad
   * - [Ramp]
     - 20 to 80 % of the rising edge into 50 ohm to ground and of the falling
       edge into 50 ohm to VDDQ

The generator printed the figures below (make ibis on the working tree that
became commit 51fd719, 7.1 CPU minutes for the three corners). Impedances are large-signal,
VDDQ/2 over the table current at VDDQ/2.

.. list-table::
   :header-rows: 1

   * - Column
     - Corner
     - Codes pu, pd
     - Pull-up (ohm)
     - Pull-down (ohm)
     - C_comp driver (fF)
     - C_comp ODT (fF)
   * - typ
     - tt
     - 47, 23
     - 38.52
     - 39.51
     - 407.9
     - 424.1
   * - min
     - ss_hot
     - 64, 40
     - 38.37
     - 39.31
     - 447.3
     - 472.0
   * - max
     - ff_cold
     - 28, 12
     - 38.65
     - 38.72
     - 372.3
     - 384.1

The ibis bench checks the committed file against the transistors at each of
the three corners. It first reads the file with the IBIS parser of pyibis-ami,
and every parse failure, warning or pin model that the file lacks counts as an
error. argent_dq.ibis converts the tables into an ngspice behavioural view:
the I-V tables become table-driven current sources on the pad, C_comp sits
across it, and the switching coefficients Ku(t) and Kd(t) of each edge are
solved from its two fixture waveforms and laid edge by edge along the bits.
The bench calibrates the driver with the logic's ZQ loop on its own tables.
For the write it runs ser4, dq_tx, the pad and the comparator in calibration
into the SPICE channel with the DRAM end of the lane, and then the IBIS driver
with the same bits, channel, neighbours and termination. For the read it runs
the DRAM bench driver and the channel into the pad, ESD, ODT legs and the
comparator input, and then into the IBIS ODT model. Both carry 127 PRBS7 bits
after an 8-bit preamble, and each eye is measured over the PRBS7 bits at its
own widest opening. The table gives the eyes and their agreement, from
signoff sim of the ibis bench on the working tree that became commit 51fd719;
the CI run of that commit printed the same errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write eye, transistors
     - Write eye, IBIS
     - Height error (%)
     - Width error (%)
     - Read eye, transistors
     - Read eye, IBIS
     - Height error (%)
     - Width error (%)
   * - tt
     - 185.5 mV, 0.906 UI
     - 188.3 mV, 0.898 UI
     - 1.47
     - 0.86
     - 173.1 mV, 0.875 UI
     - 173.8 mV, 0.875 UI
     - 0.41
     - 0
   * - ss_hot
     - 175.5 mV, 0.883 UI
     - 178.8 mV, 0.883 UI
     - 1.88
     - 0
     - 162.2 mV, 0.875 UI
     - 163.2 mV, 0.875 UI
     - 0.61
     - 0
   * - ff_cold
     - 196.5 mV, 0.914 UI
     - 198.8 mV, 0.898 UI
     - 1.15
     - 1.71
     - 181.6 mV, 0.875 UI
     - 182.0 mV, 0.875 UI
     - 0.22
     - 0

The limit is 20 % for every error. Eye widths are resolved to 1/128 UI, so a
width error below 0.9 % reads as zero. The parser reports no error at tt, the
corner of the ibis_parses row, nor at the other two. Note that pyibis-ami skips
the contents of the V-t tables, which the bench's own reader checks instead.
The bench took 3.8 (tt) to 4.4 (ss_hot) CPU minutes a corner, most of it in the
transistor write.
