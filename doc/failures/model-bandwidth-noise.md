# Model peaking read the loop's own noise

On the parameter files of the model bench (schematic, resized DCO), the bandwidth run gave 1.66 dB of peaking at tt (N = 5) and 1.98 dB at ff (N = 9), over the 1.5 dB row, while the z-domain design gives 0.89 dB. The gains of one sweep were not a smooth curve. At ff and N = 5 they read +1.37, -0.41 and +0.93 dB at 0.25, 0.5 and 0.8 MHz, so the peaking figure was the largest of several noisy readings.

The tone is 0.4 TDC steps (about 11 ps at tt) and was recorded over 32000 cycles, which was long enough when the DCO noise was the plan's 1 ps of period jitter. The measured DCO gives 1.3 to 1.5 ps and a high flicker corner, and its in-band wander near the low tones is of the order of the tone. A four times longer record (128000 cycles) only brought the spread down to about ±0.7 dB at 0.25 to 0.5 MHz, at four times the run time.

The run now keeps a twin of the loop with the same seeds and no modulation, and takes the transfer from the difference of the two outputs. The noise sources draw the same sequences in both, so their share cancels in the difference, while the noise still acts on the TDC in both loops as it does in lock. The twin is checked to be in step with the loop before the first tone. The curves are now smooth to about 0.1 dB, and the same files gave 0.80 dB at tt and 1.02 dB at ff.

The sweep with the design gains also stopped the whole bench at ff, because with 2.6 times the design fine gain the loop still passed 6.25 MHz, the highest tone, and no -3 dB point could be found. Higher tones (8.3 MHz up to a third of the reference) now follow when the last gain is still above -3 dB, so the usual sweep keeps its length.
