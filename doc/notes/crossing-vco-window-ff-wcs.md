# Crossing ff_wcs: vco bench window shorter than three periods

At ff devices, -40 °C and 1.26 V with wcs passives, the vco bench ran all four band runs and then stopped while reading them, with "only 2 rising crossings between 1.4599e-08 and 1.5563e-08". That is the low control window of code 9. No row of the vco bench has a value at this crossing.

Every window is 3.1 periods of slow_period(code), which is 1 / (3.40 GHz - 20.5 MHz × code) and is meant to be a little longer than the band's period at the slowest corner. The bank's extraction adds wiring capacitance at the tank, and the top of the range fell by about 100 MHz against the schematic bank of the earlier crossing run (fmax_ghz 3.515 to 3.413 at ss_cold, 3.638 to 3.534 at ss_bcs). At this crossing code 9 ran at 3.105 GHz in that window, against the 3.216 GHz that slow_period assumes, so the window held 2.99 periods. Once the waveform is cut to the samples inside the window, two rising crossings remain. The tank itself was running, with 1.32 V peak to peak across outp and outn.

Rising crossings counted over each whole window of the same band runs give about 3.33 GHz for code 0 at the high control level and 2.77 GHz for code 31 at the low level. These are estimates from the waveforms, not the bench's figures, and would meet range_high and range_low by about 50 and 350 MHz. Every code from 8 to 15 ran 90 to 111 MHz below its slow_period frequency in the low window.

The bench was not changed. A slow_period about 150 MHz lower, or windows that hold three whole measured periods, would let the bench read this crossing.

Runs: tools/crossings.py at ff_wcs (vco bench, 298 CPU-s, stopped); band_00.txt and band_08.txt of that run read again with diavern.measure.crossings over whole windows.
