| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the read run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| PRBS7 write errors, serialiser inputs to DRAM pad, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the write run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| Read eye height at the comparator output, differential | at least 120 | 292.97 | mV | ss_hot | 292.97 | 397.97 | met on the schematic |
| Read eye width at the comparator output | at least 0.55 | 0.73438 | UI | ss_cold | 0.73438 | 0.84375 | met on the schematic |
| Write eye height at the DRAM pad | at least 100 | 156.55 | mV | ss_cold | 156.55 | 181.62 | met on the schematic |
| Write eye width at the DRAM pad | at least 0.6 | 0.875 | UI | ss_hot | 0.875 | 0.89844 | met on the schematic |
| Model read eye height against the transistor lane | at most 20 | 10.919 | % | tt | 3.2718 | 10.919 | met on the schematic |
| Model read eye width against the transistor lane | at most 20 | 20.213 | % | ss_cold | 0.97087 | 20.213 | missed on the schematic |
| Model write eye height against the transistor lane | at most 20 | 19.742 | % | ss_cold | 15.631 | 19.742 | met on the schematic |
| Model write eye width against the transistor lane | at most 20 | 2.6549 | % | ss_cold | 0 | 2.6549 | met on the schematic |
| Distance from the trained sampling instant to the centre of the transistor read eye | at most 10 | 9.6964 | ps | ss_cold | 2.0316 | 9.6964 | met on the schematic |
| Read energy per bit from the slice supply | no limit | 0.11151 | pJ/bit | tt | 0.078199 | 0.16819 | measured on the schematic (stretch) |
| Write energy per bit from the slice supply | no limit | 0.40268 | pJ/bit | tt | 0.35861 | 0.4451 | measured on the schematic (stretch) |
| PRBS7 read errors at 10 Gb/s on transistors, slow corners | at most 0 |  | bits |  |  |  | not measured (stretch) |
| Pull-up impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 39.519 | ohm | ff_hot | 39.519 | 39.833 | met on the schematic |
| Pull-down impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 39.226 | ohm | ff_hot | 39.226 | 39.82 | met on the schematic |
| Return loss at the DQ pad with ODT on, worst from 0.1 to 4 GHz, 40 ohm reference | at least 12 | 12.841 | dB | ss_hot | 12.841 | 14.539 | met on the schematic |
| C_comp at the DQ pad, which holds the 200 fF pad and ESD | at least 160 | 376.87 | fF | ff_cold | 376.87 | 447.46 | met on the schematic |
| Comparator 20-80 % output rise, 40 mVpp input with 30 ps edges, sampler load | at most 35 | 25.196 | ps | ss_hot | 16.306 | 25.196 | met on the schematic |
| Comparator hysteresis, slow DC sweep up and down | at most 1 | 3.55e-06 | mV | ss_cold | 3.28e-07 | 3.55e-06 | met on the schematic |
| Receiver input offset after trim, hysteresis included, worst seed | at most 10 |  | mV |  |  |  | not measured |
| Strobe comparator input offset after trim, hysteresis included, worst seed | at most 3 |  | mV |  |  |  | not measured |
| Driver impedance error from 40 ohm after ZQ calibration, both legs, worst seed | at most 10 |  | % |  |  |  | not measured |
| Mismatch seeds run, threshold sigma 15 mV on one fin, divided by the square root of fins | at least 30 |  | seeds |  |  |  | not measured |
| Untrimmed offset sigma over the seeds, which shows that mismatch acts | at least 0.5 |  | mV |  |  |  | not measured |
| Delay line range, code 0 to full scale | at least 1 | 1.5154 | UI | ff_cold | 1.5154 | 1.7217 | met on the schematic |
| Largest single fine step of the delay line | at most 4 | 2.7123 | ps | ff_hot | 2.237 | 2.7123 | met on the schematic |
| Delay line steps that go backwards | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Duty-cycle distortion at the sampler clocks, 4 GHz strobe at the pads, worst code, 3 mV of offset either way at the strobe comparator | at most 3 | 15.181 | ps | ss_hot | 5.5143 | 15.181 | missed on the schematic |
| Insertion loss of the DQ channel at 4 GHz, 40 ohm reference | at least 5, at most 5.3 | 5.105 | dB | tt | 5.105 | 5.105 | met |
| SPICE channel pulse response against the FFT of its S21, largest error over the peak | at most 5 | 1.295 | % | tt | 1.295 | 1.295 | met |
| Model read eye height at the comparator output, the pattern of the lane run | at least 120 | 307.19 | mV | ss_hot | 307.19 | 417.22 | met on the schematic |
| Model read eye width at the comparator output, the pattern of the lane run | at least 0.55 | 0.8125 | UI | tt | 0.8125 | 0.88281 | met on the schematic |
| Model write eye height at the DRAM pad, the pattern of the lane run | at least 100 | 186.67 | mV | ss_hot | 186.67 | 210.68 | met on the schematic |
| Model write eye width at the DRAM pad, the pattern of the lane run | at least 0.6 | 0.85938 | UI | ss_cold | 0.85938 | 0.89062 | met on the schematic |
| Read timing margin at BER 1e-12, model estimate with its stated noise and jitter | at least 0.3 | 0.22452 | UI | tt | 0.22452 | 0.29705 | missed on the schematic (stretch) |
| Model read eye height with every wire load doubled | no limit | 384.09 | mV | tt | 303.89 | 417.08 | measured on the schematic (stretch) |
| Model write eye height with every wire load doubled | no limit | 197.67 | mV | tt | 185.06 | 210.59 | measured on the schematic (stretch) |
| Errors from an independent IBIS parser reading the generated file | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| IBIS write eye height against the transistor lane | at most 20 | 1.9289 | % | ss_hot | 1.0608 | 1.9289 | met on the schematic |
| IBIS write eye width against the transistor lane | at most 20 | 0.88496 | % | ss_hot | 0.86207 | 0.88496 | met on the schematic |
| IBIS read eye height at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0.37528 | % | ss_hot | 0.22755 | 0.37528 | met on the schematic |
| IBIS read eye width at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0.88496 | % | tt | 0 | 0.88496 | met on the schematic |
| Failed checks of the self-checking logic bench around the model | at most 0 | 1 | checks | tt | 1 | 1 | missed on the schematic |
| Scenarios run, among them a calibration that can't succeed | at least 6 | 15 | scenarios | tt | 15 | 15 | met on the schematic |
| Output bits unknown after reset, Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Output bits that the reset test examined | at least 1 | 373 | bits | tt | 373 | 373 | met on the schematic |
| Worst setup slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 15.49 | ps | tt | 15.49 | 15.49 | met |
| Worst hold slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 18.69 | ps | tt | 18.69 | 18.69 | met |
| Router violations in the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Sampler clock edges that pass the strobe gate while the strobe stops and restarts | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| Strobe edges of the restart preamble and burst that never reach the sampler clocks | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| div2 output edges out of phase after the restart | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| Error flags of the training behind the lane run, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the training behind the model run, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the ZQ run behind the pad figures, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the ZQ run behind the IBIS comparison, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
