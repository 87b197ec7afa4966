| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the read run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| PRBS7 write errors, serialiser inputs to DRAM pad, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the write run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| Read eye height at the comparator output, differential | at least 120 | 294.56 | mV | ss_hot | 294.56 | 409.19 | met on the schematic |
| Read eye width at the comparator output | at least 0.55 | 0.73438 | UI | ss_cold | 0.73438 | 0.82812 | met on the schematic |
| Write eye height at the DRAM pad | at least 100 | 156.55 | mV | ss_cold | 156.55 | 181.62 | met on the schematic |
| Write eye width at the DRAM pad | at least 0.6 | 0.875 | UI | ss_hot | 0.875 | 0.89844 | met on the schematic |
| Model read eye height against the transistor lane | at most 20 | 8.2593 | % | ss_cold | 3.8336 | 8.2593 | met on the schematic |
| Model read eye width against the transistor lane | at most 20 | 15.957 | % | ss_cold | 2.8302 | 15.957 | met on the schematic |
| Model write eye height against the transistor lane | at most 20 | 19.742 | % | ss_cold | 15.631 | 19.742 | met on the schematic |
| Model write eye width against the transistor lane | at most 20 | 2.6549 | % | ss_cold | 0 | 2.6549 | met on the schematic |
| Distance from the trained sampling instant to the centre of the transistor read eye | at most 10 | 9.6085 | ps | ss_cold | 5.1717 | 9.6085 | met on the schematic |
| Read energy per bit from the slice supply | no limit | 0.11478 | pJ/bit | tt | 0.080273 | 0.17206 | measured on the schematic (stretch) |
| Write energy per bit from the slice supply | no limit | 0.40268 | pJ/bit | tt | 0.35861 | 0.4451 | measured on the schematic (stretch) |
| PRBS7 read errors at 10 Gb/s on transistors, slow corners | at most 0 |  | bits |  |  |  | not measured (stretch) |
| Pull-up impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 39.519 | ohm | ff_hot | 39.519 | 39.833 | met on the schematic |
| Pull-down impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 39.226 | ohm | ff_hot | 39.226 | 39.82 | met on the schematic |
| Return loss at the DQ pad with ODT on, worst from 0.1 to 4 GHz, 40 ohm reference | at least 12 | 12.841 | dB | ss_hot | 12.841 | 14.539 | met on the schematic |
| C_comp at the DQ pad, which holds the 200 fF pad and ESD | at least 160 | 376.87 | fF | ff_cold | 376.87 | 447.46 | met on the schematic |
| Comparator 20-80 % output rise, 40 mVpp input with 30 ps edges, sampler load | at most 35 | 25.196 | ps | ss_hot | 16.306 | 25.196 | met on the schematic |
| Comparator hysteresis, slow DC sweep up and down | at most 1 | 3.55e-06 | mV | ss_cold | 3.28e-07 | 3.55e-06 | met on the schematic |
| Receiver input offset after trim, hysteresis included, worst seed | at most 10 | 2.5117 | mV | ss_hot | 1.2751 | 2.5117 | met on the schematic |
| Strobe comparator input offset after trim, hysteresis included, worst seed | at most 3 | 1.0659 | mV | ff_hot | 0.509 | 1.0659 | met on the schematic |
| Driver impedance error from 40 ohm after ZQ calibration, both legs, worst seed | at most 10 | 7.9207 | % | ff_cold | 3.5088 | 7.9207 | met on the schematic |
| Mismatch seeds run, threshold sigma 15 mV on one fin, divided by the square root of fins | at least 30 | 30 | seeds | tt | 30 | 30 | met on the schematic |
| Untrimmed offset sigma over the seeds, which shows that mismatch acts | at least 0.5 | 4.1684 | mV | ff_cold | 4.1684 | 4.8171 | met on the schematic |
| Delay line range, code 0 to full scale | at least 1 | 1.5255 | UI | ff_cold | 1.5255 | 1.7291 | met on the schematic |
| Largest single fine step of the delay line | at most 4 | 3.2978 | ps | ff_hot | 2.9244 | 3.2978 | met on the schematic |
| Delay line steps that go backwards | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Duty-cycle distortion at the sampler clocks, 4 GHz strobe at the pads, worst code, 3 mV of offset either way at the strobe comparator | at most 3 | 2.9884 | ps | tt | 1.4367 | 2.9884 | met on the schematic |
| Insertion loss of the DQ channel at 4 GHz, 40 ohm reference | at least 5, at most 5.3 | 5.105 | dB | tt | 5.105 | 5.105 | met |
| SPICE channel pulse response against the FFT of its S21, largest error over the peak | at most 5 | 1.295 | % | tt | 1.295 | 1.295 | met |
| Model read eye height at the comparator output, the pattern of the lane run | at least 120 | 305.85 | mV | ss_hot | 305.85 | 435.56 | met on the schematic |
| Model read eye width at the comparator output, the pattern of the lane run | at least 0.55 | 0.83594 | UI | ss_hot | 0.83594 | 0.85156 | met on the schematic |
| Model write eye height at the DRAM pad, the pattern of the lane run | at least 100 | 186.67 | mV | ss_hot | 186.67 | 210.68 | met on the schematic |
| Model write eye width at the DRAM pad, the pattern of the lane run | at least 0.6 | 0.85938 | UI | ss_cold | 0.85938 | 0.89062 | met on the schematic |
| Read timing margin at BER 1e-12, model estimate with its stated noise and jitter | at least 0.3 | 0.20391 | UI | ss_hot | 0.20391 | 0.28074 | missed on the schematic (stretch) |
| Model read eye height with every wire load doubled | no limit | 410.63 | mV | tt | 303.83 | 435.5 | measured on the schematic (stretch) |
| Model write eye height with every wire load doubled | no limit | 197.67 | mV | tt | 185.06 | 210.59 | measured on the schematic (stretch) |
| Errors from an independent IBIS parser reading the generated file | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| IBIS write eye height against the transistor lane | at most 20 | 1.9289 | % | ss_hot | 1.0608 | 1.9289 | met on the schematic |
| IBIS write eye width against the transistor lane | at most 20 | 0.88496 | % | ss_hot | 0.86207 | 0.88496 | met on the schematic |
| IBIS read eye height at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0.37528 | % | ss_hot | 0.22755 | 0.37528 | met on the schematic |
| IBIS read eye width at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0.88496 | % | tt | 0 | 0.88496 | met on the schematic |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Scenarios run, among them a calibration that can't succeed | at least 6 | 18 | scenarios | tt | 18 | 18 | met on the schematic |
| Output bits unknown after reset, Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Output bits that the reset test examined | at least 1 | 380 | bits | tt | 380 | 380 | met on the schematic |
| Worst setup slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 59.64 | ps | tt | 59.64 | 59.64 | met |
| Worst hold slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 19.11 | ps | tt | 19.11 | 19.11 | met |
| Router violations in the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Sampler clock edges that pass the strobe gate while the strobe stops and restarts | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| Strobe edges of the restart preamble and burst that never reach the sampler clocks | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| div2 output edges out of phase after the restart | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| Error flags of the training behind the lane run, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the training behind the model run, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the ZQ run behind the pad figures, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
| Error flags of the ZQ run behind the IBIS comparison, error word in bits 0 to 7 and trim error word from bit 8 | at most 0 | 0 | flags | tt | 0 | 0 | met on the schematic |
