# Loss-of-lock count at half weight

The leaky net count added one decision for a pair of equal decisions instead of two, so the
threshold of 32 acted as 64 and loss of lock took 0.36 us to show after a 500 ps step in low
gear. A pair now adds two decisions (eight quarters), and the loss shows after 0.18 us. The
fraction case (an integral word within 1/64 of an integer) still holds lock for 4,096 decisions
at the full weight.
