# pfd: output drivers set the static phase error

The first PFD drove each switch pair straight from its flip-flop node y, one output through an inverter and the other through a transmission gate. The gate load of the pump switches (about 70 fF each) then sat on y, the up and dn edges took 200 ps, and the static phase error at mid-window was about -90 ps at typical.

With ideal drive of 30 ps edges the pump itself gives less than 0.5 fC of net charge per cycle. The error came from the drive: with slow edges, up (a transmission gate output) and upb (an inverter output) crossed at mid-rail 40 ps apart, so the pmos pair was open while neither switch conducted, and the charge stored on the large source node then went to vctrl. The effective up pulse was about 90 ps wider than dn.

The drivers were rebuilt so that each of the four outputs comes from a strong inverter, equal within each pair, with a small inverter on one side and a small transmission gate on the other to give complementary inputs of equal delay. The dn drivers are drawn slightly smaller (10/4 um against 12/5 um): a lighter load on their inputs brings the nmos pair's edges a few picoseconds earlier, which balances it against the pmos pair. The static phase error is now within 8 ps over the window at every corner and at ff, 125 C, 1.14 V, and between -12 and +13 ps over 16 mismatch samples at typical.

Runs: hold transients of the pump bench at mid-window (spe_mid decks) at tt, and the pump alone with ideal PWL drive (p.sp) at tt.
