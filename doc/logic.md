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

The feedback counter (fbcount) is a 12-bit binary counter in the clk_fb domain with a registered Gray copy, and its reset is released by two flip-flops on clk_fb. In lock the feedback edges sit on the rising reference edges, so the falling-edge capture is half a period from any count change. Out of lock a capture that does land on a count change is still within one count, because only one Gray bit is changing. The captured code is decoded and registered on the next rising edge. Every other register of the logic is on the rising edge of clk_ref, with rst_n asserted asynchronously and released through two flip-flops.

## Start-up

startup steps through the states below. Its outputs are registered, and pfd_rst and pre_en are one register each, set and cleared in the same cycle, so the PFD and the vctrl preset are released together. pre_enb is the complement of pre_en.

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| bias | 0 | bias_en set on the first cycle, pfd_rst and pre_en high | 1024 cycles have passed |
| preset | 1 | bias_en, pfd_rst and pre_en high | 512 cycles have passed, with a search request to bandctl |
| search | 2 | as preset | bandctl reports the search done, then pfd_rst and pre_en fall and lockdet starts |
| lock wait | 3 | PFD and pump running | lockdet declares lock (to calibrate, with tracking and mon_en on), or 16384 cycles pass without lock (back to preset, with the lock time-out flag set) |
| calibrate | 4 | mon_en high, a start request to moncal on entry | moncal has ended with done or fail |
| run | 5 | mon_en high, tracking on | 65536 cycles have passed (to calibrate, unless periodic calibration is off), or a calibrate command |

A restart command takes every state but bias back to preset, with the PFD in reset, the preset on, tracking and mon_en off, and lockdet stopped. Tracking starts at the first lock and stays on through calibrate and run, also after a loss of lock, because the window comparators show whether the band is right whatever the lock detector says.

| Step | Reference cycles | Time at 100 MHz |
|---|---|---|
| reset release | 2 | 20 ns |
| bias settling | 1024 | 10.24 µs |
| vctrl preset after the bias | 512 | 5.12 µs |
| band search, seven trials of 64 + 1024 | 7616 | 76.16 µs |
| lock, at least 64 windows of 32 | 2048 | 20.48 µs |
| lock time-out | 16384 | 163.84 µs |
| calibration | moncal's own, 800 on the typical model | 8 µs |
| calibration interval in run | 65536 | 655.36 µs |
| tracking hold-off | 300 | 3 µs |

## Band control

The search starts at code 16 and tries one bit a trial from bit 4 down. Each trial settles for 64 cycles at its code and then counts feedback cycles over exactly 1024 reference cycles, with vctrl held at vpre and the PFD in reset. A higher code is more capacitance and so a lower frequency. A trial count below 1024 clears the bit being tried, and a count of 1024 or more keeps it. The binary search therefore ends on the highest code that counts at least 1024, or code 0 when none does. The rounding trial then counts that code and the next one, and keeps whichever count is nearer 1024, the lower code on a tie. At code 31 only the code itself is counted. The chosen code and its count are readable.

| State | Action | Next |
|---|---|---|
| idle | code held | settle on a search request, tracking once a search is done and tracking is on |
| settle | 64 cycles at the trial code, then the feedback count is noted | count |
| count | 1024 reference cycles | decide |
| decide | binary trials clear the bit below 1024 counts and set the next bit; the rounding trial counts code, then code + 1, and keeps the nearer | settle, or idle with the result |
| tracking | samples the synchronised comparators at the end of every 300-cycle hold-off | idle when tracking stops |

In tracking, a hold-off of 300 cycles starts at enable and again after every sample, so a comparator that is already asserted at enable is acted on at the first sample. above alone steps to the next lower code, because vctrl past the top of the window means the oscillator needs more frequency. below alone steps to the next higher code. Both or neither do nothing, and the code never goes below 0 or above 31. A step opposite to the last one is refused at the first four samples after that step, which raises the reversal flag, and is taken at the fifth if the comparator is still asserted. The band hold bit puts the band setting register on the band outputs and stops tracking, and when it is cleared the band returns to the controller's own code. The tracking-off bit stops tracking alone.

## Lock detection

Lock is declared when the difference of the reference and feedback counts stays within one count of its value for 64 windows of 32 reference cycles. Loss of lock is flagged when the difference moves by one count from its value at lock, which is one cycle slip. The falling-edge capture makes a one-count move unambiguous in lock. After each loss the difference restarts from zero, so that lock can be declared again once the loop has settled.

The difference is taken from release, when lockdet is enabled. Its value at the start of a qualification is kept, and at the end of every window the present difference is compared with it. A window within one count adds to the count of good windows, and any other window restarts the qualification from the present value. The 64th good window declares lock and keeps the difference of that moment. In lock the difference is compared on every cycle, and any change clears locked and sets lol. lol stays set until it is cleared through the status register, even when lock is declared again.

## Monitor readings

The reading is 2 x ones - 16 of the 16 captured bits, so bubbles count as their number of ones. It lies between -16 and +16 in steps of 2. A positive reading means that the feedback edge reaches the PFD inputs after the reference edge. A reading is valid while mon_en is high, moncal has a good calibration (done) and is not busy, and mon_cal is low, and only from the third cycle after these conditions last changed, so that the first evaluation with the run codes has been captured. Valid readings update the last reading, the minimum, the maximum, and the count of readings at -16 or +16 (saturating at 65535). After reset or a clear command the minimum reads +16 and the maximum -16 until a valid reading arrives. Readings are not valid after a failed calibration.

## Registers

The bus is synchronous to clk_ref. A write takes effect on the rising edge where bus_sel and bus_write are high. A read returns its data on bus_rdata one cycle after the strobe, and bus_rdata is zero in every other cycle. Unused addresses read zero and ignore writes.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | control | 0 | band hold: band outputs from the band setting, tracking stopped | 0 | read and write |
| | | 1 | tracking off | 0 | read and write |
| | | 2 | periodic calibration off | 0 | read and write |
| 0x01 | band setting | 4:0 | band applied by the band hold | 16 | read and write |
| 0x02 | command | 0 | restart from preset | | write 1 |
| | | 1 | calibrate now, from run | | write 1 |
| | | 2 | clear the minimum, maximum and saturation count | | write 1 |
| | | 3 | clear the step count | | write 1 |
| 0x03 | status | 0 | locked | 0 | read |
| | | 1 | loss of lock | 0 | read, write 1 to clear |
| | | 2 | search done | 0 | read |
| | | 3 | reversal refused | 0 | read, write 1 to clear |
| | | 4 | calibration busy | 0 | read |
| | | 5 | calibration done | 0 | read |
| | | 6 | calibration failed | 0 | read |
| | | 7 | reading valid | 0 | read |
| | | 8 | lock time-out | 0 | read, write 1 to clear |
| | | 15:10 | failing element (cell i as i, comparator k as 45 + k) | 0 | read |
| 0x04 | band | 4:0 | band on the outputs | 16 | read |
| | | 12:8 | search result | 16 | read |
| 0x05 | state | 2:0 | start-up state, by the codes above | 0 | read |
| 0x06 | search count | 11:0 | feedback count of the chosen code | 0 | read |
| 0x07 | steps | 15:0 | band steps taken in tracking, saturating | 0 | read |
| 0x08 | last reading | 5:0 | last valid reading, two's complement, sign-extended to bit 14 | 0 | read |
| | | 15 | reading valid | 0 | read |
| 0x09 | minimum | 15:0 | lowest valid reading, sign-extended | +16 | read |
| 0x0a | maximum | 15:0 | highest valid reading, sign-extended | -16 | read |
| 0x0b | saturations | 15:0 | valid readings at -16 or +16, saturating | 0 | read |
| 0x40 + i | cell i code | 3:0 | trim of cell i (0 to 44) | 8 | read |
| | | 5:4 | select of cell i | 10 for o1 to o5, 01 otherwise | read |
| 0x70 + k | comparator k code | 2:0 | offset code of comparator k (0 to 15) | 4 | read |

The cell and comparator codes are those that moncal applies at the moment of the read.

## Monitor calibration

Calibration drives both monitor paths with the reference edge (cal high in moninbuf) and walks from the input, so that a code set once is not disturbed by a later one. Every trial waits two cycles after its codes change, because the evaluation on the edge where they change is spoiled, votes on three captured bits, and decides one cycle after its last sample on the registered count alone. A search stops on the lowest setting that reads high. Fine cells are searched by position in units of their trim bit 0: the fine trim bits are drawn to weigh 1, 3, 8 and 16 times bit 0, so two fine cells together step evenly by one bit 0 (about 0.09 step). On the tables measured at tt they weigh 1, 2.82, 7.68 and 15.7 times bit 0, so a pair steps by 0.233 to 0.283 ps and by 0.39 ps where bits 3 and 2 change. A coarse trim step is 0.17 to 0.27 step, too coarse for the 0.1 step that the error budget gives a trim residual, so every coarse null and match is followed by a reading of its residual on the first fine pair ahead of the watched tap-2 comparator (fn_1 and fn_2 for line n). The pair sits six positions above mid-scale (both cells at code 10) from the start of step 1. A reading steps a pair down to the lowest position that reads high (up where it starts low) and returns it to where it started. Position 6 keeps these readings clear of the larger pair step where bits 3 and 2 change.

1. With every difference off, each comparator is nulled in turn, first by the trim of the cell or cells just ahead of it on its path (the coarse cell before the line for a tap-2 comparator, the pair of the line's last two fine cells moved together for a tap-4 comparator), and by its own 3-bit code only where those trims run out or would move more than four code steps (eight positions for a fine pair) from mid-scale. The trims then carry the latency of the path, and a later comparator inherits at most the cells and the offset of the null before it. Each tap-2 null is followed by the reading of its residual (the null reading).
2. Each coarse difference from c2 on is matched to c1's, with c1 reversed (-d) as the only reference, at the tap-2 comparator of the line after it. Every cell not being matched keeps its step-1 code. Each match is followed by two readings of what it left, at tap 2 on the line's first pair (the match reading) and at tap 4 on the line's second pair, which starts from where its step-1 null left it and holds no coarse residual. The error of the matched difference is the mean of the match reading less the null reading and the tap-4 reading, kept in half positions. c1 itself is not matched, and the same two readings taken with o5 reversed and c1 on give o5's difference against c1's. The matched codes are kept aside through step 3, which also needs the step-1 codes on the coarse cells, and are loaded together before step 4.
3. Each fine line's span is matched at its tap-4 comparator to c1 reversed, and the first line, which branches ahead of c1, to o5 reversed. The reference is c1 because a reversed cell keeps its trim on the signal path, so it shows its raw difference, and c1 is the difference that step 2 made every coarse cell equal to. The search starts from the positions that step 1 left and shares every position evenly between the line's halves, so that the half span takes half the correction. The line moves by a bit-2 step in each half until the comparator flips, and the bracket is then halved to the lowest position that reads high in four trials. A step that would leave the range is cut to the largest power of two that stays in it. Once the span is found, both halves are offset by the line's leads, in the table below. A lead that takes a half out of range is a calibration failure.
4. With every difference on, the fixed offset's trims centre the zero reading. k9 is searched with f5_1 off and k8 with o1 off, so that both flip at the centre itself, and the offset cells take the mean of the two positions. What that leaves is then read at k9 on the f5 pair and at k8 on the f4 pair, in the same two settings, and the first half of every line is moved by the mean of the two readings, so that both thresholds end symmetric about zero to within half a position.

| Line | First half | Second half |
|---|---|---|
| 1 (after o5) | null reading plus half of o5's error against c1 | the rest of o5's error less the null reading |
| 2 (after c1) | null reading | less the null reading |
| 3 to 8 | match reading less the errors of the matches ahead of the line | the match reading less the line's own match error |

The tap-2 threshold of a line thus takes its own null residual and the errors of every match ahead of it, and the tap-4 threshold, which was nulled and spanned on its own pair, only those errors. All offsets are in positions (bit-0 units), from readings taken as how far the pair moved down to the lowest position that reads high, and a sum of errors is rounded to whole positions where it is applied.

A code at either end of its range without a flip is a calibration failure. The failure flag is set, the failing element is reported (cell i as i, comparator k as 45 + k), and the run codes return to mid-scale. busy rises three cycles before any code moves and falls three cycles after the run codes return, so that no reading straddles a change of codes. A calibration takes 800 reference cycles (8 µs) on the typical model, and about 1000 with mismatch. In run, startup repeats the calibration at a fixed interval, with the readings marked invalid while it runs, so that comparator offsets and trims that drift as the die warms are followed.

## Verification

The logic bench (benches/logic.py, `make logic`) compiles every case file benches/logic/case_*.sv with rtl/ and the models of model/ in Icarus, and runs it with the typical parameters model/params_tt.txt and model/monitor_params_tt.txt. benches/logic/harness.sv holds the logic and the model of the analog IP with a 100 MHz reference source, a register bus, an ideal count of both clocks taken on the falling reference edge to judge the logic's own, and the stimuli: reference jitter and dropped pulses, the die temperature, and a pull of the oscillator's frequency. Cases about the loop alone keep the monitor's model idle, because it costs as much time as the loop's. Each case prints one line with its failed checks. The bench prints the sum as failures, and the reset test's count as reset_unknown_outputs.

| Case | What must hold |
|---|---|
| cold_start_low, cold_start_high | the model's loop first runs on code 0 (31) until vctrl reaches a rail; then the start-up durations, vctrl within 5 mV of its start through the first trial, the search ending on the code whose count lies nearest 1024 on the model (to within one count), its count register, and lock inside the window |
| lock | lock after 64 windows, inside the window; calibration, run and a repeated calibration at the interval (shortened to 1500 cycles), with readings never valid during calibration; readings of forced bit patterns, minimum, maximum and saturation count; lock held with no slip, no step and no loss |
| lock_dither | ±30 ps of reference jitter from the start, so that a rising-edge count would dither by one; lock declared and held with no loss |
| single_slip | one reference pulse left out: loss flagged within 1 µs, lock declared again, the flag held until cleared through the status register |
| frozen_band | band frozen at -40 °C: the loop pinned at the top of its range 16 MHz and 30 MHz short, each flagged within 100 µs and checked to be short by that much within 10%; then the temperature ramp with the oscillator pulled past the range, flagged within 100 µs of the first slip |
| tracking | a comparator asserted at enable stepped at the first sample; a trip at each threshold giving exactly one step, of the sign that brings vctrl back, in ten hold-offs; a reversal refused for four samples, flagged, and taken at the fifth |
| bandctl | bandctl alone with a counted feedback: searches with the target beyond code 0, beyond code 31 and between two codes, the limits at 0 and 31 in tracking, and the reversal rule |
| registers | reset values, read and write, the band hold, read-only fields and the cell and comparator codes before calibration |

The bench also runs the monitor's calibration cases:

| Case | What must hold |
|---|---|
| cal_typical | calibration on the typical tables ends with every threshold within 0.25 step of ideal and the reading within 1.25 steps |
| cal_coarse | one coarse difference 7.5% large: the taps after it move by 0.1 step at most on average and 0.2 step each, and the reading errs by 1.45 steps at most |
| cal_span | one fine line's span 0.4 step long: the span ends within 0.1 step and the half span within 0.2 step |
| cal_span_range | line 3's fine differences 3 times their size, which no span can match to c1: failure naming a cell of the line with a code at an end |
| cal_line_loads | one fine line's loads drawn 25% large: span and half span within 0.2 step |
| cal_null_residual | comparator k3's offset 0.5 ps low, so that the null of c1 leaves about two positions: k3 and k4 each within 0.1 step of the typical calibration |
| cal_span_reference | c2's difference and o5's reversed difference 5% long: every threshold of lines 1 and 3 within 0.12 step of the mean move of the other lines |
| cal_centre | on the typical tables and with o2's reversed difference 0.55 ps long: k8 and k9 symmetric about zero within 0.05 step, after the input stage's difference between calibration and run |
| cal_spread | c2 to c7 spread by up to 4.4% and every comparator offset by up to 1.9 ps: every threshold within 0.15 step of ideal and the reading within 1.25 steps |
| cal_stuck | a comparator that never flips: failure flag with that comparator named, codes back to mid-scale |
| cal_repeat | calibration repeated in run: readings invalid while busy, valid again after, the same codes |
 In the reset test (benches/logic/reset_test.sv) every input of diavern_logic is unknown until reset, and clk_fb, above, below and mon_q stay unknown through reset and 20 cycles after it, as they are before the bias is up. Every output bit must be known at the end of reset and 20 cycles after its release. `make rtl-check` synthesises rtl/ with Yosys onto sg13g2_stdcell and fails on any latch.
