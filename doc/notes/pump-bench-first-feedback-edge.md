# pump bench: first feedback edge late under mismatch

The bench places each reference edge at a chosen offset from the feedback edge. The skew between the two is taken from a short run that ends after the first feedback edge. In mismatch sample 10 at tt that first edge came 20 ps later than the ones that followed (7.4415 ns, then 17.4218 and 27.4217 ns), so every reference edge was placed 20 ps off. The search for zero net charge then centred each new run on its estimate and landed 20 ps away again, and after three runs the bench stopped with no result.

Each static phase error run now corrects the skew by the mean difference between the offsets it asked for and those it measured on its later cycles. The next run, the other control levels and the spur and start-up runs then use the corrected skew. Sample 10 gives 4.38 ps with one extra run at mid-window.

Runs: sample 10 of the pump bench at tt, under signoff and again by hand with its header.
