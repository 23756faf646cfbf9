# Model detector saw the unwrapped phase

The first model detector took the sign of the oscillator's whole excess phase against the reference
phase. During the band search the oscillator runs tens of megahertz off, so by the end of the search
the model's lag had grown to about 68,000 ps (17 reference periods). The loop filter then saw DN at
every decision, drove the fine word to its lower rail and stepped the band away from the right one,
and the cold start at tt never locked. The StrongARM only compares div32 with REF within one
reference period, so the model now decides on the sign of sin(2 pi lag / T_ref), which is the lag
wrapped into one period. Cycle slips then give the mixed decisions that the real detector gives,
and the same run locked 17.9 us after reset. The lag node itself stays unwrapped, because the
settling record and the jitter transfer read it.
