# wincmp: narrow mirror pushes the threshold input into triode

In the first sizing of the high comparator the PMOS mirror was 1 um by 1 um. The comparator tripped about 17 mV below vwin_hi in both directions and showed only 1 to 2 mV of hysteresis at tt.

At 5 uA the 1 um PMOS diode needed 0.72 V of gate drive, which put its drain at 0.48 V while the pair's tail sat at 0.41 V. The vwin_hi input device ran at a drain-source voltage of 70 mV, in triode, and carried less current than the vctrl device at equal gates.

The mirror was widened to 4 um, which lifts the diode node to about 0.64 V and keeps both input devices saturated. The mirror ratio and the hysteresis current were then set to centre the hysteresis on the threshold.

Run: explore/wtt/win.sp and explore/ott/op.sp, tt.
