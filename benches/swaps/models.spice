* behavioural stand-ins for closing the loop block by block, fitted at tt (27 C, 1.2 V)

* edge buffer: threshold at mid-rail, output through the buffer's drive resistance
.subckt edgebuf_beh in out vdd vss
* 27 fF input, ac at 0.504 V into the edgebuf with 30 fF on its output
cin in vss 27f
bdrive drive vss v = 0.5*v(vdd,vss)*(1 + tanh(25*(v(in,vss) - 0.5*v(vdd,vss))))
* 27 ps edges into 30 fF (doc/notes/edgebuf-first-stage.md)
rout drive out 400
cout out vss 3f
.ends edgebuf_beh

* tri-state phase detector, rst high holds both outputs low
.subckt pfd_beh ref fb rst up upb dn dnb vdd vss
* 9 fF input, ac into the pfd's ref input
cref ref vss 9f
cfb fb vss 9f
ain [ref fb rst] [refd fbd rstd] pfd_in
* logic levels for 1.2 V
.model pfd_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ahigh high pfd_high
.model pfd_high d_pullup
aup high refd NULL clear upq upqb pfd_flop
adn high fbd NULL clear dnq dnqb pfd_flop
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
* the and gate carries the reset delay, so the pulse both outputs share is 220 ps
* (216 ps in the pump bench's hold transients, doc/notes/pfd-reset-path.md)
aboth [upq dnq] both pfd_and
.model pfd_and d_and(rise_delay=198p fall_delay=1p)
aclear [both rstd] clear pfd_or
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
aout [upq upqb dnq dnqb] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd_beh

* pump with its replica and dump amplifiers, the v/r branch and the bias block
.subckt pumpbias_beh up upb dn dnb vctrl ibias_div ibias_c2c ibias_out ibias_win itail vpre vcm vwin_hi
+ vwin_lo bias_en vdd vss
* 498 uA up, 496 uA down at 0.504 V (loop bench pump deck)
.param icp = 497u
bon on vss v = 0.5*(1 + tanh(20*(v(bias_en,vss) - 0.5*v(vdd,vss))))
bup vdd vctrl i = icp*v(on)*0.5*(1 + tanh(10*(v(up,upb))))*tanh(v(vdd,vctrl)/0.15)
bdn vctrl vss i = icp*v(on)*0.5*(1 + tanh(10*(v(dn,dnb))))*tanh(v(vctrl,vss)/0.15)
* switch drains and both amplifier inputs, ac at 0.504 V with the pump idle
cnode vctrl vss 220f

* rppd string: 0.25, 0.5, 0.65 and 0.75 of vdd, about 15k each tap
bhi hi_src vss v = 0.75*v(vdd,vss)*v(on)
bcm cm_src vss v = 0.65*v(vdd,vss)*v(on)
bpre pre_src vss v = 0.5*v(vdd,vss)*v(on)
blo lo_src vss v = 0.25*v(vdd,vss)*v(on)
rhi hi_src vwin_hi 11k
rcm cm_src vcm 15k
rpre pre_src vpre 15k
rlo lo_src vwin_lo 11k

* pmos mirror outputs into the consumers' diodes, off as the port nears vdd
bdiv vdd ibias_div i = 100u*v(on)*tanh(v(vdd,ibias_div)/0.2)
bc2c vdd ibias_c2c i = 20u*v(on)*tanh(v(vdd,ibias_c2c)/0.2)
bout vdd ibias_out i = 100u*v(on)*tanh(v(vdd,ibias_out)/0.2)
bwin vdd ibias_win i = 10u*v(on)*tanh(v(vdd,ibias_win)/0.2)
btail vdd itail i = 100u*v(on)*tanh(v(vdd,itail)/0.2)
.ends pumpbias_beh

* loop filter: ideal R and C1 and the preset gate
.subckt filter_beh vctrl vpre pre_en pre_enb vdd vss
* 19.5k and 8.0 pF as drawn in cells/src/filter.cell
r1 vctrl vz 19.5k
c1 vz vss 8p
* rppd and preset gate alone, 23 fF in the loop bench's filter ramp
cpar vctrl vss 23f
* about 2k through the gate while pre_en is high
bpre vctrl vpre i = v(vctrl,vpre)/2k*0.5*(1 + tanh(10*v(pre_en,pre_enb)))
.ends filter_beh

* oscillator: vco core, coil and bank as one phase integrator
.subckt osc_beh outp outn vctrl band4 band3 band2 band1 band0 itail vdd vss
+ params: sine=0 fnom=3.2e9
* band 12: 3.1991 GHz at 0.504 V and 89.5 MHz/V, pll.kvco_measured at +-50 mV,
* with the divider and output buffer on the tank; 20 MHz per code from the vco bench
.param f0 = 3.1991e9 v0 = 0.504 kvco = 89.5e6 fstep = 20e6
* varactor gates: 0.551 pF on vctrl in the kvco deck less the pump's 220 fF and the window's 11 fF
cvar vctrl vss 320f
* about one vgs at 100 uA, as the tail's diode
rtail itail vss 5k
bcode code vss v = u(v(band4,vss) - 0.5*v(vdd,vss))*16 + u(v(band3,vss) - 0.5*v(vdd,vss))*8
+ + u(v(band2,vss) - 0.5*v(vdd,vss))*4 + u(v(band1,vss) - 0.5*v(vdd,vss))*2 + u(v(band0,vss) - 0.5*v(vdd,vss))
* phase less fnom*time in cycles, one volt a cycle; held at zero in the operating point
bphase vss phase i = (time > 0 ? 1 : 0)*(f0 + kvco*(v(vctrl,vss) - v0) - fstep*(v(code,vss) - 12) - fnom)
cphase phase vss 1
rphase phase vss 1g
* sine=0: outp - outn carries that phase (for divider_beh), with no waveform at fnom
* sine=1: the tank's 0.274 V peak per side about vdd, loop bench at lock
bp outp vss v = v(vdd,vss) + (sine > 0.5 ? 0.274*sin(2*pi*(fnom*time + v(phase,vss))) : 0.5*v(phase,vss))
bn outn vss v = v(vdd,vss) - (sine > 0.5 ? 0.274*sin(2*pi*(fnom*time + v(phase,vss))) : 0.5*v(phase,vss))
.ends osc_beh

* divide by 32 straight from osc_beh's phase (sine=0)
.subckt divider_beh inp inn vcm fb ibias_div ibias_c2c vdd vss
+ params: fnom=3.2e9
* about 40 ps edges behind the last tspc stage's drive
bdrive drive vss v = 0.5*v(vdd,vss)*(1 + tanh(50*sin(2*pi*(fnom*time + v(inp,inn))/32)))
rout drive fb 300
cout fb vss 5f
rdiv ibias_div vss 5k
rc2c ibias_c2c vss 25k
.ends divider_beh

* window comparators without hysteresis
.subckt wincmp_beh vctrl vwin_hi vwin_lo above below ibias vdd vss
* 11 fF, ac at 0.504 V
cin vctrl vss 11f
babove above vss v = 0.5*v(vdd,vss)*(1 + tanh(200*v(vctrl,vwin_hi)))
bbelow below vss v = 0.5*v(vdd,vss)*(1 + tanh(200*v(vwin_lo,vctrl)))
rbias ibias vss 50k
.ends wincmp_beh

* monitor input stage, idle: its input gates only
.subckt moninbuf_beh ref fb cal en ref_out sig_out vdd vss
* 5.4 fF, ac into the ref input
cref ref vss 5.4f
cfb fb vss 5.4f
rref ref_out vss 1k
rsig sig_out vss 1k
.ends moninbuf_beh
