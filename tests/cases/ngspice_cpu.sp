* ngspice_cpu case
* ============================================================================
* ngspice_cpu.sp  one divider point, then the CPU helper
* ============================================================================
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
shell python3 benches/ngspice_cpu.py
.endc
.end
