| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 read errors, pad to demultiplexer outputs, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the read run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| PRBS7 write errors, serialiser inputs to DRAM pad, 8 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits compared in the write run | at least 254 | 254 | bits | tt | 254 | 254 | met on the schematic |
| Read eye height at the comparator output, differential | at least 120 | 305.76 | mV | ss_hot | 305.76 | 415.47 | met on the schematic |
| Read eye width at the comparator output | at least 0.55 | 0.75 | UI | tt | 0.75 | 0.85938 | met on the schematic |
| Write eye height at the DRAM pad | at least 100 | 172.66 | mV | ss_cold | 172.66 | 196.21 | met on the schematic |
| Write eye width at the DRAM pad | at least 0.6 | 0.88281 | UI | ss_hot | 0.88281 | 0.91406 | met on the schematic |
| Model read eye height against the transistor lane | at most 20 | 7.7829 | % | tt | 0.86369 | 7.7829 | met on the schematic |
| Model read eye width against the transistor lane | at most 20 | 9.901 | % | ss_cold | 1.0417 | 9.901 | met on the schematic |
| Model write eye height against the transistor lane | at most 20 | 10.001 | % | ff_cold | 7.5857 | 10.001 | met on the schematic |
| Model write eye width against the transistor lane | at most 20 | 4.3478 | % | ss_cold | 0.88496 | 4.3478 | met on the schematic |
| Distance from the trained sampling instant to the centre of the transistor read eye | at most 10 | 8.5285 | ps | ss_cold | 1.2435 | 8.5285 | met on the schematic |
| Read energy per bit from the slice supply | no limit | 0.10612 | pJ/bit | tt | 0.074429 | 0.16044 | measured on the schematic (stretch) |
| Write energy per bit from the slice supply | no limit | 0.40319 | pJ/bit | tt | 0.35941 | 0.44495 | measured on the schematic (stretch) |
| PRBS7 read errors at 10 Gb/s on transistors, slow corners | at most 0 |  | bits |  |  |  | not measured (stretch) |
| Pull-up impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 38.265 | ohm | ff_hot | 38.265 | 38.634 | met on the schematic |
| Pull-down impedance after ZQ calibration, pad at VDDQ/2 | at least 36, at most 44 | 38.654 | ohm | ff_hot | 38.654 | 39.516 | met on the schematic |
| Return loss at the DQ pad with ODT on, worst from 0.1 to 4 GHz, 40 ohm reference | at least 12 | 12.95 | dB | ss_hot | 12.95 | 14.604 | met on the schematic |
| C_comp at the DQ pad, which holds the 200 fF pad and ESD | at least 160 | 384.12 | fF | ff_cold | 384.12 | 471.96 | met on the schematic |
| Comparator 20-80 % output rise, 40 mVpp input with 30 ps edges, sampler load | at most 35 | 24.535 | ps | ss_hot | 16.656 | 24.535 | met on the schematic |
| Comparator hysteresis, slow DC sweep up and down | at most 1 | 2.01e-06 | mV | ff_cold | 1.1e-07 | 2.01e-06 | met on the schematic |
| Receiver input offset after trim, hysteresis included, worst seed | at most 10 |  | mV |  |  |  | not measured |
| Strobe comparator input offset after trim, hysteresis included, worst seed | at most 3 |  | mV |  |  |  | not measured |
| Driver impedance error from 40 ohm after ZQ calibration, both legs, worst seed | at most 10 |  | % |  |  |  | not measured |
| Mismatch seeds run, threshold sigma 15 mV on one fin, divided by the square root of fins | at least 30 |  | seeds |  |  |  | not measured |
| Untrimmed offset sigma over the seeds, which shows that mismatch acts | at least 0.5 |  | mV |  |  |  | not measured |
| Delay line range, code 0 to full scale | at least 1 | 1.5154 | UI | ff_cold | 1.5154 | 1.7217 | met on the schematic |
| Largest single fine step of the delay line | at most 4 | 2.7123 | ps | ff_hot | 2.237 | 2.7123 | met on the schematic |
| Delay line steps that go backwards | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Duty-cycle distortion at the sampler clocks, 4 GHz strobe at the pads, worst code, 3 mV of offset either way at the strobe comparator | at most 3 | 15.163 | ps | ss_hot | 4.8741 | 15.163 | missed on the schematic |
| Insertion loss of the DQ channel at 4 GHz, 40 ohm reference | at least 5, at most 5.3 | 5.105 | dB | tt | 5.105 | 5.105 | met |
| SPICE channel pulse response against the FFT of its S21, largest error over the peak | at most 5 | 1.295 | % | tt | 1.295 | 1.295 | met |
| Model read eye height at the comparator output, the pattern of the lane run | at least 120 | 303.12 | mV | ss_hot | 303.12 | 424.09 | met on the schematic |
| Model read eye width at the comparator output, the pattern of the lane run | at least 0.55 | 0.75781 | UI | tt | 0.75781 | 0.88281 | met on the schematic |
| Model write eye height at the DRAM pad, the pattern of the lane run | at least 100 | 188.11 | mV | ss_hot | 188.11 | 212.77 | met on the schematic |
| Model write eye width at the DRAM pad, the pattern of the lane run | at least 0.6 | 0.85938 | UI | ss_cold | 0.85938 | 0.89062 | met on the schematic |
| Read timing margin at BER 1e-12, model estimate with its stated noise and jitter | at least 0.3 | 0.19954 | UI | tt | 0.19954 | 0.29825 | missed on the schematic (stretch) |
| Model read eye height with every wire load doubled | no limit | 374.01 | mV | tt | 306.32 | 430.37 | measured on the schematic (stretch) |
| Model write eye height with every wire load doubled | no limit | 199.87 | mV | tt | 186.53 | 211.67 | measured on the schematic (stretch) |
| Errors from an independent IBIS parser reading the generated file | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| IBIS write eye height against the transistor lane | at most 20 | 1.8765 | % | ss_hot | 1.1465 | 1.8765 | met on the schematic |
| IBIS write eye width against the transistor lane | at most 20 | 1.7094 | % | ff_cold | 0 | 1.7094 | met on the schematic |
| IBIS read eye height at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0.61441 | % | ss_hot | 0.22409 | 0.61441 | met on the schematic |
| IBIS read eye width at the controller pad, C_comp and ODT, against the transistors | at most 20 | 0 | % | tt | 0 | 0 | met on the schematic |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Scenarios run, among them a calibration that can't succeed | at least 6 | 11 | scenarios | tt | 11 | 11 | met on the schematic |
| Output bits unknown after reset, Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Output bits that the reset test examined | at least 1 | 292 | bits | tt | 292 | 292 | met on the schematic |
| Worst setup slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 2.48 | ps | tt | 2.48 | 2.48 | met |
| Worst hold slack after routing, slow and fast Liberty, 5 % derate | at least 0 | 15.38 | ps | tt | 15.38 | 15.38 | met |
| Router violations in the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Sampler clock edges that pass the strobe gate while the strobe stops and restarts | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| Strobe edges of the restart preamble and burst that never reach the sampler clocks | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
| div2 output edges out of phase after the restart | at most 0 | 0 | edges | ss_cold | 0 | 0 | met on the schematic |
