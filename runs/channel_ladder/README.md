# Channel ladder against its S-parameters

## 1 Check

The lane simulates the SPICE ladder in build/channel/dq_channel.spice, so the
channel bench measures that netlist. Its insertion loss at 4 GHz comes from an
AC run with every port on 40 ohm. Its through, near-end and far-end pulses are
compared with the FFT of the scikit-rf network's S-parameters. The error is
the largest difference over the span, as a percentage of the reference peak.
The crosstalk pulses drive neighbour n1 and read the DQ line at the controller
end (NEXT) and the DRAM end (FEXT).

## 2 Result

The table gives the figures of the ladder before and after the repair. Each
row was made with the command in section 3.

| Ladder | Cells | Loss at 4 GHz (dB) | Through error (%) | NEXT error (%) | FEXT error (%) |
|---|---|---|---|---|---|
| Before (commit 488273f) | 6 ps | 5.122 | 2.28 | 9.61 | 18.94 |
| Dielectric branches on the mutual capacitors | 6 ps | 5.117 | 2.33 | 10.45 | 9.97 |
| Branches as above at 3 ps, five skin and five dielectric branches | 3 ps | 5.105 | 1.30 | 3.43 | 3.80 |

The scikit-rf figure is 5.154 dB in every case, and the specification's band
is 5.0 to 5.3 dB.

The far-end error had a cause of its own. The reference scales the whole
Maxwell capacitance matrix by the Djordjevic-Sarkar dispersion, but the ladder
put every dielectric branch between a line and ground and left the mutual
capacitors lossless. The capacitive coupling of the ladder then fell by about
tan delta times g(f), near 1.6 % at 4 GHz. On the 40 mm board, where inductive
and capacitive coupling are equal, that small imbalance produced far-end
crosstalk that the reference does not have. Each capacitor, to ground and
between lines, now carries its own share of the dispersion.

The remaining error shrank with the cell length. At 6, 3 and 1.5 ps the
near-end error was 10.4, 5.9 and 2.5 % with the old fits, so it comes from the
lumped cells. Three dielectric branches also left the loss tangent 7 % low at
4 GHz, and the SPICE loss drifted below the model as the cells shrank (5.06 dB
at 1.5 ps). Five branches of each kind bring both fits within 1 % at 4 GHz.
The 3 ps ladder has 3516 elements in dq_channel, against 1443 before.

## 3 Commands

From the project root:

    make channel
    signoff sim signoff/argent_dq.toml channel

The before row measured, with the current bench, the netlist that
argent_dq/channel.py of commit 488273f writes. The middle row measured the
netlist of the current file with SPICE_CELL_DELAY at 6 ps and the earlier
corner lists (four skin corners at 0.05, 0.8, 6 and
60 GHz, three dielectric corners at 0.08, 0.9 and 11 GHz).
