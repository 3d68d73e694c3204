# monitor bench: decision count at supplies other than 1 V

The path cases stop their transient where every comparator has decided, through a behavioural source that sums one term for each comparator holding a decision, each term multiplied by the gate source. The gate rose to vdd instead of 1 V, so at 1.2 V the sum passed its 15.5 threshold with 13 comparators decided, and at 1.14 V with 14. The bench still read every bit from the side each latch leaned to, which held with the cells as drawn, but with resized monitor cells at ss one output had not left mid-supply when the run stopped and the bench failed.

The gate now rises to 1 V, so the sum counts comparators at any supply. The thresholds and path skews come from time points before the stop and do not move.

Runs: the monitor bench at ss with resized cells (stopped, "an output ends at 0.6 V"), and the same bench with the gate at 1 V, which ran to its end.
