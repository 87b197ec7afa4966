# Noise spectra

flat.txt has the layout that ngspice's wrdata writes for onoise_spectrum and
inoise_spectrum of a .noise run: frequency and output density, then frequency
and input-referred density, in V/rtHz. It holds 101 points, 20 a decade from
1 MHz to 100 GHz, with a flat 10 nV/rtHz at the output and 2 nV/rtHz at the
input, a gain of 5. It was written by numpy (logspace(6, 11, 101)).
