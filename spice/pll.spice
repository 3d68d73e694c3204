.subckt pll ref_in clk_out ref_pfd fb_pfd vctrl band4 band3 band2 band1 band0 pfd_rst pre_en pre_enb
+ bias_en above below vdd vss

* bias, with the V/R branch's op-amp
xbias ibias_div ibias_c2c ibias_out ibias_win ibias_rep ibias_dump ibias_vr icp itail vpre vcm vwin_hi
+ vwin_lo vr_fb vr_gate bias_en vdd vss bias
xvr vwin_lo vr_fb vr_gate ibias_vr vdd vss pump_amp

* edge buffers: every user of ref and fb takes a branch after them
xebr ref_in ref_pfd vdd vss edgebuf
xebf fb fb_pfd vdd vss edgebuf

* phase detector, pump with its replica and dump-node op-amps, filter
xpfd ref_pfd fb_pfd pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl icp dump dgate vbp vrep vdd vss pump
xrep vrep vctrl vbp ibias_rep vdd vss pump_amp
xdump dump vctrl dgate ibias_dump vdd vss pump_amp
xlf vctrl vpre pre_en pre_enb vdd vss filter

* oscillator: core, coil with its centre tap on vdd, bank and varactors
xvco outp outn itail band4 band3 band2 band1 band0 vdd vss vco
xcoil outp outn vdd vss coil
xbank outp outn vctrl band4 band3 band2 band1 band0 vdd vss bank

* feedback divider and output buffer, both AC-coupled from the tank
xdiv outp outn vcm fb ibias_div ibias_c2c vdd vss divider
xout outp outn vcm clk_out ibias_out vdd vss outbuf

* control window
xwin vctrl vwin_hi vwin_lo above below ibias_win vdd vss wincmp
.ends pll
