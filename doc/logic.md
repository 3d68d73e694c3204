# Logic

The logic is SystemVerilog in rtl/, clocked by the 100 MHz reference after its edge buffer (ref_pfd), and synthesised with sg13g2_stdcell. Its top, diavern_logic, connects to the analog ports of spice/diavern.spice.

| Module | Function |
|---|---|
| startup | reset, bias settle, PFD reset with the vctrl preset, band search, release, lock wait, monitor calibration, run, and periodic monitor calibration in run |
| bandctl | binary search over the 5-bit band by counting feedback cycles over 1024 reference cycles per trial, ending with a rounding trial of code and code+1; in lock, one band step per window comparator level sampled after each 300-cycle hold-off (also at enable); a reversal within four hold-offs is refused and flagged; limits at codes 0 and 31 |
| lockdet | running difference of reference and feedback counts since release |
| regs | register block on a simple synchronous bus: band, overrides, status and flags, monitor readings, calibration codes |
| moncal | the monitor's feedforward calibration, with a failure flag and the failing element |

## Ports of diavern_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference after its edge buffer (ref_pfd) |
| clk_fb | in | 1 | feedback after its edge buffer (fb_pfd), counted in its own domain |
| rst_n | in | 1 | asynchronous reset, released synchronously |
| above, below | in | 1 each | window comparators, asynchronous |
| mon_q | in | 16 | monitor comparator outputs q1 (bit 0) to q16 (bit 15) |
| bus_sel, bus_write | in | 1 each | register bus strobe and direction |
| bus_addr | in | 8 | register address |
| bus_wdata | in | 16 | write data |
| bus_rdata | out | 16 | read data, one cycle after the strobe |
| bias_en | out | 1 | bias enable |
| pfd_rst | out | 1 | PFD held in reset while high |
| pre_en, pre_enb | out | 1 each | vctrl preset to vpre while pre_en is high |
| band | out | 5 | bank code, band[4] to band4 |
| mon_en, mon_cal | out | 1 each | monitor enable, and calibration (both paths from the reference edge) |
| mon_sel | out | 90 | select of cell i at [2i+1:2i]: 00 difference off, 01 on the signal path (+d), 10 on the reference path (-d) |
| mon_trim | out | 180 | 4-bit trim of cell i at [4i+3:4i], 8 at mid-scale |
| mon_off | out | 48 | 3-bit offset code of comparator k at [3k+2:3k], 4 at mid-scale |
| locked, lol | out | 1 each | lock, and the sticky loss-of-lock flag |

Cell i counts o1 to o5 (0 to 4), c1 to c8 (5 to 12), then f1_1, f1_2, f1_3, f1_4, f2_1 and on to f8_4 (13 to 44), the order of spice/monitor.spice. Comparator k counts k1 to k16 (0 to 15).

## Clock crossings

The feedback count crosses by a Gray code captured on the falling reference edge. The window comparator outputs enter through two-flop synchronisers. The monitor's 16 bits are captured on the falling reference edge, 5 ns after the rising edge that the comparators evaluate on.

## Lock detection

Lock is declared when the difference of the reference and feedback counts stays within one count of its value for 64 windows of 32 reference cycles. Loss of lock is flagged when the difference moves by one count from its value at lock, which is one cycle slip. The falling-edge capture makes a one-count move unambiguous in lock. After each loss the difference restarts from zero, so that lock can be declared again once the loop has settled.

## Monitor calibration

Calibration drives both monitor paths with the reference edge (cal high in moninbuf) and walks from the input, so that a code set once is not disturbed by a later one.

1. With every difference off, each comparator is nulled by its own 3-bit code and then by the 4-bit trim of the cell just ahead of it on its path (the coarse cell before the line for a tap-2 comparator, the line's last two fine cells for a tap-4 comparator).
2. Each coarse difference is matched to the first coarse cell's, with the first coarse cell reversed (-d) as the only reference. Every cell not being matched keeps its step-1 code, and the matched codes are loaded together at the end of the step, because a trim acts with its difference off and a code left from an earlier match would shift the next one.
3. Each fine line's span is matched to the coarse cell ahead of its branch, set reversed, at the line's tap-4 comparator, again with every other cell on its step-1 code. The four trims of the line are first stepped together, then one trim at a time, alternating between the line's first and second halves, until the tap-4 comparator flips, which keeps the 0.2-step resolution of a single trim.
4. With every difference on, the fixed offset's trim centres the zero reading between the -1 and +1 thresholds.

A code at either end of its range without a flip is a calibration failure, reported by element. In run, startup repeats the calibration at a fixed interval, with the readings marked invalid while it runs, so that comparator offsets and trims that drift as the die warms are followed.
