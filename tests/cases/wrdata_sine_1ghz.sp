* ============================================================================
* wrdata_sine_1ghz.sp  source deck of the wrdata reader case
* ============================================================================
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 0.1p
.control
tran 20p 3n
wrdata wrdata_sine_1ghz.txt v(a) v(b)
.endc
.end
