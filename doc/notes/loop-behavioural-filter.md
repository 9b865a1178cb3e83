# Loop: behavioural filter leaked vtune

In the first behavioural loop vtune fell from 0.6 V to 0.08 V in 60 ns with
the pump frozen. The ideal filter had C1 from vtune to the middle node and R
from there to ground, while the initial condition put 0.6 V on both vtune and
the middle node, so R saw the whole voltage. The filter was reordered as R from
vtune to the middle node and C1 to ground, matching the kit filter.
