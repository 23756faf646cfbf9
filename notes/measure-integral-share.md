# Integral check set above what Ki_hi can do

The loop bench first asked the integral word to take back half of the release offset by the hold
window. The tt run of the whole transistor loop settled 69 ns after release with mixed decisions and
a flat phase, but its integral word had moved only 0.22 of the measured offset. Ki_hi is 2^-5 fine
units a decision, so with Kp_hi holding most of the offset the word takes back about 1/e of it in 36
REF cycles, and a hold that starts 69 ns after release sees about a fifth. The check now asks for
0.15, which a dead integral path (a move of zero in `tests/cases/loop_dead`) can't reach and a
reversed one, which never locks, can't either.
