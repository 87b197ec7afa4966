===================
argent-dq datasheet
===================

1  Description
==============

argent-dq is one DQ slice of an LPDDR5-class controller PHY on ASAP7 LVT
FinFETs. It carries one single-ended, ground-terminated data bit at 8 Gb/s
with a differential strobe. One 0.7 V supply serves as VDD and VDDQ. A high
level is a current from VDDQ through an NMOS pull-up into 40 ohm to ground, so
the pad swings from 0 V to about VDDQ/2.

On a write, a 4:1 serialiser on four 2 GHz phases drives six 240 ohm segments
with NMOS pull-up and pull-down legs, calibrated against an external 240 ohm
RZQ. On a read, the pull-down legs stay on as ODT, and a positive-feedback
comparator with a series summation node (SEN), after the paper "Positive
Feedback GaAs Comparators for SDH/SONET Applications", compares the pad with
Vref from a resistor DAC. The strobe passes through an identical comparator, a
CMOS buffer, a gated clock select, two matched delay lines and a clock driver
sized for eight slices, and clocks a StrongARM sampler on each edge. A 1:2
demultiplexer hands four bits at 2 GHz to the logic, which calibrates ZQ and
the receiver trims and trains Vref and the strobe delay.

The slice is a pre-layout design and nothing is drawn. Every figure in this
datasheet comes from transistor simulation of the schematic netlists in
ngspice, with junction areas from the fin counts and an estimated wire load of
{cwire} on every local net, unless it is marked as the model's.

2  Operating conditions
=======================

The slice is judged at the five corners below. On-chip resistors and
capacitors are ideal elements scaled by rscale and cscale, every local net
carries {cwire} = 0.15 fF, and RZQ takes no spread.

=======  =======  =======  ================  ==============
Corner   Process  VDD (V)  Temperature (°C)  rscale, cscale
=======  =======  =======  ================  ==============
tt       tt       0.700    25                1.0
ss_hot   ss       0.665    125               1.2
ss_cold  ss       0.665    -40               1.2
ff_hot   ff       0.735    125               0.8
ff_cold  ff       0.735    -40               0.8
=======  =======  =======  ================  ==============

Mismatch is a threshold offset on every transistor (delvtrand) from named
seeds, 15 mV sigma over the square root of the fin count. The channel is the
project's own model, and no compliance with a standard is claimed. The kit
gives no overstress limit, so every terminal pair of a pad device is held
within VDDQ at DC and 0.77 V in transients. A 40-bit write at the fast corners
(runs/pullup_review, write_stress.py) takes the pad from -17.1 to 400.6 mV and
the largest pair to 752.4 mV.

3  Ports
========

3.1  Slice
----------

The slice is assembled from the hand-written SPICE subcircuits below. Bus
ports are listed most significant bit first in the netlists.

======  =====================================================================
Name    Ports and function
======  =====================================================================
dq_tx   d0 d1 d2 d3 ck0 ck90 ck180 ck270 oe odt pu[6:0] pd[5:0] pad vdd vss.
        ser4 and dq_drv (six predriver and segment pairs), the write path.
dq_rx   pad vref vcal cal trim[5:0] clk clkb rst q[3:0] rclk vdd vss.
        Comparator, two samplers, div2 and demux2. rst resets div2.
dqs_rx  dqs_t dqs_c vcal cal trim[5:0] ck_cal inv gate duty[6:0] code[10:0]
        clk clkb stat vdd vss. Strobe comparator, dqs_buf, clk_sel, the two
        delay lines and clk_buf with its duty trim. stat is the static output
        of dqs_buf, read in cal.
zq_cal  zq vcal cal trim[5:0] zq_clk sel pu[6:0] pd[5:0] zq_q vddq vdd vss.
        Replica segments, zq_sense and the ZQ comparator. sel low compares
        the pull-up replica with RZQ, sel high the pull-down replica with a
        second pull-up replica.
======  =====================================================================

The leaf cells are xschem schematics under cells/, and each cell document
gives its ports.

3.2  Codes and modes
--------------------

Every code is set by the logic. The table gives its encoding at the slice.

===============  ===========================================================
Code             Encoding
===============  ===========================================================
pu[6:0]          Binary weight of the pull-up fingers beside the base finger.
                 Code 0 is the base alone, and a higher code is stronger.
pd[5:0]          The same for the pull-down. It also sets the ODT.
trim[5:0]        Two's complement, -32 to +31. A positive code raises the
                 input threshold, so inp must rise further above inn.
vref code[5:0]   Binary, 17 to 36 % of VDDQ, code 0 lowest. vcal is VDDQ/4.
code[10:0]       The 7-bit delay code c as loads, each in while its line is
                 low: code[3:0] are the inverse of the four low bits of c, and
                 code[4 + k] is low for every k below c / 16.
inv              High selects the inverted strobe, 1 UI later.
cal              High opens the comparator inputs, ties them to vcal and
                 selects ck_cal.
gate             Low holds clk low and clkb high (inv low) or the reverse, the
                 levels of a strobe resting in its preamble. Ignored in cal.
===============  ===========================================================

oe and odt set the driver's state. They must never be high together, because
the pull-down fingers would then conduct against pull-up fingers that follow
din. The logic registers both on one clock edge and masks odt while a write
holds oe. With oe and odt low, or with VDD down, every finger gate is at 0 V,
so VDDQ rising ahead of VDD cannot turn the pull-up on.

=============  ========  ==================================================
Mode           oe, odt   Fingers on
=============  ========  ==================================================
Write          1, 0      base and code fingers of the pull-up while din is
                         high, of the pull-down while din is low
Read with ODT  0, 1      base and code fingers of the pull-down
Off            0, 0      none
=============  ========  ==================================================

3.3  Logic
----------

The logic (logic/rtl, top argent_dq_logic) serves eight DQ bits and one
strobe. Core words of 16 bits at 500 MHz pass a 16:8 stage at 1 GHz and an 8:4
stage at 2 GHz. Read data cross from rclk to the core clock through a FIFO
of four core words with Gray pointers. dq_rx is taken into one capture
register on rclk, and each captured word is written to an entry of its own. Each bit has a PRBS7 and PRBS31 generator, and each of its two
samplers has its own checker, since each sampler's half-rate stream obeys the
same recurrence as the full-rate pattern. The ports are listed below.

===================================  ===  ===========================================
Port                                 Dir  Function
===================================  ===  ===========================================
clk_core, clk_mid, clk_fast          in   500 MHz, 1 GHz and 2 GHz of one source
rst_n                                in   reset, asserted asynchronously, released
                                          synchronously in each clock domain
reg_address[4:0], reg_write          in   register address and write strobe
reg_write_data[31:0]                 in   register write data, on clk_core
reg_read_data[31:0]                  out  read data, one cycle after the address
wdata[127:0], wr_burst               in   write words, bit b of DQ k at k*16 + b,
                                          bit 0 first on the wire
rd_burst                             in   read request outside training
rdata[127:0], rvalid                 out  aligned read words
dq_tx[31:0]                          out  four bits a DQ bit at 2 GHz to ser4
oe, odt, pu[6:0], pd[5:0]            out  driver enable, ODT and ZQ codes
cal, trim[53:0], zq_trim[5:0]        out  calibration mode and comparator trims,
                                          six bits a receiver, DQ0 to DQ7 then DQS
sampler_trim[79:0]                   out  sampler trims, five bits each, DQ bit b
                                          rising at [10b+4:10b], falling at
                                          [10b+9:10b+5]
vref[5:0], delay[6:0], inv           out  read codes
duty[6:0]                            out  strobe duty trim, two's complement
                                          (-64 to 63), moves the falling
                                          sampler's clock against the rising one's
gate, div_rst                        out  strobe gate, div2 and FIFO restart
zq_clk, zq_sel, zq_chop              out  ZQ sampler clock (clk_core / 8), sel,
                                          and the swap of the ZQ comparator's
                                          inputs
rclk, dq_rx[31:0]                    in   demux2 clock and outputs of eight bits
zq_q, dqs_stat                       in   ZQ decision, dqs_buf static output
rd_req, rd_pattern[1:0]              out  read request and pattern to the DRAM
busy, done                           out  sequencer status
===================================  ===  ===========================================

4  Register block
=================

The register block (argent_dq_regs) sits on the bus of section 3.3 with a
5-bit address. Fields not listed read as 0. The codes of addresses 4 to 8 and
17 to 19 can be written only while the sequencer is idle.

====  ====================  ==============  ============  ================================
Addr  Field                 Bits            Reset         Meaning
====  ====================  ==============  ============  ================================
0     start                 [0]             0             write 1 to start; reads 0
0     steps                 [4:1]           0xF           ZQ [1], trims [2], eye search
                                                          [3], marker [4]
0     polarity              [6:5]           0             strobe polarities searched: 0
                                                          both, 1 normal, 2 inverted
0     read_pattern          [8:7]           1             pattern on rd_burst: 0 PRBS31,
                                                          1 marker and data, 2 PRBS7
0     check_prbs31          [9]             0             checker outside training: 0
                                                          PRBS7, 1 PRBS31
0     write_select          [11:10]         0             0 wdata, 1 PRBS7, 2 or 3 PRBS31
0     clear_counts          [12]            0             write 1 to clear; reads 0
1     busy, done, pass      [0], [1], [2]   0             read only; pass is done with no
                                                          flag in addresses 2 and 3
1     state                 [7:4]           0             read only, sequencer state
2     error                 [7:0]           0             flags of section 8.2; write 1
                                                          to clear
3     trim_error            [28:0]          0             DQ0 to DQ7 [7:0], DQS [8], ZQ
                                                          [9], rising and falling
                                                          sampler of DQ bit b [10+2b]
                                                          and [11+2b], duty loop steps
                                                          [28:26]; write 1 to clear
4     pu, pd, zq_trim       [6:0], [13:8],  0             ZQ codes
                            [21:16]
5     trim                  [29:0]          0             DQ0 to DQ4, six bits each
6     trim                  [23:0]          0             DQ5 to DQ7 and DQS
7     vref, delay, inv      [5:0], [14:8],  0             read codes
                            [16]
7     duty                  [30:24]         0             duty trim, two's complement
8     lag                   [31:0]          0             word boundary, four bits a DQ
                                                          bit
9     timeout               [15:0]          1024          clk_core cycles without data
9     marker_limit          [31:16]         256           words searched for the marker
10    gate_delay            [7:0]           12            clk_core cycles from a read
                                                          request to the gate opening
10    settle_words          [11:8]          10            words discarded at each point
10    check_words           [15:12]         2             words checked at each point
10    zq_settle             [23:16]         64            clk_core cycles a ZQ trial
                                                          settles
11    vref_low, vref_high   [5:0], [13:8]   14, 42        Vref codes searched
12    eye_width             [7:0]           0             read only, widest window of
                                                          the eye search in delay codes
13    counts                [15:0],         0             read only, failed PRBS words,
                            [31:16]                       DQ0 and DQ1, up to address 16;
                                                          a word fails when either
                                                          sampler's check fails
17    sampler_trim          [29:0]          0             DQ0 to DQ2, ten bits each
18    sampler_trim          [29:0]          0             DQ3 to DQ5
19    sampler_trim          [19:0]          0             DQ6 and DQ7
====  ====================  ==============  ============  ================================

Ten settle words cover the FIFO's four core words, the word being gathered
with its capture register, the checker's own stage and its four words of
history, so a checked word never holds a bit from before a code change. A
PRBS word count saturates at 65535.

5  Electrical characteristics
=============================

The figures of sections 5 to 7 and 11 come from the clean-clone CI run of
commit 5974751 (``bash .ci/run``, recorded in runs/ci), unless the text names
another run. Its verdict was SIGNOFF OPEN, with every failure on the pending
list.

5.1  Lane
---------

At each corner the lane bench measures the blocks, builds the model, trains
the logic on the model in Icarus with PRBS31, and runs the transistor read and
write with the codes found. The read carries 254 bits of PRBS7 from a 40 ohm
DRAM driver with 40 ps edges. The strobe toggles through 16 UI of idle zeros
(DQ low) ahead of the marker word and the compared bits. The data are aligned
on the marker word and read at rclk less the setup and plus the hold time of
the kit's DFFHQNx1 flip-flop (55.7 and 69.2 ps), where both readings must
agree. Isolated transitions stepped by 4 ps against the strobe give the real
sampling instant.

===========================================  =======  ======  ======  =======  ======  =======
Figure                                       Limit    tt      ss_hot  ss_cold  ff_hot  ff_cold
===========================================  =======  ======  ======  =======  ======  =======
PRBS7 read errors in 254 bits                0        0       0       0        0       0
PRBS7 write errors in 254 bits               0        0       0       0        0       0
Read eye at the comparator output, mV diff.  ≥ 120    351     306     331      407     415
Read eye width, UI                           ≥ 0.55   0.75    0.80    0.79     0.86    0.84
Write eye at the DRAM pad, mV                ≥ 100    184     175     173      196     193
Write eye width, UI                          ≥ 0.6    0.91    0.88    0.90     0.91    0.90
Sampling instant from the eye centre, ps     ≤ 10     1.2     6.6     8.5      4.5     7.4
===========================================  =======  ======  ======  =======  ======  =======

A run of 254 bits proves no low error rate, and ngspice's devices are silent
in a transient, so error rates come only from the model (section 6.1).

.. figure:: plots/eyes_tt.png

   Read eye at the comparator output and write eye at the DRAM pad at tt,
   drawn by bench/eye_plot.py from the lane waveforms of the CI run that the
   plot's title names.

5.2  Driver and pad
-------------------

A segment's pull-up has a base of 70 fins and binary fingers of 4 to 280
fins, and its pull-down a base of 36 fins and six fingers of 1 to 40 fins,
each a fin or two above the sum below it, with 12000 ohm x fin in series on
the pad side. One segment at
DC (runs/r6_pullup_span) gives 210.7 ohm at full code at ss_cold and 518.4 ohm
for the base alone at ff_hot, so the pull-up spans 8.9 times.

The pad bench runs the logic's ZQ step and takes the six segments' impedance
as V/I with the pad at VDDQ/2. Return loss is the worst from 0.1 to 4 GHz
against 40 ohm over AC runs of the read pad with ODT on, biased from 0 V to the
read's high level (a DC solve of the DRAM driver into the ODT), and C_comp
comes from the run at the 0.175 V eye centre. The table is that of the CI
run named in section 5, before the pull-down of section 4.7 of the design
failures, which the next CI run replaces. The CI record keeps no codes, so the codes below are
those whose impedance in runs/r6_pullup_span equals each CI figure.

=============================  ========  =====  ======  =======  ======  =======
Figure                         Limit     tt     ss_hot  ss_cold  ff_hot  ff_cold
=============================  ========  =====  ======  =======  ======  =======
pu, pd code after ZQ                     47,23  64,40   114,32   20,17   28,12
Pull-up, ohm                   36 to 44  38.5   38.4    38.6     38.3    38.6
Pull-down, ohm                 36 to 44  39.5   39.3    39.5     38.7    38.7
Return loss with ODT, dB       ≥ 12      13.80  12.95   13.02    14.49   14.60
C_comp at the DQ pad, fF       ≥ 160     424    472     465      390     384
=============================  ========  =====  ======  =======  ======  =======

The ODT stays within 41.5 to 43.2 ohm of incremental resistance at the read's
high level (pad bench on the working tree of 2026-12-21, design failures,
section 4.7). Six pull-up segments have 6.1 to 12.5 ohm of
incremental resistance at VDDQ/2 against 40 ohm of V/I (runs/pullup_review,
incremental.py), so a driver holding a high level reflects.

5.3  Receiver and strobe path
-----------------------------

The comparator's rise is taken for 40 mVpp with 30 ps edges into two
samplers, and its hysteresis at 0.17 V, 0.13 V and vcal. The duty-cycle
distortion in the table is that of the CI run, with no duty trim, as the worst
code over four named mismatch seeds.

===============================  =====  =====  ======  =======  ======  =======
Figure                           Limit  tt     ss_hot  ss_cold  ff_hot  ff_cold
===============================  =====  =====  ======  =======  ======  =======
Comparator 20-80 % rise, ps      ≤ 35   20.9   24.5    19.1     23.0    16.7
Comparator hysteresis, mV        ≤ 1    2e-7   4e-7    2e-7     1e-7    2e-6
Delay line range, UI             ≥ 1    1.57   1.72    1.54     1.67    1.52
Largest delay step, ps           ≤ 4    2.42   2.58    2.24     2.71    2.54
Delay steps backwards            0      0      0       0        0       0
Duty-cycle distortion, ps        ≤ 3    6.2    15.2    8.9      5.2     4.9
===============================  =====  =====  ======  =======  ======  =======

The distortion is mismatch of the delay lines and clk_buf (design failures,
section 6.3). clk_buf now has a signed duty trim duty[6:0] on the clkb chain,
which read training sets (section 8.1). A higher code moves the rise of clkb,
and with it the falling sampler, earlier. The strobe bench judges the row at
the code that the loop picks on each of twelve named seeds. On working trees
of 2026-12-21 it read 1.44 ps (ff_hot) to 2.99 ps (tt) over the five corners,
against 8.44 to 19.62 ps at duty code 0 (design failures, section 6.5). The
trim adds 16.9 ps to the strobe path at tt.

5.4  Channel, logic and strobe gate
-----------------------------------

The SPICE ladder that the lane simulates loses 5.105 dB at 4 GHz, inside the
specification's 5 to 5.3 dB, and its through pulse differs from the FFT of the
S-parameters by 1.295 % of the peak, against 5 %. Its record
(runs/channel_ladder) gives near-end and far-end pulse errors of 3.43 and
3.80 %.

The logic bench closes the logic's loops in Icarus around model tables made
at tt in the same run. Its 11 scenarios (normal, short_line, both polarities,
both offset signs, rzq_open, rzq_short, trim_beyond_range, no_strobe and
reset) gave 0 failed checks and 0 unknown output bits after reset. The count
of examined bits (292) is a constant of the testbench, so logic_reset_checked
cannot fail yet. The strobe_gate bench at ss_cold stops and restarts the
strobe and saw 0 spurious and 0 missing clock edges and 0 div2 errors.

5.5  Receiver offsets and crossed corners
-----------------------------------------

The offset bench runs in CI at every corner on 30 named seeds, with every
transistor of rx_comp, the samplers, dqs_buf, the legs and zq_sense drawn at
15 mV sigma over the square root of its fins. The codes follow the logic's own
loops on each seed's decks: each DQ comparator at the floor of the mean of its
two samplers' flips, then each sampler at its own flip, the strobe comparator
through dqs_buf, and the ZQ loop plain and chopped. The residual is judged at
vcal and at both ends of the training window, through both samplers, with
hysteresis. The table gives its figures from the CI run of commit 95c1f4c
(runs/ci).

=======================================  ========  =====  ======  =======  ======  =======
Figure                                   Limit     tt     ss_hot  ss_cold  ff_hot  ff_cold
=======================================  ========  =====  ======  =======  ======  =======
Receiver offset after trim, worst, mV    ≤ 10      1.67   2.51    2.04     2.16    1.28
Strobe comparator offset, worst, mV      ≤ 3       0.63   1.05    0.51     1.07    0.56
Impedance error after ZQ, worst, %       ≤ 10      4.49   4.65    4.86     5.78    8.83
Untrimmed offset sigma, mV               ≥ 0.5     4.37   4.82    4.19     4.74    4.17
Seeds                                    ≥ 30      30     30      30       30      30
=======================================  ========  =====  ======  =======  ======  =======

At the eight crossings of supply and passive spread that the locked corners
leave out (make crossed, runs/crossed), the legs, the Vref DAC and the
comparator meet their bounds. With fast devices and the resistors at 1.2 the
comparator shows at most 4.5e-6 mV of hysteresis and rises in 16.1 to 25.0 ps
(runs/crossed/comparator.txt).

6  Model and IBIS agreement
===========================

6.1  Model
----------

The model (argent_dq/model.py) takes leg, ZQ node, Vref, comparator, sampler
and strobe tables from block simulations at the same corner. It superposes
pulse responses of the channel and its neighbours up to the comparator input,
applies the comparator's large-signal transfer and pole, and samples at the
sampler's decision instant. Beyond the input at which the comparator's output
reaches 80 % of its saturated level, the input pair's summation node keeps
moving while the output stays put, so a fall from a high level comes late. The
model therefore holds the input's excess beyond these two knees and releases it
with a time constant fitted, together with the pole, to the comparator's step
response. Its statistical eye at BER 1e-12 takes the
comparator's input-referred noise from a .noise run of rx_comp at the corner
(noise_mv, 1.10 to 1.77 mV rms over the corners in the CI run of commit 95c1f4c), and assumes
1 ps rms of jitter and 10 mV peak of supply noise on the strobe path, which are
stated and not simulated. The first four rows below
compare its pattern eye with the lane on the same bits.

========================================  ===========  =====  ======  =======  ======  =======
Figure                                    Limit        tt     ss_hot  ss_cold  ff_hot  ff_cold
========================================  ===========  =====  ======  =======  ======  =======
Read eye height error, %                  ≤ 20         7.8    0.9     6.5      2.2     2.1
Read eye width error, %                   ≤ 20         1.0    9.7     9.9      1.8     4.7
Write eye height error, %                 ≤ 20         9.2    7.7     9.0      7.6     10.0
Write eye width error, %                  ≤ 20         3.4    0.9     4.3      2.6     1.7
Model read eye, mV                        ≥ 120        378    303     352      416     424
Model read eye width, UI                  ≥ 0.55       0.76   0.88    0.87     0.88    0.88
Model write eye, mV                       ≥ 100        201    188     188      211     213
Model write eye width, UI                 ≥ 0.6        0.88   0.88    0.86     0.89    0.88
Read margin at BER 1e-12, UI (estimate)   stretch 0.3  0.200  0.248   0.237    0.291   0.298
========================================  ===========  =====  ======  =======  ======  =======

6.2  IBIS
---------

The ibis bench reads the IBIS file (section 10) with the parser of
pyibis-ami, which found 0 errors, and runs it against the transistors on 127
PRBS7 bits: the write from ser4 and dq_tx against the IBIS driver, and the
read into the pad, ESD, ODT and comparator input against the ODT model.

=================  ===========  =====  ======  =======
Error, %           Limit        tt     ss_hot  ff_cold
=================  ===========  =====  ======  =======
Write eye height   ≤ 20         1.47   1.88    1.15
Write eye width    ≤ 20         0.86   0       1.71
Read eye height    ≤ 20         0.41   0.61    0.22
Read eye width     ≤ 20         0      0       0
=================  ===========  =====  ======  =======

Eye widths are resolved to 1/128 UI, so a width error below 0.9 % reads as
zero.

7  Timing and energy
====================

7.1  Read timing budget
-----------------------

The read eye must stay 0.55 UI (69 ps) wide at the comparator output. The
first three items close the eye and the last four set the sampling margin that
training must centre.

===================================================  ======  ==========================================
Item                                                 Budget  Measured
===================================================  ======  ==========================================
Channel ISI, reflections and crosstalk at the pad    36 ps   printed by the lane (read_pad_eye_ui), not
                                                             kept in the CI record
Comparator bandwidth and output skew                 14 ps   printed by the comparator deck
                                                             (added_closure_ps), not kept in the record
Vref step and model error in the trained Vref        2 ps    not measured on its own
Strobe duty-cycle distortion                         3 ps    1.44 to 2.99 ps at the trained code
Delay-line half step                                 2 ps    1.1 to 1.4 ps
Trained sampling error at the decision instant       10 ps   1.2 to 8.5 ps
Strobe against data path for a 10 mV supply step     3 ps    missed, open as review_d4_strobe_supply
===================================================  ======  ==========================================

The whole closure shows in the read eye width at the comparator output, 0.75
to 0.86 UI (section 5.1). A lane run at tt trained at 0.700 V and run at
0.680 V (design review, finding E6) read 0 errors in 254 bits, but put the
sampling instant 15.0 ps (rising sampler) and 12.6 ps (falling) from the eye
centre.

7.2  Energy per bit
-------------------

The specification sets no limit, so the rows are printed only. The
termination alone costs about 0.38 pJ/bit at 0.7 V and half ones.

==============  =====  ======  =======  ======  =======
Energy, pJ/bit  tt     ss_hot  ss_cold  ff_hot  ff_cold
==============  =====  ======  =======  ======  =======
Read            0.106  0.086   0.074    0.160   0.139
Write           0.403  0.359   0.365    0.445   0.442
==============  =====  ======  =======  ======  =======

8  Calibration and training
===========================

8.1  Normal sequence
--------------------

After reset every code is 0, oe and odt are low, and div2 and the FIFO are held
in reset. Software sets registers 9 and 10 and then writes start with the steps
to run. The reset Vref window of register 11, codes 14 to 42, lies inside the
comparator's full-gain window at every corner, with no hysteresis on the
mismatch seeds of the offset bench. The steps run in the order below.

1. The ZQ comparator is trimmed in cal with both inputs at VDDQ/4.
2. The pull-up replica is calibrated against RZQ (sel low) until zq_half
   crosses ref_quarter, once with zq_chop low and once with the comparator's
   inputs swapped (zq_chop high, decision inverted). pu is the floor of the
   mean of the two codes.
3. The pull-down replica is calibrated against a second pull-up replica at
   that code (sel high), plain and chopped in the same way. The codes go to
   every segment.
4. The nine receiver comparators are trimmed together in cal on ck_cal, with
   every sampler at code 0. A DQ comparator is searched once on its rising
   sampler's slots and once on its falling sampler's, and takes the floor of
   the mean of the two codes. A decision is the majority of one word, and the
   strobe comparator is read through dqs_buf's static output.
5. With the comparator codes held, the sixteen rising and then the sixteen
   falling samplers are trimmed to their own flips.
6. The eye search requests PRBS31 and steps Vref over the window, the strobe
   polarity and the 7-bit delay at duty code 0, discarding settle_words and
   checking check_words at each point. A point passes when both samplers of
   all eight bits pass. A window counts only when both its edges lie inside
   one polarity's scan. The Vref code and polarity of the widest window are
   kept, and its width goes to register 12.
7. At that Vref and polarity the delay is scanned again on the rising
   samplers alone, up to the end of their run of passing codes that holds
   the eye search's centre. The run spans r0 to r1 and must not reach code 0
   or 127.
8. At delay r0 the duty code steps one code at a time from 0 on the falling
   samplers of all eight bits. If they pass at 0, it steps up while they
   pass and a_early is the last passing code. If they fail, it steps down
   until they pass and a_early is the first passing code.
9. At delay r1 the same search runs the other way, down while they pass or
   up until they pass, and gives a_late. The duty code is set to
   floor((a_early + a_late) / 2) and the delay to floor((r0 + r1) / 2).
10. After a 64-cycle gap the marker word (0xB5C3) sets each bit's word
    boundary. The marker follows at least 64 idle zeros, and the first 1
    after them marks its place.

The sequence ends with done high, and pass high if no flag is set. Every code
search checks both end codes first, bisects only when they differ, and settles
on the first code past the crossing. The strobe gate opens gate_delay cycles
after a read request, inside the driven static preamble, and shuts as soon as
the request falls. div2 and the FIFO stay in reset while it is shut, so an
undriven strobe makes no clock edge past the gate. Read data must follow at
least 16 UI of toggling strobe, because the strobe path is several UI longer
than the data path and its first edges settle. With a static preamble alone,
the first bits of a burst are not captured at ss_hot.

8.2  Error cases
----------------

A step that cannot succeed ends the sequence with a flag in register 2, done
high and pass low, and no later step runs. The table gives each flag and the
logic bench scenario that raises it.

===  ==================  ===========================================  =================
Bit  Flag                Cause and codes left                         Scenario
===  ==================  ===========================================  =================
0    ZQ trim end         The ZQ comparator reads the same at both     none
                         trim ends. trim_error[9] is set.
1    Pull-up ends        The pull-up search reads the same at codes   rzq_open,
                         0 and 127 (RZQ open or shorted). pu is set   rzq_short
                         to 0 and pd is not searched.
2    Pull-down ends      The same for the pull-down. pd is set to 0.  none
3    Receiver trim end   An offset lies beyond the trim range.        trim_beyond_range,
                         trim_error[8:0] marks the comparators and    sampler_beyond_range
                         trim_error[25:10] the samplers, whose trims
                         stay at the end code.
4    Read time-out       No word arrives for timeout cycles in the    no_strobe
                         trim, the eye search or the marker search.
5    No eye              No point of the eye search passes on all     none
                         eight bits.
6    No marker           The marker is not found in marker_limit      none
                         words.
7    Duty edge           The rising samplers fail at the eye          duty_beyond_range
                         search's centre or their run reaches code
                         0 or 127 (trim_error[26]), or a duty search
                         at r0 (trim_error[27]) or at r1
                         (trim_error[28]) reaches +63 or -64 with
                         no change of decision. duty is left at 0 and
                         the delay at floor((r0 + r1) / 2), or at the
                         eye search's centre when it fails.
===  ==================  ===========================================  =================

9  Wire-load study
==================

Nothing analog is drawn, so {cwire} stands in for the wiring. The study
reruns every bench at every corner with it doubled (make wire2x, runs/wire2x)
on commit 726f145, whose CI figures equal those of section 5. No row that
meets its limit at 1x misses it at 2x. The rows that moved most are below. The
write eyes, the model's write figures, the energies and the delay-line range
moved by less than 2 % of their value or 1 point of error, and the error
counts, the channel, logic and strobe gate rows, the impedances and the
hysteresis did not move.

=========================  ======  ==============  ==============  ===============
Row                        Limit   Range at 1x     Range at 2x     Largest change
=========================  ======  ==============  ==============  ===============
read_eye_height, mV        ≥ 120   305.8 to 415.5  279.6 to 414.8  -51.1 (ss_cold)
read_eye_width, UI         ≥ 0.55  0.750 to 0.859  0.648 to 0.859  -0.141 (ss_cold)
model_read_height, %       ≤ 20    0.9 to 7.8      1.2 to 15.0     +8.5 (ss_cold)
model_read_width, %        ≤ 20    1.0 to 9.9      1.8 to 10.8     +6.6 (tt)
read_sample_centring, ps   ≤ 10    1.2 to 8.5      1.3 to 7.2      -3.3 (ff_hot)
model_read_eye_height, mV  ≥ 120   303.1 to 424.1  306.3 to 430.4  -30.5 (ss_cold)
model_read_eye_width, UI   ≥ 0.55  0.758 to 0.883  0.680 to 0.883  -0.188 (ss_cold)
model_read_margin, UI      ≥ 0.3   0.200 to 0.298  0.127 to 0.297  -0.110 (ss_cold)
model_read_eye_wire2x, mV  none    306.3 to 430.4  304.1 to 429.8  -33.7 (ss_cold)
comparator_rise, ps        ≤ 35    16.7 to 24.5    17.2 to 25.8    +1.3 (ss_hot)
strobe_delay_step, ps      ≤ 4     2.24 to 2.71    2.37 to 2.80    +0.20 (ff_cold)
strobe_duty, ps            ≤ 3     4.9 to 15.2     4.6 to 23.1     +8.0 (ss_hot)
return_loss, dB            ≥ 12    12.95 to 14.60  12.73 to 14.34  -0.26 (ff_hot)
pad_capacitance, fF        ≥ 160   384.1 to 472.0  396.9 to 484.8  +13.3 (ss_cold)
=========================  ======  ==============  ==============  ===============

The model bench of every CI run also remeasures the comparator's step, the
pad's admittance and the driver's edges with cwire doubled, and prints the
eyes with the codes trained at 1x. These stretch rows have no limit.

=============================  =====  ======  =======  ======  =======
Model eye at 2x wire load, mV  tt     ss_hot  ss_cold  ff_hot  ff_cold
=============================  =====  ======  =======  ======  =======
Read                           374    306     352      415     430
Write                          200    187     187      211     212
=============================  =====  ======  =======  ======  =======

10  IBIS model
==============

ibis/argent_dq.ibs is generated by bench/ibis_build.py (make ibis) from
transistor decks, and CI rebuilds it and holds it equal to the committed copy.
Its typ, min and max columns come from tt, ss_hot and ff_cold with the ZQ codes
of each corner. The DQ pin's [Model Selector] offers argent_dq_drv for writes
(Model_type I/O) and argent_dq_odt for reads (Model_type Input, ODT as clamp
tables). Vinl and Vinh (0.1191 and 0.2521 V) are the ends of the Vref range at
tt. The tables are at the die pad, so [Package] is zero. The keywords are taken
as follows.

=======================  ====================================================
Keyword                  Source
=======================  ====================================================
[Pullup], [Pulldown]     DC sweep of dq_drv with the driver high and low, less
                         the driver off, 97 rows from -0.75 to 1.5 V
Clamps of argent_dq_drv  the same sweep with the driver off
Clamps of argent_dq_odt  the same sweep with ODT on at the ZQ pull-down code
C_comp                   slope of Im(Y) against omega from 1 to 4 GHz, pad at
                         0.175 V, driver low (argent_dq_drv) or ODT on
                         (argent_dq_odt)
V-t tables               ser4, dq_tx, pad and comparator into 50 ohm to ground
                         and to VDDQ, 151 rows 2 ps apart
[Ramp]                   20 to 80 % of those edges
=======================  ====================================================

The file gives the C_comp values below. Those of argent_dq_odt equal the CI
pad bench's C_comp at the same corners.

=============  ========  ============  =============
C_comp, fF     typ (tt)  min (ss_hot)  max (ff_cold)
=============  ========  ============  =============
argent_dq_drv  400.0     436.8         369.1
argent_dq_odt  408.3     447.5         376.9
=============  ========  ============  =============

11  Simulation cost
===================

The CI run of commit 5974751 took 102 minutes of wall time and 547.5 CPU
minutes, against an aim of 60 minutes, a bound of 90 and a CPU budget of 180
(ci_wall_time and ci_cpu_budget in signoff/pending, design failures, sections
11.1 and 13.5). Its flow bench printed 110.5 CPU minutes. The table gives the
CPU minutes that each transistor bench printed in the CI run of commit
51fd719, three running side by side, whose benches the later run repeats with
the same figures.

=======  =====  ======  =======  ======  =======  =====
Bench    tt     ss_hot  ss_cold  ff_hot  ff_cold  Sum
=======  =====  ======  =======  ======  =======  =====
lane     24.9   22.8    24.8     28.8    31.4     132.8
model    5.8    5.3     4.8      4.3     4.7      25.0
strobe   4.7    5.1     5.9      5.3     4.1      25.2
pad      0.7    0.7     1.0      0.7     1.1      4.2
ibis     5.3    5.4                      5.3      16.1
=======  =====  ======  =======  ======  =======  =====

Most of the lane's time is its transistor read and write. Outside CI the
offset bench took 3506 s of ngspice CPU at tt (runs/offset), and the wire-load
study 200.2 CPU minutes at 2x (runs/wire2x).

12  Planted faults
==================

signoff plants each fault in a copy of the project and reruns the row that it
must turn from met to missed. The CI run caught three. The outcomes are those
of the trial runs in runs/faults.

=====================  =======================================  ======================  ====================================
Fault                  Slip                                     Row                     Outcome
=====================  =======================================  ======================  ====================================
vref_top_decimal       vref_dac's top resistor a decade low     model_read_eye_height   the row fails at tt, ss_cold and
                                                                                        ff_cold (about -330 mV), but the
                                                                                        bench stops first at ss_hot and
                                                                                        ff_hot, so the fault is not
                                                                                        caught (listed miss in
                                                                                        signoff/pending)
zq_quarter_extra_zero  zq_sense's upper reference resistor      model_read_eye_width    caught, 0 to 0.46 UI
                       ten times high
sampler_input_fins     sampler input pair 80 fins, not 8        comparator_rise         caught, 42.5 to 56.4 ps
search_top_end_check   code search without its top-end check    logic_bench             caught, 4 failed checks
=====================  =======================================  ======================  ====================================

The layout fault flow_cts_repair_skipped sets SKIP_CTS_REPAIR_TIMING in the
flow's configuration, which drops the only hold repair of this flow. It runs
only in a release run, because one flow run costs about 110 CPU minutes, and
stands in signoff/pending as fault_layout_release. Its trial on a copy
(runs/faults/flow_cts_repair_skipped.md) completed the flow and gave a hold
slack of -53.65 ps at the slow corner and -30.79 ps at the fast one.

13  OpenROAD flow of the logic
==============================

The logic goes through the stock ORFS flow of the asap7 platform with the
settings of logic/flow/config.mk and the constraints of
logic/flow/constraint.sdc, by bench flow (`make flow`). Synthesis uses the slow
Liberty, and the flow repairs at the slow and fast Liberty with a 15 ps hold
margin. The floorplan is at 35 % utilisation and a placement density of 0.45,
with one site of padding beside every cell so that pin access treats each cell
alone, and routing uses M2 to M7. The constraints are in ps and fF with a 5 %
derate and 10 ps of clock uncertainty. clk_core (500 MHz), clk_mid (1 GHz) and
clk_fast (2 GHz) come from one source with aligned rising edges. rclk (2 GHz)
has no fixed phase to them and crosses to clk_core through the Gray-pointer
FIFO, whose paths are bounded at one rclk period one way and one core period
the other.

The figures below come from `signoff sim signoff/argent_dq.toml flow` on
commit 8cc7004 (runs/flow). Slack is timed on the final database with its
extracted parasitics, once at each Liberty corner.

==============================  ==========  ==========  =====
Figure                          slow        fast        Limit
==============================  ==========  ==========  =====
Worst setup slack, ps           2.48        224.58      ≥ 0
Worst hold slack, ps            47.04       15.38       ≥ 0
Router violations               0                       0
Logic instances                 20,376
==============================  ==========  ==========  =====

The run took 112.2 CPU minutes and 34.7 minutes of wall time on four threads,
102.1 CPU minutes of it in detailed routing (design failures, section 13.5).
The worst setup path runs from the FIFO's gathering phase to the capture
enable of its partial word, at 2 GHz. The instance count leaves out taps and
fillers. The routed logic is shown below.

.. image:: plots/flow_routed.png
   :width: 50 %

14  Read at 10 Gb/s
===================

The read was run on transistors at 10 Gb/s at ss_hot and ss_cold as the
stretch target `make lane_10g` (runs/lane_10g, commit 8cc7004). At each corner
the block tables, the model and the logic's training were made at 10 Gb/s,
with a UI of 100 ps, the strobe at 5 GHz and quarter-rate clocks at 2.5 GHz.
The write was not run at this rate. The table gives the figures of that run.

============================================  ========  =======
Figure                                        ss_hot    ss_cold
============================================  ========  =======
Read errors, of 254 PRBS7 bits                0         0
Read eye at the comparator output, mV         257.0     303.3
Read eye width at the comparator output, UI   0.711     0.703
Sampling instant from the eye centre, ps      5.5       9.3
Model read eye height error, %                2.0       14.4
Model read eye width error, %                 16.5      18.9
============================================  ========  =======

A run of 254 bits proves no low error rate. signoff prints the stretch row
prbs_read_10g as not measured, because CI does not run this target.
